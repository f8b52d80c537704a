v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring phase buffer} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -360 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -360 -180 0 0 {name=p2 lab=vssa}
C {ipin.sym} -360 -160 0 0 {name=p3 lab=in}
C {opin.sym} -360 -140 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -30 0 0 {name=l_M1_d lab=mid1}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l_M1_s lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=vssa}
T {small input, same load on every node} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 440 -30 0 0 {name=l_M2_s lab=vdda}
C {lab_pin.sym} 400 0 0 0 {name=l_M2_g lab=in}
C {lab_pin.sym} 440 30 0 0 {name=l_M2_d lab=mid1}
C {lab_pin.sym} 440 0 0 1 {name=l_M2_b lab=vdda}
T {twice M1 for a mid-rail trip point} 500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 -30 0 0 {name=l_M3_d lab=mid2}
C {lab_pin.sym} 820 0 0 0 {name=l_M3_g lab=mid1}
C {lab_pin.sym} 860 30 0 0 {name=l_M3_s lab=vssa}
C {lab_pin.sym} 860 0 0 1 {name=l_M3_b lab=vssa}
T {second gain stage, sharpens the slow ring edge} 920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1280 -30 0 0 {name=l_M4_s lab=vdda}
C {lab_pin.sym} 1240 0 0 0 {name=l_M4_g lab=mid1}
C {lab_pin.sym} 1280 30 0 0 {name=l_M4_d lab=mid2}
C {lab_pin.sym} 1280 0 0 1 {name=l_M4_b lab=vdda}
T {twice M3} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 170 0 0 {name=l_M5_d lab=out}
C {lab_pin.sym} -20 200 0 0 {name=l_M5_g lab=mid2}
C {lab_pin.sym} 20 230 0 0 {name=l_M5_s lab=vssa}
C {lab_pin.sym} 20 200 0 1 {name=l_M5_b lab=vssa}
T {drives 28 fF and its wire in 0.28 ns at tt} 80 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 440 170 0 0 {name=l_M6_s lab=vdda}
C {lab_pin.sym} 400 200 0 0 {name=l_M6_g lab=mid2}
C {lab_pin.sym} 440 230 0 0 {name=l_M6_d lab=out}
C {lab_pin.sym} 440 200 0 1 {name=l_M6_b lab=vdda}
T {twice M5 for equal edges} 500 180 0 0 0.2 0.2 {}
