hushrail model block run: the integrating capacitor C2 as the integrator holds it

.include $ROOT/spice/integrator.spice

* The integrator is disabled, so the OTA's output stage is off and sum is
* parked at vcm. A small signal on vctrl then drives sum's source only
* through C2 and the OTA's off devices.
vdda vdda 0 {vdd}
vssa vssa 0 0
ven en 0 0
iref vdda ibias 10u
vcm vcm 0 0.45
vrail vrail 0 1.2
vsum sum 0 0.45
vctrl vctrl 0 dc 0.6 ac 1

xintegrator vdda vssa vrail vcm sum vctrl ibias en integrator

.control
set num_threads=1
ac lin 1 1meg 1meg
let c2 = imag(i(vsum)) / (2 * pi * 1meg)
echo "c2 = $&c2" > model_c2.txt
.endc
.end
