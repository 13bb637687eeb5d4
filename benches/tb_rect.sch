v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_rect: tc_cin and tc_rect from the 5 V peak ({vdd}) 1 MHz source, in three copies: VDC held at {vdcf}}  -300 -420 0 0 0.3 0.3 {}
T {(delivered current), VDC on CDC with no load and no shunt (zero-load VDC), and VDC on CDC with a 30 uA sink}  -300 -395 0 0 0.3 0.3 {}
T {(efficiency). CDC is 74 cap_cmim of 30 x 30 um, 100 pF at tt. From t = 0, over every hv device of every copy: the largest drain-source}  -300 -370 0 0 0.3 0.3 {}
T {voltage (hv_vds_max_v), and beside it the largest gate-source or gate-drain voltage (hv_vg_max_v).}  -300 -345 0 0 0.3 0.3 {}
C {xschem/tc_cin.sym} 0 0 0 0 {name=xcin_h}
C {lab_pin.sym} 0 -60 0 0 {name=l1 sig_type=std_logic lab=acp_h}
C {lab_pin.sym} 0 60 0 0 {name=l2 sig_type=std_logic lab=rin_h}
C {xschem/tc_rect.sym} 200 100 0 0 {name=xr_h}
C {lab_pin.sym} 140 80 0 0 {name=l3 sig_type=std_logic lab=rin_h}
C {lab_pin.sym} 140 120 0 0 {name=l4 sig_type=std_logic lab=acm_h}
C {lab_pin.sym} 260 80 0 0 {name=l5 sig_type=std_logic lab=vdc_h}
C {gnd.sym} 260 120 0 0 {name=l6 lab=GND}
C {xschem/tc_cin.sym} 600 0 0 0 {name=xcin_op}
C {lab_pin.sym} 600 -60 0 0 {name=l7 sig_type=std_logic lab=acp_op}
C {lab_pin.sym} 600 60 0 0 {name=l8 sig_type=std_logic lab=rin_op}
C {xschem/tc_rect.sym} 800 100 0 0 {name=xr_op}
C {lab_pin.sym} 740 80 0 0 {name=l9 sig_type=std_logic lab=rin_op}
C {lab_pin.sym} 740 120 0 0 {name=l10 sig_type=std_logic lab=acm_op}
C {lab_pin.sym} 860 80 0 0 {name=l11 sig_type=std_logic lab=vdc_op}
C {gnd.sym} 860 120 0 0 {name=l12 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1000 250 0 0 {name=xcdc_op
model=cap_cmim
w=30u
l=30u
m=74
spiceprefix=X
}
C {lab_pin.sym} 1000 220 0 0 {name=l13 sig_type=std_logic lab=vdc_op}
C {gnd.sym} 1000 280 0 0 {name=l14 lab=GND}
C {xschem/tc_cin.sym} 1200 0 0 0 {name=xcin_ld}
C {lab_pin.sym} 1200 -60 0 0 {name=l15 sig_type=std_logic lab=acp_ld}
C {lab_pin.sym} 1200 60 0 0 {name=l16 sig_type=std_logic lab=rin_ld}
C {xschem/tc_rect.sym} 1400 100 0 0 {name=xr_ld}
C {lab_pin.sym} 1340 80 0 0 {name=l17 sig_type=std_logic lab=rin_ld}
C {lab_pin.sym} 1340 120 0 0 {name=l18 sig_type=std_logic lab=acm_ld}
C {lab_pin.sym} 1460 80 0 0 {name=l19 sig_type=std_logic lab=vdc_ld}
C {gnd.sym} 1460 120 0 0 {name=l20 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1600 250 0 0 {name=xcdc_ld
model=cap_cmim
w=30u
l=30u
m=74
spiceprefix=X
}
C {lab_pin.sym} 1600 220 0 0 {name=l21 sig_type=std_logic lab=vdc_ld}
C {gnd.sym} 1600 280 0 0 {name=l22 lab=GND}
C {devices/code_shown.sym} -280 400 0 0 {name=CONTROL only_toplevel=true
value="
* Floating sources, one a copy; the held copy's sink, the loaded copy's
* 30 uA sink (it needs voltage, as a load does: an ideal DC sink would
* pull the uncharged CDC below ground at the start).
vs_h acp_h acm_h sin(0 \{vdd\} 1e6)
vs_op acp_op acm_op sin(0 \{vdd\} 1e6)
vs_ld acp_ld acm_ld sin(0 \{vdd\} 1e6)
vhold vdc_h 0 \{vdcf\}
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
echo \\"idc_ua = $&idc_ua\\"
echo \\"vdc_open_v = $&vdc_open_v\\"
echo \\"eff_rect_pct = $&eff_rect_pct\\"
echo \\"hv_vds_max_v = $&hv_vds_max_v\\"
echo \\"hv_vg_max_v = $&hv_vg_max_v\\"
.endc
"}
