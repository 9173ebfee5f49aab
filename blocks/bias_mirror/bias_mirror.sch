v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {VSS only ties the guard ring} 30 120 0 0 0.25 0.25 {}
T {The unit and ratio come from the mirror section of blocks/driver/sizing.json at netlist time.
To open this schematic with them loaded, run from the top of the repository:
PYTHONPATH=. python3 blocks/driver/netlist.py --gui blocks/bias_mirror/bias_mirror.sch} 0 170 0 0 0.25 0.25 {}
N 0 -80 70 -80 {lab=VDD}
N 70 -80 80 -80 {lab=VDD}
N 80 -80 260 -80 {lab=VDD}
N 260 -80 270 -80 {lab=VDD}
N 80 -80 80 -30 {lab=VDD}
N 260 -80 260 -30 {lab=VDD}
N 70 -80 70 0 {lab=VDD}
N 70 0 80 0 {lab=VDD}
N 270 -80 270 0 {lab=VDD}
N 260 0 270 0 {lab=VDD}
N 120 0 170 0 {lab=IN}
N 170 0 220 0 {lab=IN}
N 170 0 170 60 {lab=IN}
N 80 30 80 60 {lab=IN}
N 80 60 170 60 {lab=IN}
N 0 60 80 60 {lab=IN}
N 260 30 260 60 {lab=OUT}
N 260 60 340 60 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 1 {name=M1
l="tcleval($sizing(mirror.l)e-6)"
w="tcleval([expr $sizing(mirror.wf)*$sizing(mirror.nf)]e-6)"
ng="tcleval($sizing(mirror.nf))"
m="tcleval($sizing(mirror.m))"
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=M2
l="tcleval($sizing(mirror.l)e-6)"
w="tcleval([expr $sizing(mirror.wf)*$sizing(mirror.nf)]e-6)"
ng="tcleval($sizing(mirror.nf))"
m="tcleval($sizing(mirror.k))"
model=sg13_lv_pmos
spiceprefix=X
}
C {iopin.sym} 0 -80 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 60 0 1 {name=p2 lab=IN}
C {iopin.sym} 340 60 0 0 {name=p3 lab=OUT}
C {iopin.sym} 0 130 0 1 {name=p4 lab=VSS}
