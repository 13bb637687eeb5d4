* tb_bias: netlisted by xschem from benches/tb_bias.sch (make benches); do not edit
**.subckt tb_bias
xb vdcb vpro GND tc_bias
xsh vdc vpro shs tc_shunt
**** begin user architecture code


* VDC held at {vdcf}; vmb measures tc_bias alone (the shunt's gate draws
* no current), vmsh the shunt's drain current. Every branch of tc_bias is a
* mirror of its reference's (MPR1 to MPR3, MPX's three fingers, MPW and MPF),
* so an eighth of its current is a branch's: a dead reference reads pA.
* gmin stepping finds the operating points (noopiter). The reference's
* zero-current state may be a solution too; the start-up's leakage path
* (MS3) pulls away from it, and bias_ref_alive fails a point that lands
* there.
vdd vdc 0 {vdcf}
vmb vdc vdcb 0
vmsh shs 0 0
.option gmin=1e-15 itl1=500 noopiter
.control
set num_threads=1
op
let ibias_na = i(vmb) * 1e9
let iref_na = ibias_na / 8
let ishunt_na = i(vmsh) * 1e9
let ishunt_ua = i(vmsh) * 1e6
let vpro_v = v(vpro)
echo "ibias_na = $&ibias_na"
echo "iref_na = $&iref_na"
echo "vpro_v = $&vpro_v"
echo "ishunt_na = $&ishunt_na"
echo "ishunt_ua = $&ishunt_ua"
.endc


**** end user architecture code
**.ends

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


* expanding   symbol:  xschem/tc_shunt.sym # of pins=3
** from xschem/tc_shunt.sym
** from xschem/tc_shunt.sch
.subckt tc_shunt VDC VPRO VSS
*.iopin VDC
*.iopin VPRO
*.iopin VSS
XMSH VSS VPRO VDC VDC sg13_hv_pmos w=200u l=1u ng=20 m=1
.ends

.GLOBAL GND
.end
