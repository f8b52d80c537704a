hushrail model blocks: RA and RB with their disable switches, sum held at vcm

.include $ROOT/spice/integrator.spice
.option rshunt=1e12

vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda ibias 10u
rref vdda ibias 20meg
ven en 0 {vdd}
xbias vdda vssa ibias en nbias pbias bias

* The integrator is enabled with sum and vcm held at 0.45 V, so the rail
* source carries RA's current alone and the sum source RA's less RB's.
vcm vcm 0 0.45
vsum sum 0 0.45
vrail_src vrail 0 1.15
xintegrator vdda vssa vrail vcm sum vctrl pbias en integrator
cw_vctrl vctrl vssa 20f
xvi_gate vssa vctrl vdda vdda sg13_lv_pmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
set num_threads=1
dc vrail_src 0.9 1.4 0.25
rusage time
let ra_current = -i(vrail_src)
let sum_current = i(vsum)
set wr_singlescale
set wr_vecnames
wrdata resistors.txt ra_current sum_current
.endc
.end
