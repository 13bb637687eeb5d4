* tb_div: netlisted by xschem from benches/tb_div.sch (make benches); do not edit
**.subckt tb_div
xdut vsense tap GND tc_div
vsense vsense GND 1.2
**** begin user architecture code


.control
set num_threads=1
op
let idiv_na = -i(vsense) * 1e9
let tap_err_pct = (3 * v(tap) / v(vsense) - 1) * 100
echo "idiv_na = $&idiv_na"
echo "tap_err_pct = $&tap_err_pct"
.endc


**** end user architecture code
**.ends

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

.GLOBAL GND
.end
