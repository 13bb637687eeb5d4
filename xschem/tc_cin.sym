v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=ACP dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=RIN dir=inout}
T {ACP} 5 -38 0 0 0.2 0.2 {}
T {RIN} 5 25 0 0 0.2 0.2 {}
T {@symname} -35 -10 0 0 0.25 0.25 {}
T {@name} 45 -60 0 0 0.2 0.2 {}
