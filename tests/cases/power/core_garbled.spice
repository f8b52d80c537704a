* a core with a garbled line (X4, a parameter among its nodes)
.subckt bias vdda vssa ibias en nbias pbias
XM5 pbias pbias vdda vdda sg13_lv_pmos w=4u l=2u
.ends bias
.subckt core vdda vssa vctrl sum ibias en
+ ph0 ph7
X0 vbn vctrl vdda vdda sg13_lv_pmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=0.13u
X1 vdda xvi_pf xvi_pf vdda sg13_lv_pmos w=1u l=1u
X2 xstage3_vp vbp vdda vdda sg13_lv_pmos w=2u l=0.26u
X3 vdda ring2 ring3 vdda sg13_lv_pmos w=1u l=0.13u
X4 vdda xbuffer7_mid2 w=1.2u ph7 vdda sg13_lv_pmos l=0.13u
X5 xbuffer0_mid1 ring0 vdda vdda sg13_lv_pmos w=0.6u
+ l=0.13u
X6 xclock_buffer1_mid1 ring7 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
X7 vdda xclock_buffer0_mid2 fb_clk0 vdda sg13_lv_pmos w=1.2u l=0.13u
X8 xnopg0_y1 en vdda vdda sg13_lv_pmos w=1u l=0.13u
X9 vdda xnopg2_y2 phi1b_2 vdda sg13_lv_pmos w=1u l=0.13u
X10 phi1_0 xnopg0_q1 vdda vdda sg13_lv_pmos w=1u l=0.13u
X11 xswitch0_topa phi1b_0 vdda vdda sg13_lv_pmos w=1u l=0.13u
X12 vdda phi2b_1 topb_1 vdda sg13_lv_pmos w=1u l=0.13u
X13 ring13 vdda xstage13_vp vdda sg13_lv_pmos w=1u l=0.13u
X14 ring4 ring3 xstage4_x vssa sg13_lv_nmos w=0.6u l=0.13u
X15 vdda vdda vdda vdda sg13_lv_pmos w=1u l=0.13u
X16 topa_0 vssa cap_cmim l=7.25u w=7.25u
X17 vdda vssa cap_cmim l=7.25u w=7.25u
Cw0 vdda ring3 1.2e-15
Cw1 en fb_clk0 4.7e-17
.ends core
