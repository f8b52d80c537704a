v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-starved NAND ring stage} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -360 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -360 -180 0 0 {name=p2 lab=vssa}
C {ipin.sym} -360 -160 0 0 {name=p3 lab=in}
C {ipin.sym} -360 -140 0 0 {name=p4 lab=en}
C {opin.sym} -360 -120 0 0 {name=p5 lab=out}
C {ipin.sym} -360 -100 0 0 {name=p6 lab=vbp}
C {ipin.sym} -360 -80 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l_M1_s lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l_M1_d lab=vp}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=vdda}
T {starving source, 4x the vbp diode} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 -30 0 0 {name=l_M2_s lab=vp}
C {lab_pin.sym} 400 0 0 0 {name=l_M2_g lab=in}
C {lab_pin.sym} 440 30 0 0 {name=l_M2_d lab=out}
C {lab_pin.sym} 440 0 0 1 {name=l_M2_b lab=vdda}
T {wide switch so the source sets the edge} 500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 -30 0 0 {name=l_M3_s lab=vp}
C {lab_pin.sym} 820 0 0 0 {name=l_M3_g lab=en}
C {lab_pin.sym} 860 30 0 0 {name=l_M3_d lab=out}
C {lab_pin.sym} 860 0 0 1 {name=l_M3_b lab=vdda}
T {enable pull-up, same as M2} 920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1280 -30 0 0 {name=l_M4_d lab=out}
C {lab_pin.sym} 1240 0 0 0 {name=l_M4_g lab=in}
C {lab_pin.sym} 1280 30 0 0 {name=l_M4_s lab=x}
C {lab_pin.sym} 1280 0 0 1 {name=l_M4_b lab=vssa}
T {series pair, W for strength over M6} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 170 0 0 {name=l_M5_d lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l_M5_g lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l_M5_s lab=nb}
C {lab_pin.sym} 20 200 0 1 {name=l_M5_b lab=vssa}
T {enable, same as M4} 80 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=M6 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 440 170 0 0 {name=l_M6_d lab=nb}
C {lab_pin.sym} 400 200 0 0 {name=l_M6_g lab=vbn}
C {lab_pin.sym} 440 230 0 0 {name=l_M6_s lab=vssa}
C {lab_pin.sym} 440 200 0 1 {name=l_M6_b lab=vssa}
T {starving source, 4x the vbn diode} 500 180 0 0 0.2 0.2 {}
