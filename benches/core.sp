hushrail core alone: switched capacitance seen at sum, and ring frequency, at a fixed vctrl

.option method=gear reltol=1e-4 gmin=1e-15 rshunt=1e12
.csparam half_vdd={vdd/2}
.csparam v_sum=0.45
.csparam t_settle=0.1u
.csparam periods=3
* The core settles within two ring periods of the enable. The sign-off
* corners have those and three more by 0.34 us (0.22 us at the fast corner),
* where the run first pauses. At ss and -40 C the same vctrl runs the ring
* near 1 MHz, so a run that lacks its periods goes on to twice its time, at
* most five times.
.param check_time={vdd > 1.25 ? 0.22u : 0.34u}
.csparam t_check={check_time}
.csparam extensions=5
.csparam t_limit={40 * check_time}

* supplies, and the reference diode of the bias block
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 2
* decoupling with its series resistance: an ideal 200 pF stopped transients
* with "Timestep too small ... trouble with node vdda"
cdda vdda cdda_esr 200p
resr cdda_esr 0 0.5
vssa vssa 0 0
iref vdda nbias 10u
rref vdda nbias 20meg
xmref nbias nbias vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100

* vctrl held 0.38 V below vdda, so the V-to-I has the same gate drive at
* every corner and the ring runs at 36 to 66 MHz at the sign-off corners; sum
* held at vcm, with its current sensed apart
vctrl vctrl 0 {vdd-0.38}
vsum sum_src 0 0.45
vsense sum_src sum 0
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
save v(ph0) i(vsense) v(xcore.phi1_0) v(xcore.phi2_0) v(xcore.phi1_1) v(xcore.phi2_1) v(xcore.phi1_2) v(xcore.phi2_2)
stop when time > $&t_check
tran 1n $&t_limit 0 0.25n

* rises of ph0 so far, in all and wholly after t_settle
let extension = 0
while extension < extensions
  let above = v(ph0) gt half_vdd
  let points = length(above)
  let rising = (above[1,points - 1] - above[0,points - 2]) gt 0
  let late = time[0,points - 2] gt t_settle
  let rises = mean(rising) * (points - 1)
  let late_rises = mean(rising * late) * (points - 1)
  if (rises gt periods + 2.5) and (late_rises gt periods + 0.5)
    break
  end
  let t_next = t_check * 2^(extension + 1)
  delete all
  stop when time > $&t_next
  resume
  let extension = extension + 1
end
rusage time

* whole ring periods after the core has settled, and two periods after the
* enable where the ring is slow
meas tran second_rise when v(ph0)=$&half_vdd rise=2
let t_start = t_settle
if second_rise + 1n gt t_settle
  let t_start = second_rise + 1n
end
meas tran first when v(ph0)=$&half_vdd rise=1 td=$&t_start
let rise_last = periods + 1
meas tran last when v(ph0)=$&half_vdd rise=$&rise_last td=$&t_start
meas tran charge integ i(vsense) from=$&first to=$&last
let freq_mhz = periods / (last - first) / 1e6
let c1_pf = charge / (periods * v_sum) * 1e12
echo "freq_mhz = $&freq_mhz"
echo "c1_pf = $&c1_pf"

* non-overlap of phi1 and phi2 at half the supply, both ways, in each unit
let gaps = vector(6)
let index = 0
foreach unit 0 1 2
  meas tran phi1_fall when v(xcore.phi1_$unit)=$&half_vdd fall=1 td=$&first
  meas tran phi2_rise when v(xcore.phi2_$unit)=$&half_vdd rise=1 td=$&phi1_fall
  meas tran phi2_fall when v(xcore.phi2_$unit)=$&half_vdd fall=1 td=$&first
  meas tran phi1_rise when v(xcore.phi1_$unit)=$&half_vdd rise=1 td=$&phi2_fall
  let gaps[index] = phi2_rise - phi1_fall
  let gaps[index + 1] = phi1_rise - phi2_fall
  let index = index + 2
end
let nonoverlap_ns = vecmin(gaps) * 1e9
echo "nonoverlap_ns = $&nonoverlap_ns"
.endc
.end
