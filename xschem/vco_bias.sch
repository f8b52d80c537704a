v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring V-to-I, floor and disable} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -360 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -360 -180 0 0 {name=p2 lab=vssa}
C {ipin.sym} -360 -160 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -360 -140 0 0 {name=p4 lab=ibias}
C {ipin.sym} -360 -120 0 0 {name=p5 lab=en}
C {opin.sym} -360 -100 0 0 {name=p6 lab=vbp}
C {opin.sym} -360 -80 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l_M1_s lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l_M1_d lab=vbn}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=vdda}
T {V-to-I, weak inversion up to 100 MHz, min L for the highest threshold} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 -30 0 0 {name=l_M2_d lab=vbn}
C {lab_pin.sym} 400 0 0 0 {name=l_M2_g lab=vbn}
C {lab_pin.sym} 440 30 0 0 {name=l_M2_s lab=sn1}
C {lab_pin.sym} 440 0 0 1 {name=l_M2_b lab=vssa}
T {vbn diode, unit of the cell source} 500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 -30 0 0 {name=l_M3_d lab=sn1}
C {lab_pin.sym} 820 0 0 0 {name=l_M3_g lab=en}
C {lab_pin.sym} 860 30 0 0 {name=l_M3_s lab=vssa}
C {lab_pin.sym} 860 0 0 1 {name=l_M3_b lab=vssa}
T {enable switch, wide for a few mV} 920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 -30 0 0 {name=l_M4_d lab=vbp}
C {lab_pin.sym} 1240 0 0 0 {name=l_M4_g lab=vbn}
C {lab_pin.sym} 1280 30 0 0 {name=l_M4_s lab=sn2}
C {lab_pin.sym} 1280 0 0 1 {name=l_M4_b lab=vssa}
T {copies the vbn current to vbp} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 170 0 0 {name=l_M5_d lab=sn2}
C {lab_pin.sym} -20 200 0 0 {name=l_M5_g lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l_M5_s lab=vssa}
C {lab_pin.sym} 20 200 0 1 {name=l_M5_b lab=vssa}
T {matches M3} 80 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=M6 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 170 0 0 {name=l_M6_s lab=sp}
C {lab_pin.sym} 400 200 0 0 {name=l_M6_g lab=vbp}
C {lab_pin.sym} 440 230 0 0 {name=l_M6_d lab=vbp}
C {lab_pin.sym} 440 200 0 1 {name=l_M6_b lab=vdda}
T {vbp diode, unit of the cell source} 500 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 860 170 0 0 {name=l_M7_s lab=vdda}
C {lab_pin.sym} 820 200 0 0 {name=l_M7_g lab=enb}
C {lab_pin.sym} 860 230 0 0 {name=l_M7_d lab=sp}
C {lab_pin.sym} 860 200 0 1 {name=l_M7_b lab=vdda}
T {enable switch, wide for a few mV} 920 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 170 0 0 {name=l_M8_s lab=vdda}
C {lab_pin.sym} 1240 200 0 0 {name=l_M8_g lab=en}
C {lab_pin.sym} 1280 230 0 0 {name=l_M8_d lab=vbn}
C {lab_pin.sym} 1280 200 0 1 {name=l_M8_b lab=vdda}
T {holds vbn at vdda while disabled} 1340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 370 0 0 {name=l_M9_d lab=vbp}
C {lab_pin.sym} -20 400 0 0 {name=l_M9_g lab=enb}
C {lab_pin.sym} 20 430 0 0 {name=l_M9_s lab=vssa}
C {lab_pin.sym} 20 400 0 1 {name=l_M9_b lab=vssa}
T {holds vbp at vssa while disabled} 80 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 440 370 0 0 {name=l_M10_d lab=enb}
C {lab_pin.sym} 400 400 0 0 {name=l_M10_g lab=en}
C {lab_pin.sym} 440 430 0 0 {name=l_M10_s lab=vssa}
C {lab_pin.sym} 440 400 0 1 {name=l_M10_b lab=vssa}
T {enable inverter} 500 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 860 370 0 0 {name=l_M11_s lab=vdda}
C {lab_pin.sym} 820 400 0 0 {name=l_M11_g lab=en}
C {lab_pin.sym} 860 430 0 0 {name=l_M11_d lab=enb}
C {lab_pin.sym} 860 400 0 1 {name=l_M11_b lab=vdda}
T {enable inverter} 920 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=M12 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1280 370 0 0 {name=l_M12_d lab=pf}
C {lab_pin.sym} 1240 400 0 0 {name=l_M12_g lab=ibias}
C {lab_pin.sym} 1280 430 0 0 {name=l_M12_s lab=sf}
C {lab_pin.sym} 1280 400 0 1 {name=l_M12_b lab=vssa}
T {floor, about 1/130 of the 10 uA unit} 1340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 570 0 0 {name=l_M13_d lab=sf}
C {lab_pin.sym} -20 600 0 0 {name=l_M13_g lab=en}
C {lab_pin.sym} 20 630 0 0 {name=l_M13_s lab=vssa}
C {lab_pin.sym} 20 600 0 1 {name=l_M13_b lab=vssa}
T {floor off while disabled} 80 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 570 0 0 {name=l_M14_s lab=vdda}
C {lab_pin.sym} 400 600 0 0 {name=l_M14_g lab=pf}
C {lab_pin.sym} 440 630 0 0 {name=l_M14_d lab=pf}
C {lab_pin.sym} 440 600 0 1 {name=l_M14_b lab=vdda}
T {floor diode} 500 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=M15 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 860 570 0 0 {name=l_M15_s lab=vdda}
C {lab_pin.sym} 820 600 0 0 {name=l_M15_g lab=pf}
C {lab_pin.sym} 860 630 0 0 {name=l_M15_d lab=vbn}
C {lab_pin.sym} 860 600 0 1 {name=l_M15_b lab=vdda}
T {floor copy into vbn, 1/27 of M14} 920 580 0 0 0.2 0.2 {}
