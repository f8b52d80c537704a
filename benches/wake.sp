hushrail wake-up: enable at 0.3 us with the rail at 1.2 V, then power at 1.40 V

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hushrail.spice

* The counters qualify eight windows after the enable, so the record runs
* 3 us past it to see qualified flags at both rail levels.
.csparam t_enable=0.3u
.csparam t_step=1.6u
.csparam t_stop=3.3u
.csparam vdd_value={vdd}
.csparam half_vdd={vdd/2}
.param t_enable=0.3u t_step=1.6u
.option rshunt=1e12

* supplies and references
* An ideal supply: the 2 Ohm and 200 pF of the inl decks stop this deck at
* vdda with a timestep too small.
vdda vdda 0 {vdd}
vssa vssa 0 0
* the reference current is sensed apart, so the disabled current is the IP's own
vref_sense vdda ref_top 0
iref ref_top ibias 10u
rref ref_top ibias 20meg
vcm_src vcm_src 0 0.45
rcm vcm_src vcm 1k
ccm vcm 0 100p

* enable and rail
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
ren en_src en 100
vrail_src rail_src 0 pwl(0 1.2 {t_step} 1.2 {t_step+1n} 1.4)
rrail rail_src vrail 100

xdut vdda vssa vrail vcm ibias en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 hushrail

* flip-flop input and wire on every phase
cload0 ph0 0 28f
cload1 ph1 0 28f
cload2 ph2 0 28f
cload3 ph3 0 28f
cload4 ph4 0 28f
cload5 ph5 0 28f
cload6 ph6 0 28f
cload7 ph7 0 28f
cload8 ph8 0 28f
cload9 ph9 0 28f
cload10 ph10 0 28f
cload11 ph11 0 28f
cload12 ph12 0 28f
cload13 ph13 0 28f
cload14 ph14 0 28f

* counter clock and reset
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst 0 pwl(0 0 2n 0 2.05n {vdd})

.control
set num_threads=1
save v(vcm) i(vdda) i(vrail_src) i(vref_sense) v(xdut.vctrl) v(xdut.xcore.ring0) v(xdut.xcore.ring1) v(xdut.xcore.ring2) v(xdut.xcore.ring3) v(xdut.xcore.ring4) v(xdut.xcore.ring5) v(xdut.xcore.ring6) v(xdut.xcore.ring7) v(xdut.xcore.ring8) v(xdut.xcore.ring9) v(xdut.xcore.ring10) v(xdut.xcore.ring11) v(xdut.xcore.ring12) v(xdut.xcore.ring13) v(xdut.xcore.ring14) v(rst) v(en) v(clk) v(ph14) v(ph13) v(ph12) v(ph11) v(ph10) v(ph9) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0)
tran 1n $&t_stop 0 0.25n
rusage time

* counter inputs, replayed into the phase counter bank after the run
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(rst) v(en) v(clk) v(ph14) v(ph13) v(ph12) v(ph11) v(ph10) v(ph9) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0)
echo "threshold = $&half_vdd" > phases_threshold.txt
meas tran i_disabled avg i(vdda) from=0.1u to=0.28u
meas tran i_reference_disabled avg i(vref_sense) from=0.1u to=0.28u
meas tran i_enabled avg i(vdda) from=2.3u to=3.3u
meas tran i_rail avg i(vrail_src) from=2.3u to=3.3u
meas tran vcm_max max v(vcm)
meas tran vcm_min min v(vcm)
meas tran vctrl_disabled avg v(xdut.vctrl) from=0.1u to=0.28u
meas tran ring_0 avg v(xdut.xcore.ring0) from=0.1u to=0.28u
meas tran ring_1 avg v(xdut.xcore.ring1) from=0.1u to=0.28u
meas tran ring_2 avg v(xdut.xcore.ring2) from=0.1u to=0.28u
meas tran ring_3 avg v(xdut.xcore.ring3) from=0.1u to=0.28u
meas tran ring_4 avg v(xdut.xcore.ring4) from=0.1u to=0.28u
meas tran ring_5 avg v(xdut.xcore.ring5) from=0.1u to=0.28u
meas tran ring_6 avg v(xdut.xcore.ring6) from=0.1u to=0.28u
meas tran ring_7 avg v(xdut.xcore.ring7) from=0.1u to=0.28u
meas tran ring_8 avg v(xdut.xcore.ring8) from=0.1u to=0.28u
meas tran ring_9 avg v(xdut.xcore.ring9) from=0.1u to=0.28u
meas tran ring_10 avg v(xdut.xcore.ring10) from=0.1u to=0.28u
meas tran ring_11 avg v(xdut.xcore.ring11) from=0.1u to=0.28u
meas tran ring_12 avg v(xdut.xcore.ring12) from=0.1u to=0.28u
meas tran ring_13 avg v(xdut.xcore.ring13) from=0.1u to=0.28u
meas tran ring_14 avg v(xdut.xcore.ring14) from=0.1u to=0.28u
echo "vdd = $&vdd_value" > wake_values.txt
echo "t_enable = $&t_enable" >> wake_values.txt
echo "t_step = $&t_step" >> wake_values.txt
echo "i_disabled = $&i_disabled" >> wake_values.txt
echo "i_reference_disabled = $&i_reference_disabled" >> wake_values.txt
echo "i_enabled = $&i_enabled" >> wake_values.txt
echo "i_rail = $&i_rail" >> wake_values.txt
echo "v_rail = 1.4" >> wake_values.txt
echo "vcm_max = $&vcm_max" >> wake_values.txt
echo "vcm_min = $&vcm_min" >> wake_values.txt
echo "vcm_nominal = 0.45" >> wake_values.txt
echo "ring_nodes = 15" >> wake_values.txt
echo "ring_0 = $&ring_0" >> wake_values.txt
echo "ring_1 = $&ring_1" >> wake_values.txt
echo "ring_2 = $&ring_2" >> wake_values.txt
echo "ring_3 = $&ring_3" >> wake_values.txt
echo "ring_4 = $&ring_4" >> wake_values.txt
echo "ring_5 = $&ring_5" >> wake_values.txt
echo "ring_6 = $&ring_6" >> wake_values.txt
echo "ring_7 = $&ring_7" >> wake_values.txt
echo "ring_8 = $&ring_8" >> wake_values.txt
echo "ring_9 = $&ring_9" >> wake_values.txt
echo "ring_10 = $&ring_10" >> wake_values.txt
echo "ring_11 = $&ring_11" >> wake_values.txt
echo "ring_12 = $&ring_12" >> wake_values.txt
echo "ring_13 = $&ring_13" >> wake_values.txt
echo "ring_14 = $&ring_14" >> wake_values.txt
.endc
.end
