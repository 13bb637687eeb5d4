v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_loop: the LDO's loop gain by Tian's probe between VREG and VSENSE (vi, ii), VDC held at {vdcf}, a sink {iload} on VREG.}  -300 -420 0 0 0.3 0.3 {}
T {Two AC runs, a voltage and then a current injected; T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)) from v(vreg) and i(vi).}  -300 -395 0 0 0.3 0.3 {}
T {pm_deg, ugf_khz at |T| = 1; ea_gbw_khz: where the amplifier's gain from TAP to the pass gate falls to 1 (loaded by the pass device).}  -300 -370 0 0 0.3 0.3 {}
T {Where the phase rises by more than 10 deg from UGF to 10 UGF while |T| falls, the open loop has poles in the right half plane and the Bode margin means nothing: pm_deg is then printed as -90, a fail.}  -300 -345 0 0 0.3 0.3 {}
C {xschem/tc_ldo.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -60 0 0 0 {name=l_xdut_VDC sig_type=std_logic lab=vdc}
C {lab_pin.sym} -60 20 0 0 {name=l_xdut_VREF sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 40 0 0 {name=l_xdut_VREG sig_type=std_logic lab=vreg}
C {lab_pin.sym} -60 60 0 0 {name=l_xdut_VSENSE sig_type=std_logic lab=vsense}
C {lab_pin.sym} -60 80 0 0 {name=l_xdut_VSS sig_type=std_logic lab=GND}
C {devices/code_shown.sym} -280 300 0 0 {name=CONTROL only_toplevel=true
value="
vdd vdc 0 \{vdcf\}
vref vref 0 0.4
iload vreg 0 \{iload\}
vi vreg vsense dc 0 ac 1
ii 0 vreg dc 0 ac 0
* noopiter: straight to gmin stepping. Plain Newton failed at some corners
* (ngspice's transient fallback then found VREG at 0.7 to 1.6 V) and
* elsewhere stopped within its tolerance at a point that differed between
* two equal netlists by up to 0.45 deg (docs/review.md, issue 14).
.option gmin=1e-15 itl1=500 noopiter
.nodeset v(vreg)=1.2
.control
set num_threads=1
ac dec 20 1 1g
alter vi acmag=0
alter ii acmag=1
ac dec 20 1 1g
let v1 = ac1.v(vreg)
let i1 = ac1.i(vi)
let v2 = ac2.v(vreg)
let i2 = ac2.i(vi)
let tloop = -1/(1-1/(2*(i1*v2 - v1*i2) + v1 + i2))
let tmag = abs(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf_hz when tmag=1 fall=1
meas ac ph_ugf find tph when tmag=1 fall=1
let gea = abs(ac1.v(xdut.gate)/ac1.v(xdut.tap))
meas ac gbw_hz when gea=1 fall=1
let f_hi = 10 * ugf_hz
meas ac ph_hi find tph at=$&f_hi
let pm_deg = 180 + ph_ugf
* cph unwraps from 1 Hz and may start a turn off: the margin is taken in
* (-180, 180] deg (ff_hot, 10 uA, 1.6 V read 439.5 for 79.5 deg).
while pm_deg > 180
  let pm_deg = pm_deg - 360
end
while pm_deg <= -180
  let pm_deg = pm_deg + 360
end
if ph_hi - ph_ugf > 10
  let pm_deg = -90
end
let ugf_khz = ugf_hz / 1e3
let ea_gbw_khz = gbw_hz / 1e3
echo \\"pm_deg = $&pm_deg\\"
echo \\"ugf_khz = $&ugf_khz\\"
echo \\"ea_gbw_khz = $&ea_gbw_khz\\"
.endc
"}
