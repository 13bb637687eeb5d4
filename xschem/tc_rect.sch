v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tc_rect: the rectifier (variant c of tool/rect.tcl). Cross-coupled sg13_hv_nmos low side, cross-coupled}  -460 -520 0 0 0.3 0.3 {}
T {sg13_hv_pmos high side meeting at H, MD (diode-connected sg13_hv_pmos) from H to VDC blocks reverse current (R1);}  -460 -495 0 0 0.3 0.3 {}
T {each switched n-well takes the higher of its PMOS's two terminals through a body-bias pair: W1 of RIN and H, W2 of ACM and H, WD of H and VDC.}  -460 -470 0 0 0.3 0.3 {}
T {w is ng fingers of one finger's width; the tool writes w, l, ng, m by instance name (layout: build/sizes.tcl).}  -460 -445 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l_MN1_G sig_type=std_logic lab=ACM}
C {lab_pin.sym} 20 270 2 1 {name=l_MN1_D sig_type=std_logic lab=RIN}
C {lab_pin.sym} 20 330 2 1 {name=l_MN1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 2 1 {name=l_MN1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MN2
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 300 0 0 {name=l_MN2_G sig_type=std_logic lab=RIN}
C {lab_pin.sym} 320 270 2 1 {name=l_MN2_D sig_type=std_logic lab=ACM}
C {lab_pin.sym} 320 330 2 1 {name=l_MN2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 2 1 {name=l_MN2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1
l=0.4u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l_MP1_G sig_type=std_logic lab=ACM}
C {lab_pin.sym} 20 -30 2 1 {name=l_MP1_S sig_type=std_logic lab=RIN}
C {lab_pin.sym} 20 30 2 1 {name=l_MP1_D sig_type=std_logic lab=H}
C {lab_pin.sym} 20 0 2 1 {name=l_MP1_B sig_type=std_logic lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP2
l=0.4u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 0 0 0 {name=l_MP2_G sig_type=std_logic lab=RIN}
C {lab_pin.sym} 320 -30 2 1 {name=l_MP2_S sig_type=std_logic lab=ACM}
C {lab_pin.sym} 320 30 2 1 {name=l_MP2_D sig_type=std_logic lab=H}
C {lab_pin.sym} 320 0 2 1 {name=l_MP2_B sig_type=std_logic lab=W2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MB1A
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -300 0 0 {name=l_MB1A_G sig_type=std_logic lab=H}
C {lab_pin.sym} 20 -330 2 1 {name=l_MB1A_S sig_type=std_logic lab=RIN}
C {lab_pin.sym} 20 -270 2 1 {name=l_MB1A_D sig_type=std_logic lab=W1}
C {lab_pin.sym} 20 -300 2 1 {name=l_MB1A_B sig_type=std_logic lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MB1B
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -300 0 0 {name=l_MB1B_G sig_type=std_logic lab=RIN}
C {lab_pin.sym} 320 -330 2 1 {name=l_MB1B_S sig_type=std_logic lab=H}
C {lab_pin.sym} 320 -270 2 1 {name=l_MB1B_D sig_type=std_logic lab=W1}
C {lab_pin.sym} 320 -300 2 1 {name=l_MB1B_B sig_type=std_logic lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MB2A
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -300 0 0 {name=l_MB2A_G sig_type=std_logic lab=H}
C {lab_pin.sym} 620 -330 2 1 {name=l_MB2A_S sig_type=std_logic lab=ACM}
C {lab_pin.sym} 620 -270 2 1 {name=l_MB2A_D sig_type=std_logic lab=W2}
C {lab_pin.sym} 620 -300 2 1 {name=l_MB2A_B sig_type=std_logic lab=W2}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MB2B
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -300 0 0 {name=l_MB2B_G sig_type=std_logic lab=ACM}
C {lab_pin.sym} 920 -330 2 1 {name=l_MB2B_S sig_type=std_logic lab=H}
C {lab_pin.sym} 920 -270 2 1 {name=l_MB2B_D sig_type=std_logic lab=W2}
C {lab_pin.sym} 920 -300 2 1 {name=l_MB2B_B sig_type=std_logic lab=W2}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MD
l=0.4u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l_MD_G sig_type=std_logic lab=VDC}
C {lab_pin.sym} 620 -30 2 1 {name=l_MD_S sig_type=std_logic lab=H}
C {lab_pin.sym} 620 30 2 1 {name=l_MD_D sig_type=std_logic lab=VDC}
C {lab_pin.sym} 620 0 2 1 {name=l_MD_B sig_type=std_logic lab=WD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MBDA
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 300 0 0 {name=l_MBDA_G sig_type=std_logic lab=VDC}
C {lab_pin.sym} 620 270 2 1 {name=l_MBDA_S sig_type=std_logic lab=H}
C {lab_pin.sym} 620 330 2 1 {name=l_MBDA_D sig_type=std_logic lab=WD}
C {lab_pin.sym} 620 300 2 1 {name=l_MBDA_B sig_type=std_logic lab=WD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MBDB
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 300 0 0 {name=l_MBDB_G sig_type=std_logic lab=H}
C {lab_pin.sym} 920 270 2 1 {name=l_MBDB_S sig_type=std_logic lab=VDC}
C {lab_pin.sym} 920 330 2 1 {name=l_MBDB_D sig_type=std_logic lab=WD}
C {lab_pin.sym} 920 300 2 1 {name=l_MBDB_B sig_type=std_logic lab=WD}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=RIN}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=ACM}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=VDC}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=VSS}
