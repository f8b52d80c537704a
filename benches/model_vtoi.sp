hushrail model blocks: V-to-I starving current against vctrl, DC sweep

* The V-to-I as the core holds it, with its bias from the bias block, and a
* replica of a ring stage's tail device with its drain at half the supply.
* The ring's frequency per tail current held within 0.2 % from 3 to 7 uA at
* tt and within 0.3 % from 0.9 to 2.6 uA at ss_hot, but rose by 4 % from
* 4.1 down to 1.6 uA at ff_cold. The PMOS head's current did worse at tt.
.option rshunt=1e12
.csparam supply={vdd}
.csparam sweep_start={vdd-0.75}

vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda ibias 10u
rref vdda ibias 20meg
ven en 0 {vdd}
xbias vdda vssa ibias en nbias pbias bias

vctrl vctrl 0 {vdd}
xvi vdda vssa vctrl nbias en vbp vbn vco_bias

vhalf half 0 {vdd/2}
vsense_n half drain_n 0
xtail drain_n vbn vssa vssa sg13_lv_nmos w=2u l=0.26u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
dc vctrl $&sweep_start $&supply 1m
rusage time
let tail = i(vsense_n)
set wr_singlescale
set wr_vecnames
wrdata vtoi.txt tail
.endc
.end
