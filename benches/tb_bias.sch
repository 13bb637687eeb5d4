v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_bias: tc_bias and the shunt at DC, VDC held at \{vdcf\} by a source (architecture section 3, step 2; design review R21, R23, R27).}  -300 -420 0 0 0.3 0.3 {}
T {ibias_na: all the current tc_bias draws from VDC; iref_na: an eighth of it, a branch of the reference (every branch is a mirror of it);}  -300 -395 0 0 0.3 0.3 {}
T {vpro_v: VPRO with the shunt's gate on it; ishunt_na and ishunt_ua: the shunt's current. Read from .op: the nA nodes take hundreds of us to settle in a transient.}  -300 -370 0 0 0.3 0.3 {}
C {xschem/tc_bias.sym} 0 100 0 0 {name=xb}
C {lab_pin.sym} 0 20 0 0 {name=l1 sig_type=std_logic lab=vdcb}
C {lab_pin.sym} -60 100 0 0 {name=l2 sig_type=std_logic lab=vpro}
C {gnd.sym} 0 180 0 0 {name=l3 lab=GND}
C {xschem/tc_shunt.sym} 300 100 0 0 {name=xsh}
C {lab_pin.sym} 300 20 0 0 {name=l4 sig_type=std_logic lab=vdc}
C {lab_pin.sym} 240 100 0 0 {name=l5 sig_type=std_logic lab=vpro}
C {lab_pin.sym} 300 180 0 0 {name=l6 sig_type=std_logic lab=shs}
C {devices/code_shown.sym} -280 400 0 0 {name=CONTROL only_toplevel=true
value="
* VDC held at \{vdcf\}; vmb measures tc_bias alone (the shunt's gate draws
* no current), vmsh the shunt's drain current. Every branch of tc_bias is a
* mirror of its reference's (MPR1 to MPR3, MPX's three fingers, MPW and MPF),
* so an eighth of its current is a branch's: a dead reference reads pA.
* gmin stepping finds the operating points (noopiter). The reference's
* zero-current state may be a solution too; the start-up's leakage path
* (MS3) pulls away from it, and bias_ref_alive fails a point that lands
* there.
vdd vdc 0 \{vdcf\}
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
echo \\"ibias_na = $&ibias_na\\"
echo \\"iref_na = $&iref_na\\"
echo \\"vpro_v = $&vpro_v\\"
echo \\"ishunt_na = $&ishunt_na\\"
echo \\"ishunt_ua = $&ishunt_ua\\"
.endc
"}
