v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 60 -10 {}
L 4 60 -10 60 50 {}
L 4 60 50 -40 50 {}
L 4 -40 50 -40 -10 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VREG dir=inout}
T {VREG} -35 -5 0 0 0.15 0.15 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
T {VSS} -35 15 0 0 0.15 0.15 {}
T {@symname} -35 52 0 0 0.2 0.2 {}
T {@name} 65 -10 0 0 0.2 0.2 {}
