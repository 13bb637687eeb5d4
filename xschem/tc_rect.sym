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
L 7 -60 -20 -40 -20 {}
L 7 -60 20 -40 20 {}
L 7 40 -20 60 -20 {}
L 7 40 20 60 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=RIN dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=ACM dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=VDC dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=VSS dir=inout}
T {RIN} -35 -27 0 0 0.2 0.2 {}
T {ACM} -35 13 0 0 0.2 0.2 {}
T {VDC} 35 -27 0 1 0.2 0.2 {}
T {VSS} 35 13 0 1 0.2 0.2 {}
T {@symname} -25 -5 0 0 0.2 0.2 {}
T {@name} 45 -60 0 0 0.2 0.2 {}
