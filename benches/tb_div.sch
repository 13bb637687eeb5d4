v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_div: tc_div held at VSENSE = 1.2 V (the LDO output it divides). Prints the divider current}  -300 -320 0 0 0.3 0.3 {}
T {and the tap error against VSENSE/3 in percent. signoff runs it on the extracted cell at every corner}  -300 -295 0 0 0.3 0.3 {}
T {and over 40 mismatch samples at tt.}  -300 -270 0 0 0.3 0.3 {}
C {xschem/tc_div.sym} 100 0 0 0 {name=xdut}
C {lab_pin.sym} 100 -80 3 1 {name=l1 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 160 0 2 0 {name=l2 sig_type=std_logic lab=tap}
C {gnd.sym} 100 80 0 0 {name=l3 lab=GND}
C {vsource.sym} -100 0 0 0 {name=vsense value=1.2 savecurrent=false}
C {lab_pin.sym} -100 -30 3 1 {name=l4 sig_type=std_logic lab=vsense}
C {gnd.sym} -100 30 0 0 {name=l5 lab=GND}
C {devices/code_shown.sym} -280 120 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
op
let idiv_na = -i(vsense) * 1e9
let tap_err_pct = (3 * v(tap) / v(vsense) - 1) * 100
echo \\"idiv_na = $&idiv_na\\"
echo \\"tap_err_pct = $&tap_err_pct\\"
.endc
"}
