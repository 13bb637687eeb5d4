v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_regdc: tc_ldo at DC, VDC held at {vdcf}, a current sink {iload} on VREG, VSENSE tied to VREG as the level above ties it.}  -300 -420 0 0 0.3 0.3 {}
T {vreg: VREG by .op, found by gmin stepping from a nodeset of VREG at 1.2 V (plain Newton and a DC sweep of VDC both failed on}  -300 -395 0 0 0.3 0.3 {}
T {some corners or samples). DC benches hold no rectifier (design review R4). A sink, not a resistor, as the benches load VREG (R16).}  -300 -370 0 0 0.3 0.3 {}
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
* noopiter: straight to gmin stepping from VREG's nodeset. A DC sweep of
* VDC from 0.3 V lost its operating point at ss_cold, 30 uA, 1.6 V; where
* both converge the two agree within 0.03 mV.
.option gmin=1e-15 itl1=500 noopiter
.nodeset v(vreg)=1.2
.control
set num_threads=1
op
let vreg = v(vreg)
echo \\"vreg = $&vreg\\"
.endc
"}
