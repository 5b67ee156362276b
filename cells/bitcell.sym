v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=BL dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=BLB dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=RBL dir=inout}
B 5 57.5 -42.5 62.5 -37.5 {name=WL dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=RWL dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -30 -50 0 0 0.2 0.2 {}
T {@name} -30 40 0 0 0.2 0.2 {}
