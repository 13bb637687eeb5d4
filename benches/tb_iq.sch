v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_iq: tc_ldo at zero load with tc_bias beside it, VDC held at {vdcf} (design review R14: 1.6 and 3.6 V).}  -300 -420 0 0 0.3 0.3 {}
T {iq_na: every current from VDC, the LDO's and tc_bias's; the shunt is not here: its gate, VPRO, draws no current at DC.}  -300 -395 0 0 0.3 0.3 {}
T {ildo_na and ibias_na split it; read at .op, found by gmin stepping from a nodeset of VREG at 1.2 V, as in tb_regdc.}  -300 -370 0 0 0.3 0.3 {}
C {xschem/tc_ldo.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -60 0 0 0 {name=l_xdut_VDC sig_type=std_logic lab=vdcl}
C {lab_pin.sym} -60 20 0 0 {name=l_xdut_VREF sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 40 0 0 {name=l_xdut_VREG sig_type=std_logic lab=vreg}
C {lab_pin.sym} -60 60 0 0 {name=l_xdut_VSENSE sig_type=std_logic lab=vreg}
C {lab_pin.sym} -60 80 0 0 {name=l_xdut_VSS sig_type=std_logic lab=GND}
C {xschem/tc_bias.sym} 300 0 0 0 {name=xb}
C {lab_pin.sym} 300 -80 0 0 {name=l_xb_VDC sig_type=std_logic lab=vdcb}
C {lab_pin.sym} 240 0 0 0 {name=l_xb_VPRO sig_type=std_logic lab=vpro}
C {lab_pin.sym} 300 80 0 0 {name=l_xb_VSS sig_type=std_logic lab=GND}
C {devices/code_shown.sym} -280 300 0 0 {name=CONTROL only_toplevel=true
value="
vdd vdc 0 \{vdcf\}
vml vdc vdcl 0
vmb vdc vdcb 0
vref vref 0 0.4
* noopiter and the nodeset as in tb_regdc
.option gmin=1e-15 itl1=500 noopiter
.nodeset v(vreg)=1.2
.control
set num_threads=1
op
let ildo_na = i(vml) * 1e9
let ibias_na = i(vmb) * 1e9
let iq_na = ildo_na + ibias_na
echo \\"iq_na = $&iq_na\\"
echo \\"ildo_na = $&ildo_na\\"
echo \\"ibias_na = $&ibias_na\\"
.endc
"}
