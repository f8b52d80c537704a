hushrail static transfer: closed loop over six rail levels, the same ring open loop

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hushrail.spice

* A packet is taken as released when phi2 falls through 90 % of vdda, before
* the switch starts to open and kicks sum.
.csparam release_level={0.9*vdd}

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

* enable and rail levels, 1 us each after 0.7 us of wake-up at 0.90 V
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100
vrail_src rail_src 0 pwl(0 0.90 1.7u 0.90 1.701u 1.00 2.7u 1.00 2.701u 1.10
+ 3.7u 1.10 3.701u 1.20 4.7u 1.20 4.701u 1.30 5.7u 1.30 5.701u 1.40)
rrail rail_src vrail 100

* closed loop
xdut vdda vssa vrail vcm ibias en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 hushrail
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

* open loop: the same ring at the closed loop's mean vctrl
* The sensing source and filter belong to the testbench: they read vctrl
* without loading it and drop the dump ripple (100 ns).
esense vctrl_copy 0 xdut.vctrl 0 1
rfilter vctrl_copy vopen 10k
cfilter vopen 0 10p
iopen_ref vdda open_ibias 10u
ropen_ref vdda open_ibias 20meg
xopen_bias vdda vssa open_ibias en open_nbias open_pbias bias
vopen_sum open_sum_src 0 0.45
ropen_sum open_sum_src open_sum 1k
copen_sum open_sum 0 2.3p
xopen vdda vssa vopen open_sum open_nbias en oph0 oph1 oph2 oph3 oph4 oph5 oph6 oph7 oph8 oph9 oph10 oph11 oph12 oph13 oph14 core
coload0 oph0 0 28f
coload1 oph1 0 28f
coload2 oph2 0 28f
coload3 oph3 0 28f
coload4 oph4 0 28f
coload5 oph5 0 28f
coload6 oph6 0 28f
coload7 oph7 0 28f
coload8 oph8 0 28f
coload9 oph9 0 28f
coload10 oph10 0 28f
coload11 oph11 0 28f
coload12 oph12 0 28f
coload13 oph13 0 28f
coload14 oph14 0 28f

* edge probes on ph0 of each ring
adigital [ph0 oph0] [ph0_d oph0_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aprobe [ph0_d oph0_d] [ph0_probe oph0_probe] probe
.model probe d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/edge_logger.vvp"] delay=10p

.control
set num_threads=1
save v(vcm) v(xdut.sum) v(xdut.xcore.phi2) v(vopen) v(xdut.vctrl)
tran 1n 6.7u
meas tran sum_release_0 find v(xdut.sum) when v(xdut.xcore.phi2)=$&release_level fall=1 td=1.1u
meas tran vcm_release_0 find v(vcm) when v(xdut.xcore.phi2)=$&release_level fall=1 td=1.1u
meas tran vctrl_0 avg v(vopen) from=1.1u to=1.7u
meas tran sum_release_1 find v(xdut.sum) when v(xdut.xcore.phi2)=$&release_level fall=1 td=2.1u
meas tran vcm_release_1 find v(vcm) when v(xdut.xcore.phi2)=$&release_level fall=1 td=2.1u
meas tran vctrl_1 avg v(vopen) from=2.1u to=2.7u
meas tran sum_release_2 find v(xdut.sum) when v(xdut.xcore.phi2)=$&release_level fall=1 td=3.1u
meas tran vcm_release_2 find v(vcm) when v(xdut.xcore.phi2)=$&release_level fall=1 td=3.1u
meas tran vctrl_2 avg v(vopen) from=3.1u to=3.7u
meas tran sum_release_3 find v(xdut.sum) when v(xdut.xcore.phi2)=$&release_level fall=1 td=4.1u
meas tran vcm_release_3 find v(vcm) when v(xdut.xcore.phi2)=$&release_level fall=1 td=4.1u
meas tran vctrl_3 avg v(vopen) from=4.1u to=4.7u
meas tran sum_release_4 find v(xdut.sum) when v(xdut.xcore.phi2)=$&release_level fall=1 td=5.1u
meas tran vcm_release_4 find v(vcm) when v(xdut.xcore.phi2)=$&release_level fall=1 td=5.1u
meas tran vctrl_4 avg v(vopen) from=5.1u to=5.7u
meas tran sum_release_5 find v(xdut.sum) when v(xdut.xcore.phi2)=$&release_level fall=1 td=6.1u
meas tran vcm_release_5 find v(vcm) when v(xdut.xcore.phi2)=$&release_level fall=1 td=6.1u
meas tran vctrl_5 avg v(vopen) from=6.1u to=6.7u
echo "levels = 6" > inl_values.txt
echo "rail_0 = 0.90" >> inl_values.txt
echo "from_0 = 1.1e-6" >> inl_values.txt
echo "to_0 = 1.7e-6" >> inl_values.txt
echo "sum_release_0 = $&sum_release_0" >> inl_values.txt
echo "vcm_release_0 = $&vcm_release_0" >> inl_values.txt
echo "vctrl_0 = $&vctrl_0" >> inl_values.txt
echo "rail_1 = 1.00" >> inl_values.txt
echo "from_1 = 2.1e-6" >> inl_values.txt
echo "to_1 = 2.7e-6" >> inl_values.txt
echo "sum_release_1 = $&sum_release_1" >> inl_values.txt
echo "vcm_release_1 = $&vcm_release_1" >> inl_values.txt
echo "vctrl_1 = $&vctrl_1" >> inl_values.txt
echo "rail_2 = 1.10" >> inl_values.txt
echo "from_2 = 3.1e-6" >> inl_values.txt
echo "to_2 = 3.7e-6" >> inl_values.txt
echo "sum_release_2 = $&sum_release_2" >> inl_values.txt
echo "vcm_release_2 = $&vcm_release_2" >> inl_values.txt
echo "vctrl_2 = $&vctrl_2" >> inl_values.txt
echo "rail_3 = 1.20" >> inl_values.txt
echo "from_3 = 4.1e-6" >> inl_values.txt
echo "to_3 = 4.7e-6" >> inl_values.txt
echo "sum_release_3 = $&sum_release_3" >> inl_values.txt
echo "vcm_release_3 = $&vcm_release_3" >> inl_values.txt
echo "vctrl_3 = $&vctrl_3" >> inl_values.txt
echo "rail_4 = 1.30" >> inl_values.txt
echo "from_4 = 5.1e-6" >> inl_values.txt
echo "to_4 = 5.7e-6" >> inl_values.txt
echo "sum_release_4 = $&sum_release_4" >> inl_values.txt
echo "vcm_release_4 = $&vcm_release_4" >> inl_values.txt
echo "vctrl_4 = $&vctrl_4" >> inl_values.txt
echo "rail_5 = 1.40" >> inl_values.txt
echo "from_5 = 6.1e-6" >> inl_values.txt
echo "to_5 = 6.7e-6" >> inl_values.txt
echo "sum_release_5 = $&sum_release_5" >> inl_values.txt
echo "vcm_release_5 = $&vcm_release_5" >> inl_values.txt
echo "vctrl_5 = $&vctrl_5" >> inl_values.txt
.endc
.end
