v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vssa}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=sum}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=phi1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=phi1b}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=phi2}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=phi2b}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=topa}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=topb}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1a model=cap_cmim w=7.25u l=7.25u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=topa}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vssa}
T {7.25u square, 80 fF, with about 5.3 fF of
drawn top-plate wiring one sixth of C1 (0.516 pF
at tt on the extraction),
bottom plate on vssa keeps its
parasitic off the switched node} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MSa l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 440 -30 0 1 {name=l3 lab=sum}
C {lab_pin.sym} 400 0 0 0 {name=l4 lab=phi2}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=topa}
C {lab_pin.sym} 440 0 0 1 {name=l6 lab=vssa}
T {3u, about 3k at ss_cold, settles the
86 fF unit in 0.3 ns; NMOS only, as
a PMOS is off at 0.45 V} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MEa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 -30 0 1 {name=l7 lab=topa}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=phi1}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=vssa}
C {lab_pin.sym} 860 0 0 1 {name=l10 lab=vssa}
T {1u empties the unit with full
vdda drive, small for less
charge injection} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MDa l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=sum}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=phi2b}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=sum}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=vssa}
T {half-size dummy on the complement
soaks up the sum side switch
charge at release} 1200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C1b model=cap_cmim w=7.25u l=7.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l15 lab=topb}
C {lab_pin.sym} 1680 30 0 1 {name=l16 lab=vssa}
T {7.25u square, 80 fF, with about 5.3 fF of
drawn top-plate wiring one sixth of C1 (0.516 pF
at tt on the extraction),
bottom plate on vssa keeps its
parasitic off the switched node} 1620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MSb l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 2120 -30 0 1 {name=l17 lab=sum}
C {lab_pin.sym} 2080 0 0 0 {name=l18 lab=phi1}
C {lab_pin.sym} 2120 30 0 1 {name=l19 lab=topb}
C {lab_pin.sym} 2120 0 0 1 {name=l20 lab=vssa}
T {3u, about 3k at ss_cold, settles the
86 fF unit in 0.3 ns; NMOS only, as
a PMOS is off at 0.45 V} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MEb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 290 0 1 {name=l21 lab=topb}
C {lab_pin.sym} -20 320 0 0 {name=l22 lab=phi2}
C {lab_pin.sym} 20 350 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 20 320 0 1 {name=l24 lab=vssa}
T {1u empties the unit with full
vdda drive, small for less
charge injection} -60 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=MDb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 440 290 0 1 {name=l25 lab=sum}
C {lab_pin.sym} 400 320 0 0 {name=l26 lab=phi1b}
C {lab_pin.sym} 440 350 0 1 {name=l27 lab=sum}
C {lab_pin.sym} 440 320 0 1 {name=l28 lab=vssa}
T {half-size dummy on the complement
soaks up the sum side switch
charge at release} 360 365 0 0 0.2 0.2 {}
