hushrail static transfer: the same core open loop at the closed loop's vctrl levels

* inl_vctrl.spice, written from the closed-loop run, sets vctrl_0 to vctrl_6,
* start_0 to start_6 (when each level is read, 100 ns after its step) and stop.
.include inl_vctrl.spice
.option reltol=1e-4 rshunt=1e12
.csparam half_vdd={vdd/2}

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
ven en_src 0 pwl(0 0 50n 0 50.1n {vdd})
ren en_src en 100
xbias vdda vssa ibias en nbias pbias bias

* vctrl held at each level from a source with 1 kOhm, as the OTA output
* would drive it, and sum held at vcm through the switches' own path
* Each level is reached by a 20 ns ramp: a 1 ns step stopped the ff_cold run
* with "Timestep too small".
vctrl_src vctrl_src 0 pwl(0 {vctrl_0} {start_1-100n} {vctrl_0} {start_1-80n} {vctrl_1}
+ {start_2-100n} {vctrl_1} {start_2-80n} {vctrl_2} {start_3-100n} {vctrl_2} {start_3-80n} {vctrl_3}
+ {start_4-100n} {vctrl_3} {start_4-80n} {vctrl_4} {start_5-100n} {vctrl_4} {start_5-80n} {vctrl_5}
+ {start_6-100n} {vctrl_5} {start_6-80n} {vctrl_6})
rvctrl vctrl_src vctrl 1k
cvctrl vctrl 0 1p
vsum sum_src 0 0.45
rsum sum_src sum 1k
csum sum 0 1.7p
xcore vdda vssa vctrl sum nbias en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 core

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
save v(ph0)
tran 1n $&stop
rusage time

let starts = vector(7)
let starts[0] = start_0
let starts[1] = start_1
let starts[2] = start_2
let starts[3] = start_3
let starts[4] = start_4
let starts[5] = start_5
let starts[6] = start_6
echo "levels = 7" > inl_open.txt
let index = 0
while index < 7
  let td = starts[index]
  meas tran first when v(ph0)=$&half_vdd rise=1 td=$&td
  meas tran last when v(ph0)=$&half_vdd rise=2 td=$&td
  echo "first_$&index = $&first" >> inl_open.txt
  echo "last_$&index = $&last" >> inl_open.txt
  let index = index + 1
end
.endc
.end
