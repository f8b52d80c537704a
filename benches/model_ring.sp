hushrail model blocks: the open ring at vctrl levels from the in-cycle peak down

* ring_levels.spice, written by the model bench, holds the vctrl source with
* its levels and 20 ns ramps, start_0 onwards (when each level is read) and
* stop. The run keeps the kit's reltol of 1e-3. Against 1e-4 at tt, that
* moved the frequency by 0.06 % at 11 and 22 MHz and by 0.4 % at 44 and
* 85 MHz, at 40 % of the CPU.
.include ring_levels.spice
.option rshunt=1e12
.csparam half_vdd={vdd/2}

* supplies and references, as in the open loop of the inl bench
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 2
* decoupling with its series resistance: an ideal 200 pF stopped transients
* with "Timestep too small ... trouble with node vdda"
cdda vdda cdda_esr 200p
resr cdda_esr 0 0.5
vssa vssa 0 0
iref vdda ibias 10u
rref vdda ibias 20meg
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_src en 100
xbias vdda vssa ibias en nbias pbias bias

* vctrl from vctrl_src through 1 kOhm, as the OTA output would drive it, and
* sum held at vcm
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
save v(ph14) v(ph13) v(ph12) v(ph11) v(ph10) v(ph9) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0)
tran 1n $&stop 0 0.25n
rusage time
set wr_singlescale
set wr_vecnames
wrdata ring_phases.txt v(ph14) v(ph13) v(ph12) v(ph11) v(ph10) v(ph9) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0)
echo "threshold = $&half_vdd" > ring_threshold.txt
.endc
.end
