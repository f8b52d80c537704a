hushrail model agreement: whole monitor with the rail at 1.20 V, ring edges counted over 32-clock windows

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hushrail.spice

* Windows of 32 clocks of 100 MHz start on a rising clock edge (5 ns plus a
* multiple of 10 ns). The first starts 0.965 us after the enable at 20 ns.
* In a run of eight windows from 25 ns at ss_hot and ss_cold, the count,
* vctrl and sum stopped drifting by the window from 0.665 us (vctrl within
* 0.1 mV and vcm within 1 uV of their later windows), and the start is one
* window later than that. The run keeps the kit's reltol of 1e-3: at tt, two
* windows gave the same counts and vctrl within 0.05 mV of a run at 1e-4, at
* less than half the CPU.
.option rshunt=1e12
.csparam half_vdd={vdd/2}
.csparam t_first=0.985u
.csparam window=320n
.csparam windows=4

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
vcm_src vcm_src 0 0.45
rcm vcm_src vcm 1k
ccm vcm 0 100p

* enable at 20 ns, rail at 1.20 V throughout
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100
vrail_src rail_src 0 1.20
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
save v(ph14) v(ph13) v(ph12) v(ph11) v(ph10) v(ph9) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0) v(vcm) v(xdut.sum) v(xdut.vctrl)
let t_stop = t_first + windows * window + 2n
tran 1n $&t_stop 0 0.25n
rusage time

* vcm, sum and vctrl over each window
echo "windows = $&windows" > agree_values.txt
echo "t_first = $&t_first" >> agree_values.txt
echo "window = $&window" >> agree_values.txt
let index = 0
while index < windows
  let from = t_first + index * window
  let to = from + window
  meas tran vcm_mean avg v(vcm) from=$&from to=$&to
  meas tran sum_mean avg v(xdut.sum) from=$&from to=$&to
  meas tran vctrl_mean avg v(xdut.vctrl) from=$&from to=$&to
  echo "vcm_$&index = $&vcm_mean" >> agree_values.txt
  echo "sum_$&index = $&sum_mean" >> agree_values.txt
  echo "vctrl_$&index = $&vctrl_mean" >> agree_values.txt
  let index = index + 1
end

set wr_singlescale
set wr_vecnames
wrdata agree_phases.txt v(ph14) v(ph13) v(ph12) v(ph11) v(ph10) v(ph9) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0)
echo "threshold = $&half_vdd" > agree_threshold.txt
.endc
.end
