* integrator: ota, C2, RA, RB and the disable state

.subckt integrator vdda vssa vrail vcm sum vctrl ibias en

* amplifier and integrating capacitor
xota vdda vssa vcm sum vctrl ibias en ota
* The ring's V-to-I has a slope factor n of about 1.65 at 105 C, so C2 is
* 1.85 pF for g = 1.18 there, just above 1.14. A larger C2 would cut the
* OTA's ramp error further but take g below what the ripple needs.
xc2 sum vctrl cap_cmim w=35.1u l=35.1u  $ 1.85 pF

* RA: 8 units of 10 kOhm
* RA and RB are built from one unit, so V0 = Vcm*(1+RA/RB) tracks over corners
xra1 vrail ra1 vssa rppd w=1u l=38.6u b=0 m=1  $ unit of 10 kOhm at 260 Ohm/sq
xra2 ra1 ra2 vssa rppd w=1u l=38.6u b=0 m=1
xra3 ra2 ra3 vssa rppd w=1u l=38.6u b=0 m=1
xra4 ra3 ra4 vssa rppd w=1u l=38.6u b=0 m=1
xra5 ra4 ra5 vssa rppd w=1u l=38.6u b=0 m=1
xra6 ra5 ra6 vssa rppd w=1u l=38.6u b=0 m=1
xra7 ra6 ra7 vssa rppd w=1u l=38.6u b=0 m=1
xra8 ra7 ra_end vssa rppd w=1u l=38.6u b=0 m=1

* RB: 11 units, 110 kOhm for V0 = 0.78 V
xrb1 rb_top rb1 vssa rppd w=1u l=38.6u b=0 m=1
xrb2 rb1 rb2 vssa rppd w=1u l=38.6u b=0 m=1
xrb3 rb2 rb3 vssa rppd w=1u l=38.6u b=0 m=1
xrb4 rb3 rb4 vssa rppd w=1u l=38.6u b=0 m=1
xrb5 rb4 rb5 vssa rppd w=1u l=38.6u b=0 m=1
xrb6 rb5 rb6 vssa rppd w=1u l=38.6u b=0 m=1
xrb7 rb6 rb7 vssa rppd w=1u l=38.6u b=0 m=1
xrb8 rb7 rb8 vssa rppd w=1u l=38.6u b=0 m=1
xrb9 rb8 rb9 vssa rppd w=1u l=38.6u b=0 m=1
xrb10 rb9 rb10 vssa rppd w=1u l=38.6u b=0 m=1
xrb11 rb10 vssa vssa rppd w=1u l=38.6u b=0 m=1

* disable switches
* The switches sit at the sum end, where the voltage is always near Vcm, so
* their resistance is constant and only scales RA and RB by the same share.
xsw_ra ra_end en sum vssa sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=1.52p ad=1.52p ps=9.52u pd=8.76u  $ about 1.1 kOhm at ss_cold, 1.4 % of RA
xsw_rb rb_top en sum vssa sg13_lv_nmos w=5.8u l=0.13u ng=2 m=1 as=1.10p ad=1.10p ps=7.32u pd=6.56u  $ scaled by RA/RB to keep the ratio
xsw_park sum en_b vcm vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds sum at vcm while disabled, carries no DC
xinv_p en_b en vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u  $ minimum inverter for en_b
xinv_n en_b en vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* park
xpark vctrl en vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ weak pull-up, the ring's V-to-I is off at vdda

.ends integrator
