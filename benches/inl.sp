hushrail static transfer: closed loop over six rail levels, beside the same ring open loop

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hushrail.spice

* The closed loop's frequency is taken over 3 whole periods of ph0 in each
* level, which holds the loop's steady cycle: every period carries one dump of
* each half of C1. The open ring runs up to 1.7 times slower at the same mean
* vctrl, so it is timed over one period to stay inside the level.
* A packet is taken as released when phi2 falls through 90 % of vdda, before
* the switch starts to open and kicks sum.
* Two rings at ff_cold stopped with "Timestep too small" at reltol = 1e-3
* at a different time in each attempt, so this deck runs at 1e-4.
.option reltol=1e-4

.csparam half_vdd={vdd/2}
.csparam release_level={0.9*vdd}
.csparam periods=3
.csparam periods_plus_one=4
.csparam open_periods=1
.csparam open_periods_plus_one=2

* supplies and references
* The supply and the reference ramp up from zero, because the operating point
* of two disabled cores at full supply did not converge at ss_cold.
vdda vdda_src 0 pwl(0 0 50n {vdd})
rdda vdda_src vdda 2
cdda vdda 0 200p
vssa vssa 0 0
iref vdda ibias pwl(0 0 50n 10u)
rref vdda ibias 20meg
vcm_src vcm_src 0 0.45
rcm vcm_src vcm 10k
ccm vcm 0 100p

* closed loop: 1.6 us at 0.90 V from the enable, then 0.7 us a level, each
* measured from 0.35 us after its step
ven en_src 0 pwl(0 0 120n 0 120.1n {vdd})
ren en_src en 100
vrail_src rail_src 0 pwl(0 0.90 1.700u 0.90 1.701u 1.00 2.400u 1.00 2.401u 1.10 3.100u 1.10 3.101u 1.20 3.800u 1.20 3.801u 1.30 4.500u 1.30 4.501u 1.40)
rrail rail_src vrail 100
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

* open loop: the same core at the closed loop's mean vctrl
* The sensing source and the 100 ns filter belong to the testbench: they read
* vctrl without loading it and drop most of the dump ripple. The open-loop
* INL is taken against the mean of vopen itself, so the filter's lag does not
* enter it.
esense vctrl_copy 0 xdut.vctrl 0 1
rfilter vctrl_copy vopen 10k
cfilter vopen 0 10p
iopen_ref vdda open_ibias pwl(0 0 50n 10u)
ropen_ref vdda open_ibias 20meg
* The open ring starts once the closed loop has settled: at ff_cold a ring
* following vctrl down from its parked level stopped the transient with
* "Timestep too small".
ven_open en_open_src 0 pwl(0 0 1u 0 1.0001u {vdd})
ren_open en_open_src en_open 100
xopen_bias vdda vssa open_ibias en_open open_nbias open_pbias bias
vopen_sum open_sum_src 0 0.45
ropen_sum open_sum_src open_sum 1k
copen_sum open_sum 0 1.7p
xopen vdda vssa vopen open_sum open_nbias en_open oph0 oph1 oph2 oph3 oph4 oph5 oph6 oph7 oph8 oph9 oph10 oph11 oph12 oph13 oph14 core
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

.control
set num_threads=1
save v(ph0) v(oph0) v(vopen) v(vcm) v(xdut.sum) v(xdut.xcore.phi2)
tran 1n 5.2u
meas tran closed_first_0 when v(ph0)=$&half_vdd rise=1 td=1.10u
meas tran closed_last_0 when v(ph0)=$&half_vdd rise=$&periods_plus_one td=1.10u
meas tran open_first_0 when v(oph0)=$&half_vdd rise=1 td=1.10u
meas tran open_last_0 when v(oph0)=$&half_vdd rise=$&open_periods_plus_one td=1.10u
meas tran vctrl_0 avg v(vopen) from=$&open_first_0 to=$&open_last_0
meas tran sum_release_0 find v(xdut.sum) when v(xdut.xcore.phi2)=$&release_level fall=1 td=1.10u
meas tran vcm_release_0 find v(vcm) when v(xdut.xcore.phi2)=$&release_level fall=1 td=1.10u
meas tran closed_first_1 when v(ph0)=$&half_vdd rise=1 td=2.05u
meas tran closed_last_1 when v(ph0)=$&half_vdd rise=$&periods_plus_one td=2.05u
meas tran open_first_1 when v(oph0)=$&half_vdd rise=1 td=2.05u
meas tran open_last_1 when v(oph0)=$&half_vdd rise=$&open_periods_plus_one td=2.05u
meas tran vctrl_1 avg v(vopen) from=$&open_first_1 to=$&open_last_1
meas tran sum_release_1 find v(xdut.sum) when v(xdut.xcore.phi2)=$&release_level fall=1 td=2.05u
meas tran vcm_release_1 find v(vcm) when v(xdut.xcore.phi2)=$&release_level fall=1 td=2.05u
meas tran closed_first_2 when v(ph0)=$&half_vdd rise=1 td=2.75u
meas tran closed_last_2 when v(ph0)=$&half_vdd rise=$&periods_plus_one td=2.75u
meas tran open_first_2 when v(oph0)=$&half_vdd rise=1 td=2.75u
meas tran open_last_2 when v(oph0)=$&half_vdd rise=$&open_periods_plus_one td=2.75u
meas tran vctrl_2 avg v(vopen) from=$&open_first_2 to=$&open_last_2
meas tran sum_release_2 find v(xdut.sum) when v(xdut.xcore.phi2)=$&release_level fall=1 td=2.75u
meas tran vcm_release_2 find v(vcm) when v(xdut.xcore.phi2)=$&release_level fall=1 td=2.75u
meas tran closed_first_3 when v(ph0)=$&half_vdd rise=1 td=3.45u
meas tran closed_last_3 when v(ph0)=$&half_vdd rise=$&periods_plus_one td=3.45u
meas tran open_first_3 when v(oph0)=$&half_vdd rise=1 td=3.45u
meas tran open_last_3 when v(oph0)=$&half_vdd rise=$&open_periods_plus_one td=3.45u
meas tran vctrl_3 avg v(vopen) from=$&open_first_3 to=$&open_last_3
meas tran sum_release_3 find v(xdut.sum) when v(xdut.xcore.phi2)=$&release_level fall=1 td=3.45u
meas tran vcm_release_3 find v(vcm) when v(xdut.xcore.phi2)=$&release_level fall=1 td=3.45u
meas tran closed_first_4 when v(ph0)=$&half_vdd rise=1 td=4.15u
meas tran closed_last_4 when v(ph0)=$&half_vdd rise=$&periods_plus_one td=4.15u
meas tran open_first_4 when v(oph0)=$&half_vdd rise=1 td=4.15u
meas tran open_last_4 when v(oph0)=$&half_vdd rise=$&open_periods_plus_one td=4.15u
meas tran vctrl_4 avg v(vopen) from=$&open_first_4 to=$&open_last_4
meas tran sum_release_4 find v(xdut.sum) when v(xdut.xcore.phi2)=$&release_level fall=1 td=4.15u
meas tran vcm_release_4 find v(vcm) when v(xdut.xcore.phi2)=$&release_level fall=1 td=4.15u
meas tran closed_first_5 when v(ph0)=$&half_vdd rise=1 td=4.85u
meas tran closed_last_5 when v(ph0)=$&half_vdd rise=$&periods_plus_one td=4.85u
meas tran open_first_5 when v(oph0)=$&half_vdd rise=1 td=4.85u
meas tran open_last_5 when v(oph0)=$&half_vdd rise=$&open_periods_plus_one td=4.85u
meas tran vctrl_5 avg v(vopen) from=$&open_first_5 to=$&open_last_5
meas tran sum_release_5 find v(xdut.sum) when v(xdut.xcore.phi2)=$&release_level fall=1 td=4.85u
meas tran vcm_release_5 find v(vcm) when v(xdut.xcore.phi2)=$&release_level fall=1 td=4.85u

echo "levels = 6" > inl_values.txt
echo "periods = $&periods" >> inl_values.txt
echo "open_periods = $&open_periods" >> inl_values.txt
echo "rail_0 = 0.90" >> inl_values.txt
echo "closed_first_0 = $&closed_first_0" >> inl_values.txt
echo "closed_last_0 = $&closed_last_0" >> inl_values.txt
echo "open_first_0 = $&open_first_0" >> inl_values.txt
echo "open_last_0 = $&open_last_0" >> inl_values.txt
echo "vctrl_0 = $&vctrl_0" >> inl_values.txt
echo "sum_release_0 = $&sum_release_0" >> inl_values.txt
echo "vcm_release_0 = $&vcm_release_0" >> inl_values.txt
echo "rail_1 = 1.00" >> inl_values.txt
echo "closed_first_1 = $&closed_first_1" >> inl_values.txt
echo "closed_last_1 = $&closed_last_1" >> inl_values.txt
echo "open_first_1 = $&open_first_1" >> inl_values.txt
echo "open_last_1 = $&open_last_1" >> inl_values.txt
echo "vctrl_1 = $&vctrl_1" >> inl_values.txt
echo "sum_release_1 = $&sum_release_1" >> inl_values.txt
echo "vcm_release_1 = $&vcm_release_1" >> inl_values.txt
echo "rail_2 = 1.10" >> inl_values.txt
echo "closed_first_2 = $&closed_first_2" >> inl_values.txt
echo "closed_last_2 = $&closed_last_2" >> inl_values.txt
echo "open_first_2 = $&open_first_2" >> inl_values.txt
echo "open_last_2 = $&open_last_2" >> inl_values.txt
echo "vctrl_2 = $&vctrl_2" >> inl_values.txt
echo "sum_release_2 = $&sum_release_2" >> inl_values.txt
echo "vcm_release_2 = $&vcm_release_2" >> inl_values.txt
echo "rail_3 = 1.20" >> inl_values.txt
echo "closed_first_3 = $&closed_first_3" >> inl_values.txt
echo "closed_last_3 = $&closed_last_3" >> inl_values.txt
echo "open_first_3 = $&open_first_3" >> inl_values.txt
echo "open_last_3 = $&open_last_3" >> inl_values.txt
echo "vctrl_3 = $&vctrl_3" >> inl_values.txt
echo "sum_release_3 = $&sum_release_3" >> inl_values.txt
echo "vcm_release_3 = $&vcm_release_3" >> inl_values.txt
echo "rail_4 = 1.30" >> inl_values.txt
echo "closed_first_4 = $&closed_first_4" >> inl_values.txt
echo "closed_last_4 = $&closed_last_4" >> inl_values.txt
echo "open_first_4 = $&open_first_4" >> inl_values.txt
echo "open_last_4 = $&open_last_4" >> inl_values.txt
echo "vctrl_4 = $&vctrl_4" >> inl_values.txt
echo "sum_release_4 = $&sum_release_4" >> inl_values.txt
echo "vcm_release_4 = $&vcm_release_4" >> inl_values.txt
echo "rail_5 = 1.40" >> inl_values.txt
echo "closed_first_5 = $&closed_first_5" >> inl_values.txt
echo "closed_last_5 = $&closed_last_5" >> inl_values.txt
echo "open_first_5 = $&open_first_5" >> inl_values.txt
echo "open_last_5 = $&open_last_5" >> inl_values.txt
echo "vctrl_5 = $&vctrl_5" >> inl_values.txt
echo "sum_release_5 = $&sum_release_5" >> inl_values.txt
echo "vcm_release_5 = $&vcm_release_5" >> inl_values.txt
.endc
.end
