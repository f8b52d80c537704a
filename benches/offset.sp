hushrail offset: integrator and switched capacitor clocked at the 1.15 V frequency

.include $ROOT/spice/integrator.spice

* the operating point at ss and -40 C needs the shunt, as in the other benches
.option rshunt=1e12

* 20.159 MHz is the datasheet frequency at 1.15 V, so any drift of vctrl is
* the offset of the integrator and the switched capacitor
.param period={1/20.159meg}
.csparam period={1/20.159meg}
.csparam t_first=300n
.csparam windows=2
.csparam gap=8
.csparam supply={vdd}
.param vctrl_start={vdd-0.3}

* supplies and references
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 2
* decoupling with its series resistance: an ideal 200 pF stopped transients
* with "Timestep too small ... trouble with node vdda"
cdda vdda cdda_esr 200p
resr cdda_esr 0 0.5
vssa vssa 0 0
iref vdda ibias 10u
rref vdda ibias 20meg
vcm_src vcm_src 0 0.45
rcm vcm_src vcm 1k
ccm vcm 0 100p
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_src en 100
vrail_src rail_src 0 1.15
rrail rail_src vrail 100

xbias vdda vssa ibias en nbias pbias bias
xintegrator vdda vssa vrail vcm sum vctrl pbias en integrator

* bench clocks through phase buffers, as ring nodes drive them
* The three feedback units take clocks a third of a period apart, as ring2,
* ring7 and ring12 do, so the six packets are evenly spaced.
vclk0 clk_src0 0 pulse(0 {vdd} 20n 100p 100p {period/2-100p} {period})
vclk1 clk_src1 0 pulse(0 {vdd} {20n+period/3} 100p 100p {period/2-100p} {period})
vclk2 clk_src2 0 pulse(0 {vdd} {20n+2*period/3} 100p 100p {period/2-100p} {period})
rclk0 clk_src0 clk0 1k
rclk1 clk_src1 clk1 1k
rclk2 clk_src2 clk2 1k
cclk0 clk0 0 5f
cclk1 clk1 0 5f
cclk2 clk2 0 5f
xclock_buffer0 vdda vssa clk0 fb_clk0 phase_buffer
xclock_buffer1 vdda vssa clk1 fb_clk1 phase_buffer
xclock_buffer2 vdda vssa clk2 fb_clk2 phase_buffer
xnopg0 vdda vssa fb_clk0 en phi1_0 phi1b_0 phi2_0 phi2b_0 nopg
xnopg1 vdda vssa fb_clk1 en phi1_1 phi1b_1 phi2_1 phi2b_1 nopg
xnopg2 vdda vssa fb_clk2 en phi1_2 phi1b_2 phi2_2 phi2b_2 nopg
xswitch0 vdda vssa sum phi1_0 phi1b_0 phi2_0 phi2b_0 topa_0 topb_0 fc_switch
xswitch1 vdda vssa sum phi1_1 phi1b_1 phi2_1 phi2b_1 topa_1 topb_1 fc_switch
xswitch2 vdda vssa sum phi1_2 phi1b_2 phi2_2 phi2b_2 topa_2 topb_2 fc_switch

* wire loads, as the core's extraction has them (feedback clocks 11 to
* 15 fF, phase lines 13 to 19 fF, 23 fF of sum inside the core) and as the
* top level estimates them (30 fF more on sum, 20 fF on vctrl)
cw_fb_clk0 fb_clk0 vssa 13f
cw_fb_clk1 fb_clk1 vssa 13f
cw_fb_clk2 fb_clk2 vssa 13f
cw_phi1_0 phi1_0 vssa 16f
cw_phi1b_0 phi1b_0 vssa 16f
cw_phi2_0 phi2_0 vssa 16f
cw_phi2b_0 phi2b_0 vssa 16f
cw_phi1_1 phi1_1 vssa 16f
cw_phi1b_1 phi1b_1 vssa 16f
cw_phi2_1 phi2_1 vssa 16f
cw_phi2b_1 phi2b_1 vssa 16f
cw_phi1_2 phi1_2 vssa 16f
cw_phi1b_2 phi1b_2 vssa 16f
cw_phi2_2 phi2_2 vssa 16f
cw_phi2b_2 phi2b_2 vssa 16f
* The C1 top plates get 5.3 fF each, which sets the units' C1 to the
* extraction's 0.516 pF at tt.
cw_topa_0 topa_0 vssa 5.3f
cw_topb_0 topb_0 vssa 5.3f
cw_topa_1 topa_1 vssa 5.3f
cw_topb_1 topb_1 vssa 5.3f
cw_topa_2 topa_2 vssa 5.3f
cw_topb_2 topb_2 vssa 5.3f
cw_sum sum vssa 53f
cw_vctrl vctrl vssa 20f
* V-to-I gate on vctrl
xvi_gate vssa vctrl vdda vdda sg13_lv_pmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ic v(sum)=0.45 v(vctrl)={vctrl_start}

.control
set num_threads=1
save v(vctrl) v(sum)
let t1 = t_first
let t2 = t_first + gap*period
let span = windows*period
let t1_end = t1 + span
let t2_end = t2 + span
let t_stop = t2_end + 10n
let rail_room = 0.1
tran 0.5n $&t_stop 0 0.25n
rusage time
meas tran vctrl_first avg v(vctrl) from=$&t1 to=$&t1_end
meas tran vctrl_second avg v(vctrl) from=$&t2 to=$&t2_end
meas tran sum_first avg v(sum) from=$&t1 to=$&t1_end
meas tran sum_second avg v(sum) from=$&t2 to=$&t2_end

* The drift is a measurement only while the OTA holds sum, with vctrl clear
* of both rails. Where the packets outweigh the rail current far enough (wcs
* passives at -40 C), vctrl rises into vdda from its start, so the run starts
* again near vssa.
let held = abs(sum_second - sum_first) lt 1m
let inside = (vctrl_first gt rail_room) and (vctrl_second gt rail_room)
let below = (vctrl_first lt supply - rail_room) and (vctrl_second lt supply - rail_room)
if (not (held and inside and below)) and (vctrl_second gt vctrl_first)
  echo "note: vctrl rose into vdda, run again from 0.3 V"
  alterparam vctrl_start=0.3
  reset
  tran 0.5n $&t_stop 0 0.25n
  rusage time
  meas tran vctrl_first avg v(vctrl) from=$&t1 to=$&t1_end
  meas tran vctrl_second avg v(vctrl) from=$&t2 to=$&t2_end
  meas tran sum_first avg v(sum) from=$&t1 to=$&t1_end
  meas tran sum_second avg v(sum) from=$&t2 to=$&t2_end
  let held = abs(sum_second - sum_first) lt 1m
  let inside = (vctrl_first gt rail_room) and (vctrl_second gt rail_room)
  let below = (vctrl_first lt supply - rail_room) and (vctrl_second lt supply - rail_room)
end
if held and inside and below
  echo "t_first = $&t1" > offset_values.txt
  echo "t_second = $&t2" >> offset_values.txt
  echo "vctrl_first = $&vctrl_first" >> offset_values.txt
  echo "vctrl_second = $&vctrl_second" >> offset_values.txt
else
  echo "offset: the OTA lost sum in a window, so no drift is written"
end
.endc
.end
