hushrail static transfer: closed loop over seven rail levels

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hushrail.spice

* Each level is timed over one whole period of ph0, which holds six packets.
* It is read after three periods of its own at the slowest corner, where the
* loop has closed to under 1e-3 of its step, 0.02 % of span. The first level
* waits 1.55 us after the enable: vctrl comes down from vdda on the small
* rail current of 0.90 V, and at ss_cold the ring restarts only about 0.9 us
* after the enable. A packet counts as released when phi2 of the middle unit
* falls through 90 % of vdda, before its switch opens.
* The operating point of the disabled monitor at ss_cold converges only with
* a shunt of 1 TOhm on every node (1 pA/V, far below any current of interest).
.option reltol=1e-4 rshunt=1e12
.csparam half_vdd={vdd/2}
.csparam release_level={0.9*vdd}

* supplies and references
* vcm comes from 1 kOhm and 100 pF, so the kick of the enable has decayed to
* well under 0.05 mV when the first level is read.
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

* enable at 0.3 us, rail levels
ven en_src 0 pwl(0 0 0.3u 0 0.3001u {vdd})
ren en_src en 100
vrail_src rail_src 0 pwl(0 0.90 2.270u 0.90 2.271u 1.00 2.850u 1.00 2.851u 1.10
+ 3.270u 1.10 3.271u 1.15 3.625u 1.15 3.626u 1.20 3.945u 1.20 3.946u 1.30
+ 4.195u 1.30 4.196u 1.40)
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

.control
set num_threads=1
save v(ph0) v(vcm) v(xdut.sum) v(xdut.vctrl) v(xdut.xcore.phi2_1)
tran 1n 4.405u 0 0.25n
rusage time

* level start times, in us after which each level is read
let starts = vector(7)
let starts[0] = 1.85u
let starts[1] = 2.61u
let starts[2] = 3.1u
let starts[3] = 3.48u
let starts[4] = 3.815u
let starts[5] = 4.095u
let starts[6] = 4.32u
* the next rail step, by which the period must have ended
let ends = vector(7)
let ends[0] = 2.27u
let ends[1] = 2.85u
let ends[2] = 3.27u
let ends[3] = 3.625u
let ends[4] = 3.945u
let ends[5] = 4.195u
let ends[6] = 4.405u
echo "levels = 7" > inl_closed.txt
let index = 0
foreach rail 0.90 1.00 1.10 1.15 1.20 1.30 1.40
  let td = starts[index]
  meas tran first when v(ph0)=$&half_vdd rise=1 td=$&td
  meas tran last when v(ph0)=$&half_vdd rise=2 td=$&td
  meas tran vctrl avg v(xdut.vctrl) from=$&first to=$&last
  meas tran sum_mean avg v(xdut.sum) from=$&first to=$&last
  meas tran vcm_mean avg v(vcm) from=$&first to=$&last
  meas tran sum_release find v(xdut.sum) when v(xdut.xcore.phi2_1)=$&release_level fall=1 td=$&first
  meas tran vcm_release find v(vcm) when v(xdut.xcore.phi2_1)=$&release_level fall=1 td=$&first
  echo "rail_$&index = $rail" >> inl_closed.txt
  echo "first_$&index = $&first" >> inl_closed.txt
  echo "last_$&index = $&last" >> inl_closed.txt
  let level_end = ends[index]
  echo "end_$&index = $&level_end" >> inl_closed.txt
  echo "vctrl_$&index = $&vctrl" >> inl_closed.txt
  echo "sum_mean_$&index = $&sum_mean" >> inl_closed.txt
  echo "vcm_mean_$&index = $&vcm_mean" >> inl_closed.txt
  echo "sum_release_$&index = $&sum_release" >> inl_closed.txt
  echo "vcm_release_$&index = $&vcm_release" >> inl_closed.txt
  let index = index + 1
end
.endc
.end
