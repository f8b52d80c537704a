hushrail offset: integrator and switched capacitor clocked at the 1.15 V frequency

.include $ROOT/spice/integrator.spice

* 20.886 MHz is the datasheet frequency at 1.15 V, so any drift of vctrl is
* the offset of the integrator and the switched capacitor
.param period={1/20.886meg}
.csparam period={1/20.886meg}
.csparam t_first=300n
.csparam windows=4
.csparam gap=17

* supplies and references
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 2
cdda vdda 0 200p
vssa vssa 0 0
iref vdda ibias 10u
rref vdda ibias 20meg
vcm_src vcm_src 0 0.45
rcm vcm_src vcm 10k
ccm vcm 0 100p
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_src en 100
vrail_src rail_src 0 1.15
rrail rail_src vrail 100

xbias vdda vssa ibias en nbias pbias bias
xintegrator vdda vssa vrail vcm sum vctrl pbias en integrator

* bench clock through a phase buffer, as a ring node drives it
vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p {period/2-100p} {period})
rclk clk_src clk 1k
cclk clk 0 5f
xclock_buffer vdda vssa clk fb_clk phase_buffer
xnopg vdda vssa fb_clk en phi1 phi1b phi2 phi2b nopg
xswitch vdda vssa sum phi1 phi1b phi2 phi2b fc_switch

* wire loads as in the core and the top level
cw_fb_clk fb_clk vssa 10f
cw_phi1 phi1 vssa 10f
cw_phi1b phi1b vssa 10f
cw_phi2 phi2 vssa 10f
cw_phi2b phi2b vssa 10f
cw_sum sum vssa 30f
cw_vctrl vctrl vssa 20f
* V-to-I gate on vctrl
xvi_gate vssa vctrl vdda vdda sg13_lv_pmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ic v(sum)=0.45 v(vctrl)={vdd-0.3}

.control
set num_threads=1
save v(vctrl)
let t1 = t_first
let t2 = t_first + gap*period
let span = windows*period
let t1_end = t1 + span
let t2_end = t2 + span
let t_stop = t2_end + 10n
tran 0.5n $&t_stop
meas tran vctrl_first avg v(vctrl) from=$&t1 to=$&t1_end
meas tran vctrl_second avg v(vctrl) from=$&t2 to=$&t2_end
echo "t_first = $&t1" > offset_values.txt
echo "t_second = $&t2" >> offset_values.txt
echo "vctrl_first = $&vctrl_first" >> offset_values.txt
echo "vctrl_second = $&vctrl_second" >> offset_values.txt
.endc
.end
