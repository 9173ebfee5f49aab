* two fingers of an nmos, in the form signoff extract writes
.subckt fingers D G S B
X0 D G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.76p ps=4.76u w=2u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u
+ w=2e-6 l=0.13u pre_layout=0
Cw0 B D 4.077e-16
Cw1 D G 2.0131e-16
Rfloat0 net_0_0 0 1e15
.ends fingers
