* tb_regdc: netlisted by xschem from benches/tb_regdc.sch (make benches); do not edit
**.subckt tb_regdc
xdut vdc vref vreg vreg GND tc_ldo
**** begin user architecture code


vdd vdc 0 {vdcf}
vref vref 0 0.4
iload vreg 0 {iload}
* noopiter: straight to gmin stepping from VREG's nodeset. A DC sweep of
* VDC from 0.3 V lost its operating point at ss_cold, 30 uA, 1.6 V; where
* both converge the two agree within 0.03 mV.
.option gmin=1e-15 itl1=500 noopiter
.nodeset v(vreg)=1.2
.control
set num_threads=1
op
let vreg = v(vreg)
echo "vreg = $&vreg"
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
