v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 60 -10 {}
L 4 60 -10 60 130 {}
L 4 60 130 -40 130 {}
L 4 -40 130 -40 -10 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDC dir=inout}
T {VDC} -35 -5 0 0 0.15 0.15 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VREF dir=inout}
T {VREF} -35 15 0 0 0.15 0.15 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=TAP dir=inout}
T {TAP} -35 35 0 0 0.15 0.15 {}
L 7 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=GATE dir=inout}
T {GATE} -35 55 0 0 0.15 0.15 {}
L 7 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=NB dir=inout}
T {NB} -35 75 0 0 0.15 0.15 {}
L 7 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=VSS dir=inout}
T {VSS} -35 95 0 0 0.15 0.15 {}
T {@symname} -35 132 0 0 0.2 0.2 {}
T {@name} 65 -10 0 0 0.2 0.2 {}
