v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tc_cin: the series input capacitor Cin, the only isolation between the AC source and the die.}  -260 -220 0 0 0.3 0.3 {}
T {Top plates (TopMetal1) on ACP, bottom plates (Metal5) on RIN, the rectifier's input.}  -260 -195 0 0 0.3 0.3 {}
T {w, l of one MIM unit and m = units are written by the tool by instance name (layout: build/sizes.tcl).}  -260 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=30u
l=30u
m=3
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ACP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=RIN}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=ACP}
C {iopin.sym} -200 0 0 0 {name=p2 lab=RIN}
