v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_regdc: tc_ldo at DC, VDC held at {vdcf}, a current sink {iload} on VREG, VSENSE tied to VREG as the level above ties it.}  -300 -420 0 0 0.3 0.3 {}
T {vreg: VREG at DC at the end of a DC sweep of VDC from 0.3 V, each point started from the last (a plain .op fails to converge on}  -300 -395 0 0 0.3 0.3 {}
T {some mismatch samples). DC benches hold no rectifier (design review R4). A sink, not a resistor, as the benches load VREG (R16).}  -300 -370 0 0 0.3 0.3 {}
C {xschem/tc_ldo.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -60 0 0 0 {name=l_xdut_VDC sig_type=std_logic lab=vdc}
C {lab_pin.sym} -60 20 0 0 {name=l_xdut_VREF sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 40 0 0 {name=l_xdut_VREG sig_type=std_logic lab=vreg}
C {lab_pin.sym} -60 60 0 0 {name=l_xdut_VSENSE sig_type=std_logic lab=vreg}
C {lab_pin.sym} -60 80 0 0 {name=l_xdut_VSS sig_type=std_logic lab=GND}
C {devices/code_shown.sym} -280 300 0 0 {name=CONTROL only_toplevel=true
value="
vdd vdc 0 \{vdcf\}
vref vref 0 0.4
iload vreg 0 \{iload\}
.option gmin=1e-15 itl1=500
.control
set num_threads=1
let vend = @vdd[dc]
dc vdd 0.3 $&vend 0.1
let last = length(v(vreg)) - 1
let vreg = v(vreg)[last]
echo \\"vreg = $&vreg\\"
.endc
"}
