hushrail model blocks: delays of one ring stage at one vctrl

* stage_point.spice, written by the model bench, sets vctrl_stage, the drive
* pulse's width, and the run's stop and step.
.include stage_point.spice
.option rshunt=1e12
.csparam half_vdd={vdd/2}

vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda ibias 10u
rref vdda ibias 20meg
ven en 0 {vdd}
xbias vdda vssa ibias en nbias pbias bias
vctrl vctrl 0 {vctrl_stage}
xvi vdda vssa vctrl nbias en vbp vbn vco_bias

* A bench pulse through two ring stages gives the stage under test (stage 2)
* ring edges. Every stage drives the next stage and a phase buffer with its
* flip-flop load, as a ring node does.
vdrive drive 0 pulse(0 {vdd} 1n 0.2n 0.2n {width} 1)
xstage0 vdda vssa drive vdda node0 vbp vbn vco_cell
xstage1 vdda vssa node0 vdda node1 vbp vbn vco_cell
xstage2 vdda vssa node1 vdda node2 vbp vbn vco_cell
xstage3 vdda vssa node2 vdda node3 vbp vbn vco_cell
xbuffer0 vdda vssa node0 phase0 phase_buffer
xbuffer1 vdda vssa node1 phase1 phase_buffer
xbuffer2 vdda vssa node2 phase2 phase_buffer
xbuffer3 vdda vssa node3 phase3 phase_buffer
cload0 phase0 0 28f
cload1 phase1 0 28f
cload2 phase2 0 28f
cload3 phase3 0 28f

.control
set num_threads=1
save v(node1) v(node2)
tran $&step $&stop 0 $&step
rusage time
meas tran in_rise when v(node1)=$&half_vdd rise=1
meas tran out_fall when v(node2)=$&half_vdd fall=1
meas tran in_fall when v(node1)=$&half_vdd fall=1
meas tran out_rise when v(node2)=$&half_vdd rise=1
echo "in_rise = $&in_rise" > stage_values.txt
echo "out_fall = $&out_fall" >> stage_values.txt
echo "in_fall = $&in_fall" >> stage_values.txt
echo "out_rise = $&out_rise" >> stage_values.txt
echo "drive_fall = $&drive_fall" >> stage_values.txt
.endc
.end
