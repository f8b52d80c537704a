hushrail static transfer: closed loop over seven rail levels

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hushrail.spice

* Each level is timed over one whole period, which holds six packets, from
* the first phase to rise after the level's start to its next rise. It is
* read after three periods of its own at the slowest corner, where the loop
* has closed to under 1e-3 of its step, 0.02 % of span, and the rail steps
* on 1.35 of those periods later. The first level
* waits 0.95 us after the enable, as the loop wakes from vctrl parked high. A packet counts as released when phi2 of
* the middle unit falls through 90 % of vdda, before its switch opens.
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
vrail_src rail_src 0 pwl(0 0.90 1.510u 0.90 1.511u 1.00 1.990u 1.00 1.991u 1.10
+ 2.340u 1.10 2.341u 1.15 2.635u 1.15 2.636u 1.20 2.900u 1.20 2.901u 1.30
+ 3.110u 1.30 3.111u 1.40)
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
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(vcm) v(xdut.sum) v(xdut.vctrl) v(xdut.xcore.phi2_1)
tran 1n 3.285u
rusage time

* level start times, in us after which each level is read
let starts = vector(7)
let starts[0] = 1.25u
let starts[1] = 1.85u
let starts[2] = 2.24u
let starts[3] = 2.55u
let starts[4] = 2.825u
let starts[5] = 3.05u
let starts[6] = 3.235u
* the next rail step, by which the period must have ended
let ends = vector(7)
let ends[0] = 1.51u
let ends[1] = 1.99u
let ends[2] = 2.34u
let ends[3] = 2.635u
let ends[4] = 2.90u
let ends[5] = 3.11u
let ends[6] = 3.285u
echo "levels = 7" > inl_closed.txt
let index = 0
foreach rail 0.90 1.00 1.10 1.15 1.20 1.30 1.40
  let td = starts[index]
  meas tran rise_0 when v(ph0)=$&half_vdd rise=1 td=$&td
  meas tran rise_1 when v(ph1)=$&half_vdd rise=1 td=$&td
  meas tran rise_2 when v(ph2)=$&half_vdd rise=1 td=$&td
  meas tran rise_3 when v(ph3)=$&half_vdd rise=1 td=$&td
  meas tran rise_4 when v(ph4)=$&half_vdd rise=1 td=$&td
  meas tran rise_5 when v(ph5)=$&half_vdd rise=1 td=$&td
  meas tran rise_6 when v(ph6)=$&half_vdd rise=1 td=$&td
  meas tran rise_7 when v(ph7)=$&half_vdd rise=1 td=$&td
  meas tran rise_8 when v(ph8)=$&half_vdd rise=1 td=$&td
  meas tran rise_9 when v(ph9)=$&half_vdd rise=1 td=$&td
  meas tran rise_10 when v(ph10)=$&half_vdd rise=1 td=$&td
  meas tran rise_11 when v(ph11)=$&half_vdd rise=1 td=$&td
  meas tran rise_12 when v(ph12)=$&half_vdd rise=1 td=$&td
  meas tran rise_13 when v(ph13)=$&half_vdd rise=1 td=$&td
  meas tran rise_14 when v(ph14)=$&half_vdd rise=1 td=$&td
  let first = rise_0
  let phase = 0
  if rise_1 < first
    let first = rise_1
    let phase = 1
  end
  if rise_2 < first
    let first = rise_2
    let phase = 2
  end
  if rise_3 < first
    let first = rise_3
    let phase = 3
  end
  if rise_4 < first
    let first = rise_4
    let phase = 4
  end
  if rise_5 < first
    let first = rise_5
    let phase = 5
  end
  if rise_6 < first
    let first = rise_6
    let phase = 6
  end
  if rise_7 < first
    let first = rise_7
    let phase = 7
  end
  if rise_8 < first
    let first = rise_8
    let phase = 8
  end
  if rise_9 < first
    let first = rise_9
    let phase = 9
  end
  if rise_10 < first
    let first = rise_10
    let phase = 10
  end
  if rise_11 < first
    let first = rise_11
    let phase = 11
  end
  if rise_12 < first
    let first = rise_12
    let phase = 12
  end
  if rise_13 < first
    let first = rise_13
    let phase = 13
  end
  if rise_14 < first
    let first = rise_14
    let phase = 14
  end
  meas tran last when v(ph$&phase)=$&half_vdd rise=2 td=$&td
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
