v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_start: tc_ldo from all nodes at 0 V, VDC rising as the front end gives it, a bench VREF with hysteresis, a sink {iload} on VREG.}  -300 -420 0 0 0.3 0.3 {}
T {t_settle_us: the last entry of VREG into 1.14 to 1.26 V that holds to the end; vreg_end_v, vreg_drift_mv over the last 10 us,}  -300 -395 0 0 0.3 0.3 {}
T {vreg_peak_v from t = 0. VSENSE tied to VREG as the level above ties it.}  -300 -370 0 0 0.3 0.3 {}
C {xschem/tc_ldo.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -60 0 0 0 {name=l_xdut_VDC sig_type=std_logic lab=vdc}
C {lab_pin.sym} -60 20 0 0 {name=l_xdut_VREF sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 40 0 0 {name=l_xdut_VREG sig_type=std_logic lab=vreg}
C {lab_pin.sym} -60 60 0 0 {name=l_xdut_VSENSE sig_type=std_logic lab=vreg}
C {lab_pin.sym} -60 80 0 0 {name=l_xdut_VSS sig_type=std_logic lab=GND}
C {devices/code_shown.sym} -280 300 0 0 {name=CONTROL only_toplevel=true
value="
* VDC after the fe bench's zero-load VDC at ss_cold, the corner that climbs
* furthest (2.72 V at 10 us, 3.49 V at 100 us on the extracted cells):
* 0.26 V/us to 2.6 V, then 10 mV/us to 3.5 V. With 30 uA the same first
* slope to 1.85 V, then held.
.param vdc_knee = \{iload > 0 ? 1.85 : 2.6\}
.param vdc_top = \{iload > 0 ? 1.85 : 3.5\}
vdd vdc 0 pwl(0 0 \{vdc_knee / 0.26e6\} \{vdc_knee\} 100u \{vdc_top\})

* Bench VREF with hysteresis
* hm holds the state between 1.3 and 1.8 V; its 100 ns sets VREF's edge.
bon von 0 v = v(vdc) > 1.8 ? 1 : (v(vdc) < 1.3 ? 0 : v(hm))
rhm von hm 100k
chm hm 0 1p
bref vref 0 v = 0.4 * v(hm)

* Load
* It needs voltage, as a load does: an ideal sink would pull the
* uncharged CREG below ground while the pass device is still off.
bload vreg 0 i = \{iload\} * tanh(max(v(vreg), 0) / 0.1)

.option gmin=1e-15
.control
set num_threads=1
save v(vreg)
* 10 ns steps: at 20 ns VREG's peak and end moved by 49 and 44 mV (tt,
* zero load).
tran 10n 120u 0 10n
meas tran vreg_peak_v max v(vreg)
meas tran vreg_110us_v find v(vreg) at=110u
let vreg_end_v = v(vreg)[length(v(vreg)) - 1]
let vreg_drift_mv = (vreg_end_v - vreg_110us_v) * 1000
* The last time point with VREG outside 1.14 to 1.26 V: the run's end,
* which fails the row, if VREG never enters or leaves again.
let outside = (v(vreg) lt 1.14) or (v(vreg) gt 1.26)
let t_settle_us = vecmax(time * outside) * 1e6
echo \\"t_settle_us = $&t_settle_us\\"
echo \\"vreg_end_v = $&vreg_end_v\\"
echo \\"vreg_drift_mv = $&vreg_drift_mv\\"
echo \\"vreg_peak_v = $&vreg_peak_v\\"
.endc
"}
