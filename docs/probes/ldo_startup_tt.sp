* Design review R2 on the schematic of tc_ldo at tt: VDC ramps from 0 to 3.6 V
* in 10 us as the rectifier would raise it, VREF steps to 0.4 V at 9 us (the
* reg bench's source with hysteresis, past 1.8 V), no load until 150 us, then
* 30 uA. Reads VREG's peak from t = 0 and its value at 95 us and 300 us: the
* start-up hold (SG low, ML off, MD holding the gate at VDC) and the soft
* start (MSS following SG) must keep VREG from overshooting. Not a row: the
* reg bench on the whole block comes with tc_top.
* Run from the project's root after `make netlists`:
*   mkdir -p build/probes && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/probes/ &&
*   cd build/probes && PDK=ihp-sg13g2 ngspice -b ../../docs/probes/ldo_startup_tt.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.include ../spice/tc_ldo.spice
.include ../spice/tc_ea.spice
.include ../spice/tc_div.spice
xdut vdc vref vreg vreg 0 tc_ldo
vdd vdc 0 pwl(0 0 10u 3.6)
vref vref 0 pwl(0 0 8.9u 0 9u 0.4)
iload vreg 0 pwl(0 0 150u 0 150.1u 30u)
.option gmin=1e-15 itl1=500
.control
set num_threads=1
tran 20n 300u 0 50n uic
meas tran vreg_peak_v max v(vreg)
meas tran vreg_95us_v find v(vreg) at=95u
meas tran vreg_end_v find v(vreg) at=299u
meas tran vreg_min_after_step_v min v(vreg) from=150u to=300u
.endc
.end
