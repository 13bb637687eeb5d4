* Second simulation of the loop bench's phase margin (design review R7, R16):
* the loop broken at VSENSE by a large L and C instead of Tian's probe, on the
* schematic of tc_ldo at tt, VDC held at 3.6 V, a 30 uA sink on VREG. The L
* (1 GH) closes the loop at DC and opens it at every frequency of interest;
* the C (1 kF) drives VSENSE from the AC source. T = -v(vreg)/v(vsense).
* Compare pm_deg and ugf_khz with the loop bench's row pm at the same point.
* Run from the project's root after `make netlists`:
*   mkdir -p build/probes && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/probes/ &&
*   cd build/probes && PDK=ihp-sg13g2 ngspice -b ../../docs/probes/ldo_pm_lc_tt.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.include ../spice/tc_ldo.spice
.include ../spice/tc_ea.spice
.include ../spice/tc_div.spice
xdut vdc vref vreg vsense 0 tc_ldo
vdd vdc 0 3.6
vref vref 0 0.4
iload vreg 0 30u
lb vreg vsense 1e9
cb vsense vs 1e3
vs vs 0 dc 0 ac 1
.option gmin=1e-15 itl1=500
.nodeset v(vreg)=1.2
.control
set num_threads=1
ac dec 20 1 1g
let tloop = -v(vreg)/v(vsense)
let tmag = abs(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf_hz when tmag=1 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm_deg = 180 + ph_ugf
let ugf_khz = ugf_hz / 1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc
.end
