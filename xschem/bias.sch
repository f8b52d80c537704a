v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=en}
C {opin.sym} -400 -180 0 0 {name=p5 lab=nbias}
C {opin.sym} -400 -150 0 0 {name=p6 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l_M1_0 lab=nbias}
C {lab_pin.sym} -20 0 0 1 {name=l_M1_1 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l_M1_2 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l_M1_3 lab=vssa}
T {unit NMOS, nbias contract} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -30 0 0 {name=l_M2_0 lab=ibias}
C {lab_pin.sym} 280 0 0 1 {name=l_M2_1 lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l_M2_2 lab=nbias}
C {lab_pin.sym} 320 0 0 0 {name=l_M2_3 lab=vssa}
T {bench current in while enabled} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 -30 0 0 {name=l_M3_0 lab=nbias}
C {lab_pin.sym} 580 0 0 1 {name=l_M3_1 lab=enb}
C {lab_pin.sym} 620 30 0 0 {name=l_M3_2 lab=vssa}
C {lab_pin.sym} 620 0 0 0 {name=l_M3_3 lab=vssa}
T {nbias to vssa when off} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 -30 0 0 {name=l_M9_0 lab=ibias}
C {lab_pin.sym} 880 0 0 1 {name=l_M9_1 lab=enb}
C {lab_pin.sym} 920 30 0 0 {name=l_M9_2 lab=vssa}
C {lab_pin.sym} 920 0 0 0 {name=l_M9_3 lab=vssa}
T {bench current to vssa when off} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 -30 0 0 {name=l_M4_0 lab=pbias}
C {lab_pin.sym} 1180 0 0 1 {name=l_M4_1 lab=nbias}
C {lab_pin.sym} 1220 30 0 0 {name=l_M4_2 lab=vssa}
C {lab_pin.sym} 1220 0 0 0 {name=l_M4_3 lab=vssa}
T {copy of M1, 10 uA into M5} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1520 -30 0 0 {name=l_M5_0 lab=vdda}
C {lab_pin.sym} 1480 0 0 1 {name=l_M5_1 lab=pbias}
C {lab_pin.sym} 1520 30 0 0 {name=l_M5_2 lab=pbias}
C {lab_pin.sym} 1520 0 0 0 {name=l_M5_3 lab=vdda}
T {unit PMOS, pbias contract} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 220 0 0 {name=l_M6_0 lab=vdda}
C {lab_pin.sym} -20 250 0 1 {name=l_M6_1 lab=en}
C {lab_pin.sym} 20 280 0 0 {name=l_M6_2 lab=pbias}
C {lab_pin.sym} 20 250 0 0 {name=l_M6_3 lab=vdda}
T {pbias to vdda when off} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 220 0 0 {name=l_M7_0 lab=vdda}
C {lab_pin.sym} 280 250 0 1 {name=l_M7_1 lab=en}
C {lab_pin.sym} 320 280 0 0 {name=l_M7_2 lab=enb}
C {lab_pin.sym} 320 250 0 0 {name=l_M7_3 lab=vdda}
T {enable inverter} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 220 0 0 {name=l_M8_0 lab=enb}
C {lab_pin.sym} 580 250 0 1 {name=l_M8_1 lab=en}
C {lab_pin.sym} 620 280 0 0 {name=l_M8_2 lab=vssa}
C {lab_pin.sym} 620 250 0 0 {name=l_M8_3 lab=vssa}
T {enable inverter} 540 300 0 0 0.2 0.2 {}
