* tb_fe: netlisted by xschem from benches/tb_fe.sch (make benches); do not edit
**.subckt tb_fe
xcin acp rin tc_cin
xr rin acm vdcr GND tc_rect
xsh vdc vpro shs tc_shunt
xb vdcb vpro GND tc_bias
Xxcdc vdc GND cap_cmim w=30u l=30u m=74
**** begin user architecture code


* The floating source; zero-volt sources for the rectifier's, the
* shunt's and tc_bias's currents; the sink {iload} on VDC needs voltage,
* as a load does (an ideal DC sink would pull the uncharged CDC below
* ground at the start); vml measures it.
vs acp acm sin(0 {vdd} 1e6)
vmr vdcr vdc 0
vmsh shs 0 0
vmb vdc vdcb 0
bload vdc ld i = {iload} * tanh(max(v(vdc), 0) / 0.1)
vml ld 0 0
* 5 pA at 5 V on each of the floating source's nodes: they hang on
* capacitors alone while every switch is off, where the step control gives
* up. Only there: a leak on every node (.option rshunt) would hold up
* tc_bias's nA nodes and make the figures depend on the instance count
* (docs/review.md, issue 14).
racp acp 0 1e12
racm acm 0 1e12
rrin rin 0 1e12
.option gmin=1e-15
.control
set num_threads=1
* Only the vectors that the measures below read: 16 of 817, 118 MB to 24 MB
* a run with the same figures (docs/review.md, issue 14).
save v(vdc) v(vpro) v(acp) v(acm) v(rin) v(xr.h) v(xr.w1) v(xr.w2) v(vdcr) v(xr.wd) i(vmr) i(vmsh) i(vmb) i(vs) i(vml)
tran 2n 150u 0 10n
meas tran vdc_max_v max v(vdc)
meas tran vdc_min_v min v(vdc) from=145u to=150u
meas tran vdc_avg avg v(vdc) from=145u to=150u
* How far VDC still moved over the last 10 us: the deck runs until the
* clamp has settled, since at zero load VDC reaches it from below.
meas tran vdc_avg1 avg v(vdc) from=135u to=140u
let dvdc_mv = (vdc_avg - vdc_avg1) * 1000
meas tran t_up when v(vdc)=1.6 cross=1
meas tran idc_a avg i(vmr) from=145u to=150u
meas tran ish_a avg i(vmsh) from=145u to=150u
meas tran ib_a avg i(vmb) from=145u to=150u
meas tran vpro_v avg v(vpro) from=145u to=150u
let pin = -(v(acp) - v(acm)) * i(vs)
meas tran pin_w avg pin from=145u to=150u
let t_up_us = t_up * 1e6
let idc_ua = idc_a * 1e6
let ishunt_ua = ish_a * 1e6
let ibias_na = ib_a * 1e9
let pld = v(vdc) * i(vml)
meas tran pld_w avg pld from=145u to=150u
let eff_rect_pct = pld_w / pin_w * 100
let hv_vds_max_v = vecmax(abs(v(vdc)))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(rin))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(acm))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.h) - v(rin))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.h) - v(acm))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.w1) - v(rin))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.w1) - v(xr.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.w2) - v(acm))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.w2) - v(xr.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(vdcr) - v(xr.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.wd) - v(xr.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.wd) - v(vdcr))))
echo "vdc_max_v = $&vdc_max_v"
echo "vdc_min_v = $&vdc_min_v"
echo "t_up_us = $&t_up_us"
echo "idc_ua = $&idc_ua"
echo "ishunt_ua = $&ishunt_ua"
echo "ibias_na = $&ibias_na"
echo "vpro_v = $&vpro_v"
echo "eff_rect_pct = $&eff_rect_pct"
echo "hv_vds_max_v = $&hv_vds_max_v"
echo "dvdc_mv = $&dvdc_mv"
echo "vdc_avg_v = $&vdc_avg"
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


* expanding   symbol:  xschem/tc_shunt.sym # of pins=3
** from xschem/tc_shunt.sym
** from xschem/tc_shunt.sch
.subckt tc_shunt VDC VPRO VSS
*.iopin VDC
*.iopin VPRO
*.iopin VSS
XMSH VSS VPRO VDC VDC sg13_hv_pmos w=200u l=1u ng=20 m=1
.ends


* expanding   symbol:  xschem/tc_bias.sym # of pins=3
** from xschem/tc_bias.sym
** from xschem/tc_bias.sch
.subckt tc_bias VDC VPRO VSS
*.iopin VDC
*.iopin VPRO
*.iopin VSS
XMPR1 PG PG VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR2 G PG VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR3 H PG VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMNPA PG H X VSS sg13_hv_nmos w=1.2u l=10u ng=4 m=1
XMNPB PG H X VSS sg13_hv_nmos w=1.2u l=10u ng=4 m=1
XMNPC PG H X VSS sg13_hv_nmos w=1.2u l=10u ng=4 m=1
XMNPD PG H X VSS sg13_hv_nmos w=1.2u l=10u ng=4 m=1
XMND H H VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMNT_1 MNT_1_2 G X VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMNT_2 MNT_2_3 G MNT_1_2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMNT_3 G G MNT_2_3 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMNL_1 MNL_1_2 G VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMNL_2 MNL_2_3 G MNL_1_2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMNL_3 MNL_3_4 G MNL_2_3 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMNL_4 MNL_4_5 G MNL_3_4 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMNL_5 MNL_5_6 G MNL_4_5 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMNL_6 X G MNL_5_6 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMS1 PG ZS VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMS2 ZS H VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMS3 ZS VDC VDC VDC sg13_hv_pmos w=1u l=1u ng=1 m=1
XCS VDC ZS cap_cmim w=5u l=5u m=1
XMPX Z PG VDC VDC sg13_hv_pmos w=0.9u l=10u ng=3 m=1
XMZ1_1 MZ1_1_2 N1 Z Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_2 MZ1_2_3 N1 MZ1_1_2 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_3 N1 N1 MZ1_2_3 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_1 MZ2_1_2 N2 N1 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_2 MZ2_2_3 N2 MZ2_1_2 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_3 N2 N2 MZ2_2_3 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_1 MZ3_1_2 N3 N2 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_2 MZ3_2_3 N3 MZ3_1_2 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_3 N3 N3 MZ3_2_3 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ4_1 MZ4_1_2 VSS N3 N3 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ4_2 VSS VSS MZ4_1_2 N3 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XCZ Z VSS cap_cmim w=12u l=12u m=1
XMR1 W1 W1 Z Z sg13_hv_pmos w=4u l=1u ng=1 m=1
XMR2 W2 W2 W1 W1 sg13_hv_pmos w=4u l=1u ng=1 m=1
XMPW WD PG VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMNWD WD WD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMNW W2 WD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMPF VPRO PG VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMF VSS W2 VPRO VPRO sg13_hv_pmos w=1u l=10u ng=1 m=1
XCA VDC W2 cap_cmim w=6u l=6u m=1
XCB W2 VSS cap_cmim w=5u l=5u m=1
.ends

.GLOBAL GND
.end
