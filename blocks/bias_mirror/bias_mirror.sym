v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XMIR"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VDD} 5 -37.5 0 0 0.15 0.15 {}
T {IN} -55 -7.5 0 0 0.15 0.15 {}
T {OUT} 55 -7.5 0 1 0.15 0.15 {}
T {VSS} 5 27.5 0 0 0.15 0.15 {}
T {@symname} -32.5 -20 0 0 0.2 0.2 {}
T {@name} 65 -30 0 0 0.2 0.2 {}
