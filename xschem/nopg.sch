v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=en}
C {opin.sym} -400 -320 0 0 {name=p5 lab=phi1}
C {opin.sym} -400 -300 0 0 {name=p6 lab=phi1b}
C {opin.sym} -400 -280 0 0 {name=p7 lab=phi2}
C {opin.sym} -400 -260 0 0 {name=p8 lab=phi2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPck0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {minimum size, light load on the
phase buffer} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNck0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vssa}
T {minimum size, light load on the
phase buffer} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPck1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdda}
T {minimum size, light load on the
phase buffer} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNck1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vssa}
T {minimum size, light load on the
phase buffer} 1200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MPG1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=y1}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdda}
T {1u stack, drives only the 6u
driver gate} 1620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPG1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=y1}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdda}
T {1u stack, drives only the 6u
driver gate} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPG1c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=q2}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=y1}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=vdda}
T {1u stack, drives only the 6u
driver gate} -60 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=MNG1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 290 0 1 {name=l29 lab=y1}
C {lab_pin.sym} 400 320 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 440 350 0 1 {name=l31 lab=g1_x1}
C {lab_pin.sym} 440 320 0 1 {name=l32 lab=vssa}
T {1u stack, drives only the 6u
driver gate} 360 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=MNG1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 290 0 1 {name=l33 lab=g1_x1}
C {lab_pin.sym} 820 320 0 0 {name=l34 lab=en}
C {lab_pin.sym} 860 350 0 1 {name=l35 lab=g1_x2}
C {lab_pin.sym} 860 320 0 1 {name=l36 lab=vssa}
T {1u stack, drives only the 6u
driver gate} 780 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MNG1c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 290 0 1 {name=l37 lab=g1_x2}
C {lab_pin.sym} 1240 320 0 0 {name=l38 lab=q2}
C {lab_pin.sym} 1280 350 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 1280 320 0 1 {name=l40 lab=vssa}
T {1u stack, drives only the 6u
driver gate} 1200 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 320 0 0 {name=MPdr1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1700 290 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1660 320 0 0 {name=l42 lab=y1}
C {lab_pin.sym} 1700 350 0 1 {name=l43 lab=phi1}
C {lab_pin.sym} 1700 320 0 1 {name=l44 lab=vdda}
T {ng=2, drives 10u of switch gate,
inverter and wire} 1620 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MNdr1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 2120 290 0 1 {name=l45 lab=phi1}
C {lab_pin.sym} 2080 320 0 0 {name=l46 lab=y1}
C {lab_pin.sym} 2120 350 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 2120 320 0 1 {name=l48 lab=vssa}
T {ng=2, drives 10u of switch gate,
inverter and wire} 2040 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPcb1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 610 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=phi1}
C {lab_pin.sym} 20 670 0 1 {name=l51 lab=phi1b}
C {lab_pin.sym} 20 640 0 1 {name=l52 lab=vdda}
T {drives the 4u dummies and the
delay line} -60 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MNcb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 610 0 1 {name=l53 lab=phi1b}
C {lab_pin.sym} 400 640 0 0 {name=l54 lab=phi1}
C {lab_pin.sym} 440 670 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 440 640 0 1 {name=l56 lab=vssa}
T {drives the 4u dummies and the
delay line} 360 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=MPdl1_1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 610 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 820 640 0 0 {name=l58 lab=phi1b}
C {lab_pin.sym} 860 670 0 1 {name=l59 lab=d1_1}
C {lab_pin.sym} 860 640 0 1 {name=l60 lab=vdda}
T {L=0.2u sets the non-overlap, 0.5 ns
at tt on the drawn core; the next
packet leaves T/6 less this after a dump} 780 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 640 0 0 {name=MNdl1_1 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 610 0 1 {name=l61 lab=d1_1}
C {lab_pin.sym} 1240 640 0 0 {name=l62 lab=phi1b}
C {lab_pin.sym} 1280 670 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 1280 640 0 1 {name=l64 lab=vssa}
T {L=0.2u sets the non-overlap, 0.5 ns
at tt on the drawn core; the next
packet leaves T/6 less this after a dump} 1200 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 640 0 0 {name=MPdl1_2 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 610 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 1660 640 0 0 {name=l66 lab=d1_1}
C {lab_pin.sym} 1700 670 0 1 {name=l67 lab=q1}
C {lab_pin.sym} 1700 640 0 1 {name=l68 lab=vdda}
T {L=0.2u sets the non-overlap, 0.5 ns
at tt on the drawn core; the next
packet leaves T/6 less this after a dump} 1620 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MNdl1_2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 610 0 1 {name=l69 lab=q1}
C {lab_pin.sym} 2080 640 0 0 {name=l70 lab=d1_1}
C {lab_pin.sym} 2120 670 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 2120 640 0 1 {name=l72 lab=vssa}
T {L=0.2u sets the non-overlap, 0.5 ns
at tt on the drawn core; the next
packet leaves T/6 less this after a dump} 2040 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPG2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} -20 960 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 20 990 0 1 {name=l75 lab=y2}
C {lab_pin.sym} 20 960 0 1 {name=l76 lab=vdda}
T {1u stack, drives only the 6u
driver gate} -60 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 960 0 0 {name=MPG2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 930 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 400 960 0 0 {name=l78 lab=en}
C {lab_pin.sym} 440 990 0 1 {name=l79 lab=y2}
C {lab_pin.sym} 440 960 0 1 {name=l80 lab=vdda}
T {1u stack, drives only the 6u
driver gate} 360 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 960 0 0 {name=MPG2c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 930 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 820 960 0 0 {name=l82 lab=q1}
C {lab_pin.sym} 860 990 0 1 {name=l83 lab=y2}
C {lab_pin.sym} 860 960 0 1 {name=l84 lab=vdda}
T {1u stack, drives only the 6u
driver gate} 780 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 960 0 0 {name=MNG2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 930 0 1 {name=l85 lab=y2}
C {lab_pin.sym} 1240 960 0 0 {name=l86 lab=ckb}
C {lab_pin.sym} 1280 990 0 1 {name=l87 lab=g2_x1}
C {lab_pin.sym} 1280 960 0 1 {name=l88 lab=vssa}
T {1u stack, drives only the 6u
driver gate} 1200 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 960 0 0 {name=MNG2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 930 0 1 {name=l89 lab=g2_x1}
C {lab_pin.sym} 1660 960 0 0 {name=l90 lab=en}
C {lab_pin.sym} 1700 990 0 1 {name=l91 lab=g2_x2}
C {lab_pin.sym} 1700 960 0 1 {name=l92 lab=vssa}
T {1u stack, drives only the 6u
driver gate} 1620 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MNG2c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 930 0 1 {name=l93 lab=g2_x2}
C {lab_pin.sym} 2080 960 0 0 {name=l94 lab=q1}
C {lab_pin.sym} 2120 990 0 1 {name=l95 lab=vssa}
C {lab_pin.sym} 2120 960 0 1 {name=l96 lab=vssa}
T {1u stack, drives only the 6u
driver gate} 2040 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MPdr2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 1250 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} -20 1280 0 0 {name=l98 lab=y2}
C {lab_pin.sym} 20 1310 0 1 {name=l99 lab=phi2}
C {lab_pin.sym} 20 1280 0 1 {name=l100 lab=vdda}
T {ng=2, drives 10u of switch gate,
inverter and wire} -60 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1280 0 0 {name=MNdr2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 440 1250 0 1 {name=l101 lab=phi2}
C {lab_pin.sym} 400 1280 0 0 {name=l102 lab=y2}
C {lab_pin.sym} 440 1310 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 440 1280 0 1 {name=l104 lab=vssa}
T {ng=2, drives 10u of switch gate,
inverter and wire} 360 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1280 0 0 {name=MPcb2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 1250 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} 820 1280 0 0 {name=l106 lab=phi2}
C {lab_pin.sym} 860 1310 0 1 {name=l107 lab=phi2b}
C {lab_pin.sym} 860 1280 0 1 {name=l108 lab=vdda}
T {drives the 4u dummies and the
delay line} 780 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1280 0 0 {name=MNcb2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 1250 0 1 {name=l109 lab=phi2b}
C {lab_pin.sym} 1240 1280 0 0 {name=l110 lab=phi2}
C {lab_pin.sym} 1280 1310 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 1280 1280 0 1 {name=l112 lab=vssa}
T {drives the 4u dummies and the
delay line} 1200 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1280 0 0 {name=MPdl2_1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 1250 0 1 {name=l113 lab=vdda}
C {lab_pin.sym} 1660 1280 0 0 {name=l114 lab=phi2b}
C {lab_pin.sym} 1700 1310 0 1 {name=l115 lab=d2_1}
C {lab_pin.sym} 1700 1280 0 1 {name=l116 lab=vdda}
T {L=0.2u sets the non-overlap, 0.5 ns
at tt on the drawn core; the next
packet leaves T/6 less this after a dump} 1620 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1280 0 0 {name=MNdl2_1 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 1250 0 1 {name=l117 lab=d2_1}
C {lab_pin.sym} 2080 1280 0 0 {name=l118 lab=phi2b}
C {lab_pin.sym} 2120 1310 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 2120 1280 0 1 {name=l120 lab=vssa}
T {L=0.2u sets the non-overlap, 0.5 ns
at tt on the drawn core; the next
packet leaves T/6 less this after a dump} 2040 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPdl2_2 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1570 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=d2_1}
C {lab_pin.sym} 20 1630 0 1 {name=l123 lab=q2}
C {lab_pin.sym} 20 1600 0 1 {name=l124 lab=vdda}
T {L=0.2u sets the non-overlap, 0.5 ns
at tt on the drawn core; the next
packet leaves T/6 less this after a dump} -60 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1600 0 0 {name=MNdl2_2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 1570 0 1 {name=l125 lab=q2}
C {lab_pin.sym} 400 1600 0 0 {name=l126 lab=d2_1}
C {lab_pin.sym} 440 1630 0 1 {name=l127 lab=vssa}
C {lab_pin.sym} 440 1600 0 1 {name=l128 lab=vssa}
T {L=0.2u sets the non-overlap, 0.5 ns
at tt on the drawn core; the next
packet leaves T/6 less this after a dump} 360 1645 0 0 0.2 0.2 {}
