hushrail model blocks: noise and edge rate of one ring stage at the 1.15 V operating point

* jitter_point.spice, written by the model bench, sets vctrl_stage, the ring's
* vctrl at the 1.15 V frequency, and ring_wire, the extracted wiring
* capacitance of a ring node.
.include jitter_point.spice
.option rshunt=1e12
.csparam half_vdd={vdd/2}
.csparam supply={vdd}

vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda ibias 10u
rref vdda ibias 20meg
ven en 0 {vdd}
xbias vdda vssa ibias en nbias pbias bias
vctrl vctrl 0 {vctrl_stage}
xvi vdda vssa vctrl nbias en vbp vbn vco_bias

* Two copies of the stage, each loaded by the next stage, a phase buffer and
* a ring node's wiring, which is most of a ring node's capacitance. The noise
* copy has its input held at the switching point by a source, so that only
* its own devices and the bias reach its output. The edge copy is driven
* through a ring stage, so that its input edge is a ring edge.
vhold hold 0 dc {vdd/2} ac 1
xnoise vdda vssa hold vdda noise_out vbp vbn vco_cell
xnoise_next vdda vssa noise_out vdda noise_next vbp vbn vco_cell
xnoise_buffer vdda vssa noise_out noise_phase phase_buffer
cnoise_phase noise_phase 0 28f
cnoise_wire noise_out 0 {ring_wire}

vdrive drive 0 pulse(0 {vdd} 2n 0.3n 0.3n 20n 40n)
xdriver vdda vssa drive vdda edge_in vbp vbn vco_cell
xedge vdda vssa edge_in vdda edge_out vbp vbn vco_cell
xedge_next vdda vssa edge_out vdda edge_next vbp vbn vco_cell
xedge_buffer vdda vssa edge_out edge_phase phase_buffer
cedge_phase edge_phase 0 28f
cedge_in_wire edge_in 0 {ring_wire}
cedge_wire edge_out 0 {ring_wire}
cedge_next_wire edge_next 0 {ring_wire}

.control
set num_threads=1

* switching point: the input at which the output crosses half the supply
dc vhold 0 $&supply 1m
meas dc switch_point when v(noise_out)=$&half_vdd
echo "switch_point = $&switch_point" > jitter_values.txt
alter vhold dc = $&switch_point
op
echo "out_dc = $&v(noise_out)" >> jitter_values.txt
noise v(noise_out) vhold dec 20 1e3 1e11
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata jitter_noise.txt onoise_spectrum

* edge rates and delays of the edge copy through half the supply
tran 10p 45n 0 20p
rusage time
let slope = deriv(v(edge_out))
meas tran rise_slew find slope when v(edge_out)=$&half_vdd rise=1
meas tran fall_slew find slope when v(edge_out)=$&half_vdd fall=1
meas tran fall_delay trig v(edge_in) val=$&half_vdd rise=1 targ v(edge_out) val=$&half_vdd fall=1
meas tran rise_delay trig v(edge_in) val=$&half_vdd fall=1 targ v(edge_out) val=$&half_vdd rise=1
echo "rise_slew = $&rise_slew" >> jitter_values.txt
echo "fall_slew = $&fall_slew" >> jitter_values.txt
echo "rise_delay = $&rise_delay" >> jitter_values.txt
echo "fall_delay = $&fall_delay" >> jitter_values.txt
.endc
.end
