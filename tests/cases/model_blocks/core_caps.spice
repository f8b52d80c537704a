.subckt core vdda vssa ring4 ring5 ring6
X0 ring5 ring4 vssa vssa sg13_lv_nmos w=0.6u l=0.13u
Cw1 ring4 ring5 1.5e-15
Cw2 ring5 vssa 2f
Cw3 vdda ring5 0.0005p
Cw4 ring4 vssa 9e-15
Cw5 ring55 vssa 9e-15
.ends core
