* two stacked fingers with parasitics = "rc", in the form signoff extract writes
.global sub!
.subckt pieces D G1 G2 S B
X0 D__label4xt1 G2__label3xt0 MID B sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u
+ w=4u l=0.13u pre_layout=0
X1 MID G1__label2xt0 S__label0xt2 B sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
Rw0 D D__label4xt1 2.48363
Rw1 D D__label4xn2 30.2234
Rw2 G1 G1__label2xt0 12.5
Rw3 S S__label0xt2 1.2
Cw0 D__label4xt1 G1 2.5e-16
Cw1 D__label4xn2 G1__label2xt0 1.25e-16
Cw2 G1__label2xt0 D 0.0625f
Cw3 B D 1.7e-15
Cw4 D__label4xt1 S__label0xt2 4e-16
Cw5 B G2__label3xt0 5e-15
Cw6 G1__label2xt0 MID 6.9e-15
.ends pieces
