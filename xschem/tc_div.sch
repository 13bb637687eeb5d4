v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tc_div: 1/3 feedback divider of the LDO. Six diode-connected sg13_lv_pmos from VSENSE to VSS,}  -260 -420 0 0 0.3 0.3 {}
T {tap at 2/6. Each unit sits in its own n-well with its bulk on its own source (design review R5);}  -260 -395 0 0 0.3 0.3 {}
T {sizes are written by tclsh tool/towcap.tcl schematics (m = units, common centroid in the layout).}  -260 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M1
l=3.5u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -250 0 0 {name=l1_0 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 -280 2 1 {name=l1_1 sig_type=std_logic lab=VSENSE}
C {lab_pin.sym} 20 -220 2 1 {name=l1_2 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 -250 2 1 {name=l1_3 sig_type=std_logic lab=VSENSE}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M2
l=3.5u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -150 0 0 {name=l2_0 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 -180 2 1 {name=l2_1 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 -120 2 1 {name=l2_2 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 -150 2 1 {name=l2_3 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=M3
l=3.5u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -50 0 0 {name=l3_0 sig_type=std_logic lab=N3}
C {lab_pin.sym} 20 -80 2 1 {name=l3_1 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 -20 2 1 {name=l3_2 sig_type=std_logic lab=N3}
C {lab_pin.sym} 20 -50 2 1 {name=l3_3 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=M4
l=3.5u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 50 0 0 {name=l4_0 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 20 20 2 1 {name=l4_1 sig_type=std_logic lab=N3}
C {lab_pin.sym} 20 80 2 1 {name=l4_2 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 20 50 2 1 {name=l4_3 sig_type=std_logic lab=N3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M5
l=3.5u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 150 0 0 {name=l5_0 sig_type=std_logic lab=N5}
C {lab_pin.sym} 20 120 2 1 {name=l5_1 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 20 180 2 1 {name=l5_2 sig_type=std_logic lab=N5}
C {lab_pin.sym} 20 150 2 1 {name=l5_3 sig_type=std_logic lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M6
l=3.5u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 250 0 0 {name=l6_0 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 2 1 {name=l6_1 sig_type=std_logic lab=N5}
C {lab_pin.sym} 20 280 2 1 {name=l6_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 2 1 {name=l6_3 sig_type=std_logic lab=N5}
C {iopin.sym} -200 -250 0 0 {name=p1 lab=VSENSE}
C {iopin.sym} -200 -190 0 0 {name=p2 lab=TAP}
C {iopin.sym} -200 -130 0 0 {name=p3 lab=VSS}
