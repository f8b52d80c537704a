hushrail model blocks: packet charge and settling residue of the feedback units at one clock frequency

.include $ROOT/spice/integrator.spice
* packet_point.spice, written by the model bench, sets the clock frequency and
* period, vctrl_target, rail_start, the servo's servo_gain and servo_filter,
* and t_measure and t_stop.
.include packet_point.spice
.option rshunt=1e12
.csparam release_level={0.9*vdd}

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
* enabled from the operating point on, so vcm takes no kick
ven en 0 {vdd}

xbias vdda vssa ibias en nbias pbias bias
xintegrator vdda vssa vrail vcm sum vctrl pbias en integrator

* rail servo
* The rail follows vctrl, filtered over about two packet intervals, so that
* vctrl settles near the ring's level for this frequency. With RA C2 as the
* integrator's time constant, servo_gain puts the crossover at 1.5 rad per
* period, far below the packet rate, and the filter pole three times higher.
* The servo is proportional only, so vctrl keeps a small static error, which
* the bench prints.
bcopy vctrl_copy 0 v=v(vctrl)
rfilter vctrl_copy vctrl_filtered 1k
cfilter vctrl_filtered 0 {servo_filter/1k}
brail rail_src 0 v={rail_start}+{servo_gain}*(v(vctrl_filtered)-{vctrl_target})
rrail rail_src vrail 100

* bench clocks through phase buffers, as ring nodes drive them, a third of a
* period apart
vclk0 clk_src0 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
vclk1 clk_src1 0 pulse(0 {vdd} {5n+period/3} 100p 100p {period/2-100p} {period})
vclk2 clk_src2 0 pulse(0 {vdd} {5n+2*period/3} 100p 100p {period/2-100p} {period})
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

* feedback units, each with its sum line sensed
vunit0 sum sum_0 0
vunit1 sum sum_1 0
vunit2 sum sum_2 0
xswitch0 vdda vssa sum_0 phi1_0 phi1b_0 phi2_0 phi2b_0 topa_0 topb_0 fc_switch
xswitch1 vdda vssa sum_1 phi1_1 phi1b_1 phi2_1 phi2b_1 topa_1 topb_1 fc_switch
xswitch2 vdda vssa sum_2 phi1_2 phi1b_2 phi2_2 phi2b_2 topa_2 topb_2 fc_switch

* wire loads, as in the offset bench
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

.ic v(sum)=0.45 v(vctrl)={vctrl_target} v(vctrl_filtered)={vctrl_target}

.control
set num_threads=1
save v(vctrl) v(sum) v(vcm) v(vrail) i(vunit0) i(vunit1) i(vunit2) v(phi1_0) v(phi2_0) v(phi1_1) v(phi2_1) v(phi1_2) v(phi2_2)
tran 0.5n $&t_stop 0 0.25n
rusage time

* one whole period from t_measure
let t_from = t_measure
let t_to = t_measure + period
meas tran rail avg v(vrail) from=$&t_from to=$&t_to
meas tran vctrl_mean avg v(vctrl) from=$&t_from to=$&t_to
meas tran vctrl_from find v(vctrl) at=$&t_from
meas tran vctrl_to find v(vctrl) at=$&t_to
meas tran sum_mean avg v(sum) from=$&t_from to=$&t_to
meas tran vcm_mean avg v(vcm) from=$&t_from to=$&t_to
meas tran charge_0 integ i(vunit0) from=$&t_from to=$&t_to
meas tran charge_1 integ i(vunit1) from=$&t_from to=$&t_to
meas tran charge_2 integ i(vunit2) from=$&t_from to=$&t_to
echo "frequency = $&frequency" > packet_values.txt
echo "vctrl_target = $&vctrl_target" >> packet_values.txt
echo "t_from = $&t_from" >> packet_values.txt
echo "t_to = $&t_to" >> packet_values.txt
echo "rail = $&rail" >> packet_values.txt
echo "vctrl_mean = $&vctrl_mean" >> packet_values.txt
echo "vctrl_from = $&vctrl_from" >> packet_values.txt
echo "vctrl_to = $&vctrl_to" >> packet_values.txt
echo "sum_mean = $&sum_mean" >> packet_values.txt
echo "vcm_mean = $&vcm_mean" >> packet_values.txt
echo "charge_0 = $&charge_0" >> packet_values.txt
echo "charge_1 = $&charge_1" >> packet_values.txt
echo "charge_2 = $&charge_2" >> packet_values.txt

* C1a leaves sum when phi2 falls, C1b when phi1 falls
foreach clock phi1_0 phi2_0 phi1_1 phi2_1 phi1_2 phi2_2
  meas tran release_time when v($clock)=$&release_level fall=1 td=$&t_from
  meas tran release_sum find v(sum) when v($clock)=$&release_level fall=1 td=$&t_from
  meas tran release_vcm find v(vcm) when v($clock)=$&release_level fall=1 td=$&t_from
  echo "release_time_$clock = $&release_time" >> packet_values.txt
  echo "release_sum_$clock = $&release_sum" >> packet_values.txt
  echo "release_vcm_$clock = $&release_vcm" >> packet_values.txt
end
.endc
.end
