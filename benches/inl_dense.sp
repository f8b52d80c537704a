hushrail static transfer: closed loop over eleven rail levels 50 mV apart

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hushrail.spice

* Each level is timed over one whole period of ph0, which holds six packets.
* It is read after at least four periods of its own at the slowest corner,
* where the loop has closed to under 1e-4 of its step. Level lengths take
* the slowest ring as 0.85 times 6.4 MHz + 44.2 MHz/V above 0.90 V, the ss
* corners' transfer. The first level waits 1.55 us after the enable, as the
* loop wakes from vctrl parked high, which at ss_cold restarts the ring only
* about 0.9 us after the enable. A packet counts as released when phi2 of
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
vrail_src rail_src 0 pwl(0 0.90 2.270u 0.90 2.271u 0.95 3.120u 0.95 3.121u 1.00
+ 3.800u 1.00 3.801u 1.05 4.380u 1.05 4.381u 1.10 4.870u 1.10
+ 4.871u 1.15 5.300u 1.15 5.301u 1.20 5.680u 1.20 5.681u 1.25
+ 6.030u 1.25 6.031u 1.30 6.350u 1.30 6.351u 1.35 6.640u 1.35
+ 6.641u 1.40)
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
tran 1n 6.92u 0 0.25n
rusage time

* level start times, in us after which each level is read
let starts = vector(11)
let starts[0] = 1.85u
let starts[1] = 2.82u
let starts[2] = 3.56u
let starts[3] = 4.17u
let starts[4] = 4.69u
let starts[5] = 5.14u
let starts[6] = 5.54u
let starts[7] = 5.9u
let starts[8] = 6.23u
let starts[9] = 6.53u
let starts[10] = 6.81u
* the next rail step, by which the period must have ended
let ends = vector(11)
let ends[0] = 2.27u
let ends[1] = 3.12u
let ends[2] = 3.8u
let ends[3] = 4.38u
let ends[4] = 4.87u
let ends[5] = 5.3u
let ends[6] = 5.68u
let ends[7] = 6.03u
let ends[8] = 6.35u
let ends[9] = 6.64u
let ends[10] = 6.92u
echo "levels = 11" > inl_closed.txt
let index = 0
foreach rail 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40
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
  echo "vctrl_$&index = $&vctrl" >> inl_closed.txt
  echo "sum_mean_$&index = $&sum_mean" >> inl_closed.txt
  echo "vcm_mean_$&index = $&vcm_mean" >> inl_closed.txt
  echo "sum_release_$&index = $&sum_release" >> inl_closed.txt
  echo "vcm_release_$&index = $&vcm_release" >> inl_closed.txt
  let level_end = ends[index]
  echo "end_$&index = $&level_end" >> inl_closed.txt
  let index = index + 1
end
.endc
.end
