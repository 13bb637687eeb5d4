* tb_iq: netlisted by xschem from benches/tb_iq.sch (make benches); do not edit
**.subckt tb_iq
xdut vdcl vref vreg vreg GND tc_ldo
xb vdcb vpro GND tc_bias
**** begin user architecture code


vdd vdc 0 {vdcf}
vml vdc vdcl 0
vmb vdc vdcb 0
vref vref 0 0.4
* noopiter and the nodeset as in tb_regdc
.option gmin=1e-15 itl1=500 noopiter
.nodeset v(vreg)=1.2
.control
set num_threads=1
op
let ildo_na = i(vml) * 1e9
let ibias_na = i(vmb) * 1e9
let iq_na = ildo_na + ibias_na
echo "iq_na = $&iq_na"
echo "ildo_na = $&ildo_na"
echo "ibias_na = $&ibias_na"
.endc


**** end user architecture code
**.ends

* expanding   symbol:  xschem/tc_ldo.sym # of pins=5
** from xschem/tc_ldo.sym
** from xschem/tc_ldo.sch
.subckt tc_ldo VDC VREF VREG VSENSE VSS
*.iopin VDC
*.iopin VREF
*.iopin VREG
*.iopin VSENSE
*.iopin VSS
xea VDC VREF TAP GATE NB VSS tc_ea
xdiv VSENSE TAP VSS tc_div
xcreg VREG VSS tc_creg
XMPP VREG GATE VDC VDC sg13_hv_pmos w=20u l=0.5u ng=2 m=1
XMBL VREG NB VSS VSS sg13_hv_nmos w=1.2u l=10u ng=1 m=1
XC1 TAP VSENSE cap_cmim w=11.3u l=11.3u m=1
XC2 TAP VSS cap_cmim w=15.6u l=15.6u m=1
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


* expanding   symbol:  xschem/tc_ea.sym # of pins=6
** from xschem/tc_ea.sym
** from xschem/tc_ea.sch
.subckt tc_ea VDC VREF TAP GATE NB VSS
*.iopin VDC
*.iopin VREF
*.iopin TAP
*.iopin GATE
*.iopin NB
*.iopin VSS
XMPB1 PG PG VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPB2 PG2 PG2 PG PG sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMNB PG2 NB VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMPR_1 MPR_1_2 PG2 VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_2 MPR_2_3 PG2 MPR_1_2 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_3 MPR_3_4 PG2 MPR_2_3 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_4 MPR_4_5 PG2 MPR_3_4 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_5 MPR_5_6 PG2 MPR_4_5 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_6 MPR_6_7 PG2 MPR_5_6 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_7 MPR_7_8 PG2 MPR_6_7 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPR_8 Y PG2 MPR_7_8 VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPA NB PG Y Y sg13_hv_pmos w=0.6u l=10u ng=2 m=1
XMNA NB NB VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMS1 PG2 ZS VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMS2 ZS NB VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMS3 ZS VDC VDC VDC sg13_hv_pmos w=10u l=0.4u ng=1 m=1
XMPT T PG VDC VDC sg13_hv_pmos w=6u l=10u ng=1 m=1
XMP1A D1 VREFS T T sg13_hv_pmos w=4u l=1u ng=1 m=1
XMP2A X TAP T T sg13_hv_pmos w=4u l=1u ng=1 m=1
XMP2B X TAP T T sg13_hv_pmos w=4u l=1u ng=1 m=1
XMP1B D1 VREFS T T sg13_hv_pmos w=4u l=1u ng=1 m=1
XMN1 D1 D1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMN2 X D1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMXL X X VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 m=1
XMX XC X VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMXC GATE T XC VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMD GATE GATE VDC VDC sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
XMAC NA GATE VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMAN NA NA VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XCF NA VSS cap_cmim w=15u l=15u m=1
XMAT PA NA VSS VSS sg13_hv_nmos w=0.3u l=1.7u ng=1 m=1
XMAP PA PA VDC VDC sg13_hv_pmos w=0.3u l=1.7u ng=1 m=1
XMAL TA PG VDC VDC sg13_hv_pmos w=12u l=0.5u ng=2 m=1
XMA T PA TA VDC sg13_hv_pmos w=0.87u l=0.5u ng=1 m=1
XMPS SG PG VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XCSG SG VSS cap_cmim w=20u l=20u m=1
XMSS VREF SG VREFS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCVR VREFS VSS cap_cmim w=15u l=15u m=1
XMRN RST SG VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XCRST RST VDC cap_cmim w=6u l=6u m=1
XMRT TAP RST VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMRX X RST VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
.ends


* expanding   symbol:  xschem/tc_div.sym # of pins=3
** from xschem/tc_div.sym
** from xschem/tc_div.sch
.subckt tc_div VSENSE TAP VSS
*.iopin VSENSE
*.iopin TAP
*.iopin VSS
XM1 N1 N1 VSENSE VSENSE sg13_lv_pmos w=1u l=3.5u ng=1 m=2
XM2 N2 N2 N1 N1 sg13_lv_pmos w=1u l=3.5u ng=1 m=2
XM3 N3 N3 N2 N2 sg13_lv_pmos w=1u l=3.5u ng=1 m=2
XM4 TAP TAP N3 N3 sg13_lv_pmos w=1u l=3.5u ng=1 m=2
XM5 N5 N5 TAP TAP sg13_lv_pmos w=1u l=3.5u ng=1 m=2
XM6 VSS VSS N5 N5 sg13_lv_pmos w=1u l=3.5u ng=1 m=2
.ends


* expanding   symbol:  xschem/tc_creg.sym # of pins=2
** from xschem/tc_creg.sym
** from xschem/tc_creg.sch
.subckt tc_creg VREG VSS
*.iopin VREG
*.iopin VSS
XCMIM VREG VSS cap_cmim w=30u l=30u m=36
XMCAP VSS VREG VSS VSS sg13_hv_nmos w=2912.76u l=9.31u ng=324 m=1
.ends

.end
