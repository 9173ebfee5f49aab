v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Every size comes from blocks/driver/sizing.json at netlist time.
To open this schematic with the sizes loaded, run from the top of the repository:
PYTHONPATH=. python3 blocks/driver/netlist.py --gui} -200 220 0 0 0.25 0.25 {}
T {input and gate network} -80 -180 0 0 0.3 0.3 {}
T {cascode stack} 160 -180 0 0 0.3 0.3 {}
T {cascode gate feed} 320 -180 0 0 0.3 0.3 {}
T {replica bias} 600 -280 0 0 0.3 0.3 {}
N 0 -120 0 -90 {lab=IN}
N 0 -30 0 0 {lab=gin}
N -40 0 0 0 {lab=gin}
N 0 0 40 0 {lab=gin}
N -40 60 0 60 {lab=g1}
N 0 60 40 60 {lab=g1}
N 0 60 0 100 {lab=g1}
N 0 100 100 100 {lab=g1}
N 100 100 180 100 {lab=g1}
N 220 30 220 50 {lab=mid}
N 220 50 220 70 {lab=mid}
N 220 130 220 160 {lab=VSS}
N 220 100 260 100 {lab=VSS}
N 220 0 260 0 {lab=VSS}
N 220 -30 220 -60 {lab=OUT}
N 180 0 140 0 {lab=g2}
N 360 -60 360 -80 {lab=VDD}
N 360 0 360 30 {lab=g2}
N 360 0 440 0 {lab=g2}
N 440 -60 440 -80 {lab=OUT}
N 360 90 360 110 {lab=VSS}
N 700 -220 700 -240 {lab=VDD}
N 620 -160 580 -160 {lab=IREF}
N 700 -100 700 -80 {lab=VSS}
N 780 -160 780 -120 {lab=gr}
N 780 -120 780 -50 {lab=gr}
N 780 -120 830 -120 {lab=gr}
N 830 -120 880 -120 {lab=gr}
N 880 -120 960 -120 {lab=gr}
N 880 -60 880 -40 {lab=g1}
N 960 -60 960 -40 {lab=VSS}
N 740 80 700 80 {lab=gr}
N 780 10 780 30 {lab=midr}
N 780 30 780 50 {lab=midr}
N 780 -20 820 -20 {lab=VSS}
N 780 80 820 80 {lab=VSS}
N 780 110 780 140 {lab=VSS}
N 740 -20 700 -20 {lab=g2}
N 1060 -120 1060 -140 {lab=VDD}
N 1060 -60 1060 -40 {lab=VSS}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=IN}
C {iopin.sym} -200 -260 0 1 {name=p2 lab=OUT}
C {iopin.sym} -200 -220 0 1 {name=p3 lab=VDD}
C {iopin.sym} -200 -180 0 1 {name=p4 lab=IREF}
C {iopin.sym} -200 -140 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=CIN
model=cap_cmim
w="tcleval($sizing(capacitors.CIN.w)e-6)"
l="tcleval($sizing(capacitors.CIN.l)e-6)"
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -40 30 0 0 {name=RSTAB
w="tcleval($sizing(resistors.RSTAB.w)e-6)"
l="tcleval($sizing(resistors.RSTAB.l)e-6)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 40 30 0 0 {name=CSTAB
model=cap_cmim
w="tcleval($sizing(capacitors.CSTAB.w)e-6)"
l="tcleval($sizing(capacitors.CSTAB.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -120 0 0 {name=p6 lab=IN}
C {lab_pin.sym} 0 0 0 0 {name=p7 lab=gin}
C {lab_pin.sym} 100 100 0 1 {name=p8 lab=g1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1
l="tcleval($sizing(stack.l1)e-6)"
w="tcleval([expr $sizing(stack.wf)*$sizing(stack.nf)]e-6)"
ng="tcleval($sizing(stack.nf))"
m="tcleval($sizing(stack.n))"
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2
l="tcleval($sizing(stack.l2)e-6)"
w="tcleval([expr $sizing(stack.wf)*$sizing(stack.nf)]e-6)"
ng="tcleval($sizing(stack.nf))"
m="tcleval($sizing(stack.n))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 50 0 1 {name=p9 lab=mid}
C {lab_pin.sym} 220 160 0 0 {name=p10 lab=VSS}
C {lab_pin.sym} 260 100 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 220 -60 0 0 {name=p13 lab=OUT}
C {lab_pin.sym} 140 0 0 0 {name=p14 lab=g2}
C {sg13g2_pr/rppd.sym} 360 -30 0 0 {name=RG
w="tcleval($sizing(resistors.RG.w)e-6)"
l="tcleval($sizing(resistors.RG.l)e-6)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 360 60 0 0 {name=CG
model=cap_cmim
w="tcleval($sizing(capacitors.CG.w)e-6)"
l="tcleval($sizing(capacitors.CG.l)e-6)"
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 440 -30 0 0 {name=ROUT
w="tcleval($sizing(resistors.ROUT.w)e-6)"
l="tcleval($sizing(resistors.ROUT.l)e-6)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 -80 0 0 {name=p15 lab=VDD}
C {lab_pin.sym} 440 -80 0 1 {name=p16 lab=OUT}
C {lab_pin.sym} 440 0 0 1 {name=p32 lab=g2}
C {lab_pin.sym} 360 110 0 0 {name=p17 lab=VSS}
C {bias_mirror/bias_mirror.sym} 700 -160 0 0 {name=XMIR}
C {lab_pin.sym} 700 -240 0 0 {name=p18 lab=VDD}
C {lab_pin.sym} 580 -160 0 0 {name=p19 lab=IREF}
C {lab_pin.sym} 700 -80 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -20 0 0 {name=M2R
l="tcleval($sizing(replica.l2)e-6)"
w="tcleval([expr $sizing(replica.wf)*$sizing(replica.nf)]e-6)"
ng="tcleval($sizing(replica.nf))"
m="tcleval($sizing(replica.n))"
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 80 0 0 {name=M1R
l="tcleval($sizing(replica.l1)e-6)"
w="tcleval([expr $sizing(replica.wf)*$sizing(replica.nf)]e-6)"
ng="tcleval($sizing(replica.nf))"
m="tcleval($sizing(replica.n))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 -120 0 1 {name=p21 lab=gr}
C {lab_pin.sym} 700 80 0 0 {name=p22 lab=gr}
C {lab_pin.sym} 780 30 0 1 {name=p23 lab=midr}
C {lab_pin.sym} 820 -20 0 1 {name=p24 lab=VSS}
C {lab_pin.sym} 820 80 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 780 140 0 0 {name=p26 lab=VSS}
C {lab_pin.sym} 700 -20 0 0 {name=p27 lab=g2}
C {sg13g2_pr/rppd.sym} 880 -90 0 0 {name=RB
w="tcleval($sizing(resistors.RB.w)e-6)"
l="tcleval($sizing(resistors.RB.l)e-6)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 960 -90 0 0 {name=CGR
model=cap_cmim
w="tcleval($sizing(capacitors.CGR.w)e-6)"
l="tcleval($sizing(capacitors.CGR.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 880 -40 0 0 {name=p28 lab=g1}
C {lab_pin.sym} 960 -40 0 1 {name=p29 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1060 -90 0 0 {name=CVDD
model=cap_cmim
w="tcleval($sizing(capacitors.CVDD.w)e-6)"
l="tcleval($sizing(capacitors.CVDD.l)e-6)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1060 -140 0 0 {name=p30 lab=VDD}
C {lab_pin.sym} 1060 -40 0 1 {name=p31 lab=VSS}
