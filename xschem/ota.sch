v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -180 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.9p ad=11.4p ps=75.16u pd=64.56u}
C {lab_pin.sym} 20 -30 0 0 {name=l_M1_0 lab=tail}
C {lab_pin.sym} -20 0 0 1 {name=l_M1_1 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l_M1_2 lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l_M1_3 lab=tail}
T {pair, 5u fingers for low Vsg at ss_cold, WL for offset} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.9p ad=11.4p ps=75.16u pd=64.56u}
C {lab_pin.sym} 320 -30 0 0 {name=l_M2_0 lab=tail}
C {lab_pin.sym} 280 0 0 1 {name=l_M2_1 lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l_M2_2 lab=nm}
C {lab_pin.sym} 320 0 0 0 {name=l_M2_3 lab=tail}
T {pair, matched to M1} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 -30 0 0 {name=l_M3_0 lab=nm}
C {lab_pin.sym} 580 0 0 1 {name=l_M3_1 lab=nm}
C {lab_pin.sym} 620 30 0 0 {name=l_M3_2 lab=vssa}
C {lab_pin.sym} 620 0 0 0 {name=l_M3_3 lab=vssa}
T {mirror, WL for offset} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 -30 0 0 {name=l_M4_0 lab=n1}
C {lab_pin.sym} 880 0 0 1 {name=l_M4_1 lab=nm}
C {lab_pin.sym} 920 30 0 0 {name=l_M4_2 lab=vssa}
C {lab_pin.sym} 920 0 0 0 {name=l_M4_3 lab=vssa}
T {mirror, matched to M3} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=1u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11p ad=9.5p ps=64.4u pd=53.8u}
C {lab_pin.sym} 1220 -30 0 0 {name=l_M5_0 lab=vdda}
C {lab_pin.sym} 1180 0 0 1 {name=l_M5_1 lab=pl}
C {lab_pin.sym} 1220 30 0 0 {name=l_M5_2 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l_M5_3 lab=vdda}
T {tail, weak inversion for headroom} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.3u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
C {lab_pin.sym} 1520 -30 0 0 {name=l_M6_0 lab=out}
C {lab_pin.sym} 1480 0 0 1 {name=l_M6_1 lab=n1}
C {lab_pin.sym} 1520 30 0 0 {name=l_M6_2 lab=vssa}
C {lab_pin.sym} 1520 0 0 0 {name=l_M6_3 lab=vssa}
T {second stage, gm for the output pole.
L = 0.3u keeps its gate capacitance
behind the nulling resistor small} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M7 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12p ad=12p ps=69u pd=69u}
C {lab_pin.sym} 20 220 0 0 {name=l_M7_0 lab=vdda}
C {lab_pin.sym} -20 250 0 1 {name=l_M7_1 lab=pl}
C {lab_pin.sym} 20 280 0 0 {name=l_M7_2 lab=out}
C {lab_pin.sym} 20 250 0 0 {name=l_M7_3 lab=vdda}
T {second stage load, 60u: 12 uA less than
75u for 62 degrees at ff_cold} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 220 0 0 {name=l_M9_0 lab=vdda}
C {lab_pin.sym} 280 250 0 1 {name=l_M9_1 lab=enb}
C {lab_pin.sym} 320 280 0 0 {name=l_M9_2 lab=nx}
C {lab_pin.sym} 320 250 0 0 {name=l_M9_3 lab=vdda}
T {bias switch, full Vsg at ss_cold} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M8 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 220 0 0 {name=l_M8_0 lab=nx}
C {lab_pin.sym} 580 250 0 1 {name=l_M8_1 lab=ibias}
C {lab_pin.sym} 620 280 0 0 {name=l_M8_2 lab=nx1}
C {lab_pin.sym} 620 250 0 0 {name=l_M8_3 lab=vdda}
T {unit PMOS, stacked with M21 for 5 uA} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=M21 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 220 0 0 {name=l_M21_0 lab=nx1}
C {lab_pin.sym} 880 250 0 1 {name=l_M21_1 lab=ibias}
C {lab_pin.sym} 920 280 0 0 {name=l_M21_2 lab=nl}
C {lab_pin.sym} 920 250 0 0 {name=l_M21_3 lab=vdda}
T {stack keeps the 1:2 ratio at high vdda} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 220 0 0 {name=l_M10_0 lab=nl1}
C {lab_pin.sym} 1180 250 0 1 {name=l_M10_1 lab=nl}
C {lab_pin.sym} 1220 280 0 0 {name=l_M10_2 lab=vssa}
C {lab_pin.sym} 1220 250 0 0 {name=l_M10_3 lab=vssa}
T {local bias diode, stacked with M22} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=M22 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 220 0 0 {name=l_M22_0 lab=nl}
C {lab_pin.sym} 1480 250 0 1 {name=l_M22_1 lab=nl}
C {lab_pin.sym} 1520 280 0 0 {name=l_M22_2 lab=nl1}
C {lab_pin.sym} 1520 250 0 0 {name=l_M22_3 lab=vssa}
T {local bias diode, top} 1440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 470 0 0 {name=l_M11_0 lab=pl1}
C {lab_pin.sym} -20 500 0 1 {name=l_M11_1 lab=nl}
C {lab_pin.sym} 20 530 0 0 {name=l_M11_2 lab=vssa}
C {lab_pin.sym} 20 500 0 0 {name=l_M11_3 lab=vssa}
T {5 uA into M12, stacked with M23} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 470 0 0 {name=l_M23_0 lab=pl}
C {lab_pin.sym} 280 500 0 1 {name=l_M23_1 lab=nl}
C {lab_pin.sym} 320 530 0 0 {name=l_M23_2 lab=pl1}
C {lab_pin.sym} 320 500 0 0 {name=l_M23_3 lab=vssa}
T {stack holds the copy at high vdda} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M12 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 620 470 0 0 {name=l_M12_0 lab=vdda}
C {lab_pin.sym} 580 500 0 1 {name=l_M12_1 lab=pl}
C {lab_pin.sym} 620 530 0 0 {name=l_M12_2 lab=pl}
C {lab_pin.sym} 620 500 0 0 {name=l_M12_3 lab=vdda}
T {low density diode, tail and load bias} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 470 0 0 {name=l_M13_0 lab=vdda}
C {lab_pin.sym} 880 500 0 1 {name=l_M13_1 lab=en}
C {lab_pin.sym} 920 530 0 0 {name=l_M13_2 lab=pl}
C {lab_pin.sym} 920 500 0 0 {name=l_M13_3 lab=vdda}
T {pl to vdda when off} 840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 470 0 0 {name=l_M14_0 lab=nl}
C {lab_pin.sym} 1180 500 0 1 {name=l_M14_1 lab=enb}
C {lab_pin.sym} 1220 530 0 0 {name=l_M14_2 lab=vssa}
C {lab_pin.sym} 1220 500 0 0 {name=l_M14_3 lab=vssa}
T {nl to vssa when off} 1140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 470 0 0 {name=l_M15_0 lab=n1}
C {lab_pin.sym} 1480 500 0 1 {name=l_M15_1 lab=enb}
C {lab_pin.sym} 1520 530 0 0 {name=l_M15_2 lab=vssa}
C {lab_pin.sym} 1520 500 0 0 {name=l_M15_3 lab=vssa}
T {M6 off when disabled} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 720 0 0 {name=l_M16_0 lab=vdda}
C {lab_pin.sym} -20 750 0 1 {name=l_M16_1 lab=en}
C {lab_pin.sym} 20 780 0 0 {name=l_M16_2 lab=enb}
C {lab_pin.sym} 20 750 0 0 {name=l_M16_3 lab=vdda}
T {enable inverter} -60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 720 0 0 {name=l_M17_0 lab=enb}
C {lab_pin.sym} 280 750 0 1 {name=l_M17_1 lab=en}
C {lab_pin.sym} 320 780 0 0 {name=l_M17_2 lab=vssa}
C {lab_pin.sym} 320 750 0 0 {name=l_M17_3 lab=vssa}
T {enable inverter} 240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=C1 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l_C1_0 lab=out}
C {lab_pin.sym} 600 780 0 0 {name=l_C1_1 lab=nz}
T {Miller cap, 0.43 pF. It damps the recovery
of sum after each packet, which the INL
at ss with bcs passives needs} 540 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 750 0 0 {name=R1 w=1e-6 l=16e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 720 0 0 {name=l_R1_0 lab=nz}
C {lab_pin.sym} 900 780 0 0 {name=l_R1_1 lab=n1}
T {nulling resistor, 4.2k for a left half plane zero.
A shorter one cuts the lead at ss, and a longer one
lifts the crossing at ff_wcs_cold} 840 800 0 0 0.2 0.2 {}
