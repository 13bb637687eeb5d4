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
* 5 pA a node at 5 V: the floating source's nodes hang on capacitors
* alone while every switch is off, where the step control gives up.
.option rshunt=1e12 gmin=1e-15
.control
set num_threads=1
* Only the vectors that the measures below read: 16 of 817, 118 MB to 24 MB
* a run with the same figures (docs/review.md, issue 14).
save v(vdc) v(vpro) v(acp) v(acm) v(rin) v(xr.h) v(xr.w1) v(xr.w2) v(vdcr) v(xr.wd) i(vmr) i(vmsh) i(vmb) i(vs) i(vml)
tran 2n 150u 0 10n
meas tran vdc_max_v max v(vdc)
meas tran vdc_min_v min v(vdc) from=145u to=150u
meas tran vdc_avg avg v(vdc) from=145u to=150u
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
XMPB1 PG PG VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPB2 PG2 PG2 PG PG sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMNB PG2 NG VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMPR_1 MPR_1_2 PG2 VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_2 MPR_2_3 PG2 MPR_1_2 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_3 MPR_3_4 PG2 MPR_2_3 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_4 MPR_4_5 PG2 MPR_3_4 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_5 MPR_5_6 PG2 MPR_4_5 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_6 MPR_6_7 PG2 MPR_5_6 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_7 MPR_7_8 PG2 MPR_6_7 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_8 MPR_8_9 PG2 MPR_7_8 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_9 MPR_9_10 PG2 MPR_8_9 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_10 MPR_10_11 PG2 MPR_9_10 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_11 MPR_11_12 PG2 MPR_10_11 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_12 MPR_12_13 PG2 MPR_11_12 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_13 MPR_13_14 PG2 MPR_12_13 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_14 MPR_14_15 PG2 MPR_13_14 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_15 MPR_15_16 PG2 MPR_14_15 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_16 MPR_16_17 PG2 MPR_15_16 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_17 MPR_17_18 PG2 MPR_16_17 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_18 MPR_18_19 PG2 MPR_17_18 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_19 MPR_19_20 PG2 MPR_18_19 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_20 MPR_20_21 PG2 MPR_19_20 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_21 MPR_21_22 PG2 MPR_20_21 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_22 MPR_22_23 PG2 MPR_21_22 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_23 MPR_23_24 PG2 MPR_22_23 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_24 MPR_24_25 PG2 MPR_23_24 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_25 MPR_25_26 PG2 MPR_24_25 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_26 Y PG2 MPR_25_26 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPA NG PG Y Y sg13_hv_pmos w=0.6u l=10u ng=2 m=1
XMNA NG NG VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMS1 PG2 ZS VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMS2 ZS NG VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMS3 ZS VDC VDC VDC sg13_hv_pmos w=1u l=1u ng=1 m=1
XMPX Z PG VDC VDC sg13_hv_pmos w=0.9u l=10u ng=3 m=1
XMPF VPRO PG VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPW WD PG VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMNWD WD WD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMNW W2 WD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMK1 VPRO VDC VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMK2 W2 VDC VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_1 MZ1_1_2 N1 Z Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_2 MZ1_2_3 N1 MZ1_1_2 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_3 MZ1_3_4 N1 MZ1_2_3 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_4 MZ1_4_5 N1 MZ1_3_4 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_5 MZ1_5_6 N1 MZ1_4_5 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_6 MZ1_6_7 N1 MZ1_5_6 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_7 MZ1_7_8 N1 MZ1_6_7 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_8 MZ1_8_9 N1 MZ1_7_8 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_9 MZ1_9_10 N1 MZ1_8_9 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_10 MZ1_10_11 N1 MZ1_9_10 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_11 MZ1_11_12 N1 MZ1_10_11 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_12 MZ1_12_13 N1 MZ1_11_12 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ1_13 N1 N1 MZ1_12_13 Z sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_1 MZ2_1_2 N2 N1 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_2 MZ2_2_3 N2 MZ2_1_2 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_3 MZ2_3_4 N2 MZ2_2_3 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_4 MZ2_4_5 N2 MZ2_3_4 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_5 MZ2_5_6 N2 MZ2_4_5 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_6 MZ2_6_7 N2 MZ2_5_6 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_7 MZ2_7_8 N2 MZ2_6_7 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_8 MZ2_8_9 N2 MZ2_7_8 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_9 MZ2_9_10 N2 MZ2_8_9 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_10 MZ2_10_11 N2 MZ2_9_10 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_11 MZ2_11_12 N2 MZ2_10_11 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_12 MZ2_12_13 N2 MZ2_11_12 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ2_13 N2 N2 MZ2_12_13 N1 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_1 MZ3_1_2 VSS N2 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_2 MZ3_2_3 VSS MZ3_1_2 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_3 MZ3_3_4 VSS MZ3_2_3 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_4 MZ3_4_5 VSS MZ3_3_4 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_5 MZ3_5_6 VSS MZ3_4_5 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_6 MZ3_6_7 VSS MZ3_5_6 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_7 MZ3_7_8 VSS MZ3_6_7 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_8 MZ3_8_9 VSS MZ3_7_8 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_9 MZ3_9_10 VSS MZ3_8_9 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_10 MZ3_10_11 VSS MZ3_9_10 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_11 MZ3_11_12 VSS MZ3_10_11 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_12 MZ3_12_13 VSS MZ3_11_12 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMZ3_13 VSS VSS MZ3_12_13 N2 sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMR1 W1 W1 Z Z sg13_hv_pmos w=10u l=1u ng=1 m=1
XMR2 W2 W2 W1 W1 sg13_hv_pmos w=10u l=1u ng=1 m=1
XMF VSS W2 VPRO VPRO sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XCA VDC W2 cap_cmim w=6u l=6u m=1
XCB W2 VSS cap_cmim w=5u l=5u m=1
.ends

.GLOBAL GND
.end
