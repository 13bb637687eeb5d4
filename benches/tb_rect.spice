* tb_rect: netlisted by xschem from benches/tb_rect.sch (make benches); do not edit
**.subckt tb_rect
xcin_h acp_h rin_h tc_cin
xr_h rin_h acm_h vdc_h GND tc_rect
xcin_op acp_op rin_op tc_cin
xr_op rin_op acm_op vdc_op GND tc_rect
Xxcdc_op vdc_op GND cap_cmim w=30u l=30u m=74
xcin_ld acp_ld rin_ld tc_cin
xr_ld rin_ld acm_ld vdc_ld GND tc_rect
Xxcdc_ld vdc_ld GND cap_cmim w=30u l=30u m=74
**** begin user architecture code


* Floating sources, one a copy; the held copy's sink, the loaded copy's
* 30 uA sink (it needs voltage, as a load does: an ideal DC sink would
* pull the uncharged CDC below ground at the start).
vs_h acp_h acm_h sin(0 {vdd} 1e6)
vs_op acp_op acm_op sin(0 {vdd} 1e6)
vs_ld acp_ld acm_ld sin(0 {vdd} 1e6)
vhold vdc_h 0 {vdcf}
bload vdc_ld 0 i = 30e-6 * tanh(max(v(vdc_ld), 0) / 0.1)
* 5 pA a node at 5 V: the floating source's nodes hang on capacitors
* alone while every switch is off, where the step control gives up.
.option rshunt=1e12 gmin=1e-15
.control
set num_threads=1
* Only the vectors that the measures below read: 25 of 373, 81 MB to 25 MB
* a run with the same figures (docs/review.md, issue 14).
save v(vdc_op) v(vdc_ld) v(acp_ld) v(acm_ld) v(rin_h) v(acm_h) v(xr_h.h) v(xr_h.w1) v(xr_h.w2) v(vdc_h) v(xr_h.wd) v(rin_op) v(acm_op) v(xr_op.h) v(xr_op.w1) v(xr_op.w2) v(xr_op.wd) v(rin_ld) v(xr_ld.h) v(xr_ld.w1) v(xr_ld.w2) v(xr_ld.wd) i(vhold) i(vs_ld)
tran 2n 100u 0 5n
meas tran idc_a avg i(vhold) from=95u to=100u
meas tran vdc_op_avg avg v(vdc_op) from=95u to=100u
meas tran vdc_ld_avg avg v(vdc_ld) from=95u to=100u
let pin_ld = -(v(acp_ld) - v(acm_ld)) * i(vs_ld)
meas tran pin_w avg pin_ld from=95u to=100u
let idc_ua = idc_a * 1e6
let vdc_open_v = vdc_op_avg
let eff_rect_pct = 30e-6 * tanh(vdc_ld_avg / 0.1) * vdc_ld_avg / pin_w * 100
let hv_vds_max_v = 0
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(rin_h) - 0)))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(acm_h) - 0)))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_h.h) - v(rin_h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_h.h) - v(acm_h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_h.w1) - v(rin_h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_h.w1) - v(xr_h.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_h.w2) - v(acm_h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_h.w2) - v(xr_h.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(vdc_h) - v(xr_h.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_h.wd) - v(xr_h.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_h.wd) - v(vdc_h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(rin_op) - 0)))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(acm_op) - 0)))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_op.h) - v(rin_op))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_op.h) - v(acm_op))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_op.w1) - v(rin_op))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_op.w1) - v(xr_op.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_op.w2) - v(acm_op))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_op.w2) - v(xr_op.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(vdc_op) - v(xr_op.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_op.wd) - v(xr_op.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_op.wd) - v(vdc_op))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(rin_ld) - 0)))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(acm_ld) - 0)))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_ld.h) - v(rin_ld))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_ld.h) - v(acm_ld))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_ld.w1) - v(rin_ld))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_ld.w1) - v(xr_ld.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_ld.w2) - v(acm_ld))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_ld.w2) - v(xr_ld.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(vdc_ld) - v(xr_ld.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_ld.wd) - v(xr_ld.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr_ld.wd) - v(vdc_ld))))
let hv_vg_max_v = 0
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(acm_h) - 0)))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(rin_h) - 0)))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(acm_h) - v(rin_h))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_h.h) - v(rin_h))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_h.h) - v(acm_h))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(vdc_h) - v(xr_h.h))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_h.h) - v(xr_h.w1))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(rin_h) - v(xr_h.w1))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_h.h) - v(xr_h.w2))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(acm_h) - v(xr_h.w2))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(vdc_h) - v(xr_h.wd))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_h.h) - v(xr_h.wd))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(acm_op) - 0)))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(rin_op) - 0)))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(acm_op) - v(rin_op))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_op.h) - v(rin_op))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_op.h) - v(acm_op))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(vdc_op) - v(xr_op.h))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_op.h) - v(xr_op.w1))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(rin_op) - v(xr_op.w1))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_op.h) - v(xr_op.w2))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(acm_op) - v(xr_op.w2))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(vdc_op) - v(xr_op.wd))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_op.h) - v(xr_op.wd))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(acm_ld) - 0)))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(rin_ld) - 0)))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(acm_ld) - v(rin_ld))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_ld.h) - v(rin_ld))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_ld.h) - v(acm_ld))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(vdc_ld) - v(xr_ld.h))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_ld.h) - v(xr_ld.w1))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(rin_ld) - v(xr_ld.w1))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_ld.h) - v(xr_ld.w2))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(acm_ld) - v(xr_ld.w2))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(vdc_ld) - v(xr_ld.wd))))
let hv_vg_max_v = max(hv_vg_max_v, vecmax(abs(v(xr_ld.h) - v(xr_ld.wd))))
echo "idc_ua = $&idc_ua"
echo "vdc_open_v = $&vdc_open_v"
echo "eff_rect_pct = $&eff_rect_pct"
echo "hv_vds_max_v = $&hv_vds_max_v"
echo "hv_vg_max_v = $&hv_vg_max_v"
.endc


**** end user architecture code
**.ends

* expanding   symbol:  xschem/tc_cin.sym # of pins=2
** from xschem/tc_cin.sym
** from xschem/tc_cin.sch
.subckt tc_cin ACP RIN
*.iopin ACP
*.iopin RIN
XC1 ACP RIN cap_cmim w=30u l=30u m=3
.ends


* expanding   symbol:  xschem/tc_rect.sym # of pins=4
** from xschem/tc_rect.sym
** from xschem/tc_rect.sch
.subckt tc_rect RIN ACM VDC VSS
*.iopin RIN
*.iopin ACM
*.iopin VDC
*.iopin VSS
XMN1 RIN ACM VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1
XMN2 ACM RIN VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1
XMP1 H ACM RIN W1 sg13_hv_pmos w=40u l=0.4u ng=8 m=1
XMP2 H RIN ACM W2 sg13_hv_pmos w=40u l=0.4u ng=8 m=1
XMB1A W1 H RIN W1 sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMB1B W1 RIN H W1 sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMB2A W2 H ACM W2 sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMB2B W2 ACM H W2 sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMD VDC VDC H WD sg13_hv_pmos w=40u l=0.4u ng=8 m=1
XMBDA WD VDC H WD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMBDB WD H VDC WD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
.ends

.GLOBAL GND
.end
