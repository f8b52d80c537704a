.subckt core vdda vssa ring5
Cw1 ring5 vssa 1.5q
.ends core
