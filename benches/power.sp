hushrail analog power by block: wake-up stimulus, every block fed from vdda through its own 0 V source

.include $ROOT/spice/integrator.spice
.include core_split.spice

* Same stimulus, loads and options as the wake deck, so the total can be set
* beside its power_uw. No counter is replayed here.
.csparam t_stop=3.3u
.csparam vdd_value={vdd}
.csparam half_vdd={vdd/2}
.csparam rail_high=1.4
.param t_enable=0.3u t_step=1.6u rail_high=1.4
.option rshunt=1e12

* supplies and references
vdda vdda 0 {vdd}
vssa vssa 0 0
vref_sense vdda ref_top 0
iref ref_top ibias 10u
rref ref_top ibias 20meg
vcm_src vcm_src 0 0.45
rcm vcm_src vcm 1k
ccm vcm 0 100p

* enable and rail
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
ren en_src en 100
vrail_src rail_src 0 pwl(0 1.2 {t_step} 1.2 {t_step+1n} {rail_high})
rrail rail_src vrail 100

* block supplies
vbias_sense vdda vdda_bias 0
vintegrator_sense vdda vdda_integrator 0
vcore_sense vdda vdda_core 0
vvco_bias_sense vdda vdda_vco_bias 0
vring_sense vdda vdda_ring 0
vphase_buffers_sense vdda vdda_phase_buffers 0
vclock_buffers_sense vdda vdda_clock_buffers 0
vnopg_sense vdda vdda_nopg 0
vswitches_sense vdda vdda_switches 0

* hushrail with its three blocks apart
xbias vdda_bias vssa ibias en nbias pbias bias
xintegrator vdda_integrator vssa vrail vcm sum vctrl pbias en integrator
xcore vdda_core vssa vctrl sum nbias en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 vdda_vco_bias vdda_ring vdda_phase_buffers vdda_clock_buffers vdda_nopg vdda_switches core_split

* estimated wire loads of the top level
cw_sum sum vssa 30f
cw_vctrl vctrl vssa 20f
cw_nbias nbias vssa 20f
cw_pbias pbias vssa 20f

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

.control
set num_threads=1
save v(ph0) i(vdda) i(vrail_src) i(vref_sense) i(vbias_sense) i(vintegrator_sense) i(vcore_sense) i(vvco_bias_sense) i(vring_sense) i(vphase_buffers_sense) i(vclock_buffers_sense) i(vnopg_sense) i(vswitches_sense)
tran 1n $&t_stop 0 0.25n
rusage time

* whole ring periods inside the wake deck's window
meas tran t_first when v(ph0)=$&half_vdd rise=1 from=2.3u
meas tran t_second when v(ph0)=$&half_vdd rise=2 from=2.3u
meas tran t_last when v(ph0)=$&half_vdd rise=last to=3.3u
meas tran i_total avg i(vdda) from=$&t_first to=$&t_last
meas tran i_rail avg i(vrail_src) from=$&t_first to=$&t_last
meas tran i_reference avg i(vref_sense) from=$&t_first to=$&t_last
meas tran i_bias avg i(vbias_sense) from=$&t_first to=$&t_last
meas tran i_integrator avg i(vintegrator_sense) from=$&t_first to=$&t_last
meas tran i_core avg i(vcore_sense) from=$&t_first to=$&t_last
meas tran i_vco_bias avg i(vvco_bias_sense) from=$&t_first to=$&t_last
meas tran i_ring avg i(vring_sense) from=$&t_first to=$&t_last
meas tran i_phase_buffers avg i(vphase_buffers_sense) from=$&t_first to=$&t_last
meas tran i_clock_buffers avg i(vclock_buffers_sense) from=$&t_first to=$&t_last
meas tran i_nopg avg i(vnopg_sense) from=$&t_first to=$&t_last
meas tran i_switches avg i(vswitches_sense) from=$&t_first to=$&t_last

* the wake deck's own window, for the total alone
meas tran i_total_window avg i(vdda) from=2.3u to=3.3u
meas tran i_rail_window avg i(vrail_src) from=2.3u to=3.3u

echo "vdd = $&vdd_value" > power_values.txt
echo "v_rail = $&rail_high" >> power_values.txt
echo "t_first = $&t_first" >> power_values.txt
echo "t_second = $&t_second" >> power_values.txt
echo "t_last = $&t_last" >> power_values.txt
echo "i_total = $&i_total" >> power_values.txt
echo "i_rail = $&i_rail" >> power_values.txt
echo "i_reference = $&i_reference" >> power_values.txt
echo "i_bias = $&i_bias" >> power_values.txt
echo "i_integrator = $&i_integrator" >> power_values.txt
echo "i_core = $&i_core" >> power_values.txt
echo "i_vco_bias = $&i_vco_bias" >> power_values.txt
echo "i_ring = $&i_ring" >> power_values.txt
echo "i_phase_buffers = $&i_phase_buffers" >> power_values.txt
echo "i_clock_buffers = $&i_clock_buffers" >> power_values.txt
echo "i_nopg = $&i_nopg" >> power_values.txt
echo "i_switches = $&i_switches" >> power_values.txt
echo "i_total_window = $&i_total_window" >> power_values.txt
echo "i_rail_window = $&i_rail_window" >> power_values.txt
.endc
.end
