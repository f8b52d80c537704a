* hushrail ota bench: integrator loop broken at the OTA output, .ac

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
ven en_drive 0 {vdd}
ren en_drive en 1k
ibench vdda ibias 10u
rbench vdda ibias 10Meg
xbias vdda vssa ibias en nbias pbias bias

* vcm from the bench
vcm_drive vcm_drive 0 0.45
rcm vcm_drive vcm 10k
ccm vcm 0 100p

xota vdda vssa vcm sum out pbias en ota

* summing node, as in the integrator
vrail rail 0 1.15
xra rail sum vssa rppd w=0.5e-6 l=157.3e-6 b=0 m=1
xrb sum vssa vssa rppd w=0.5e-6 l=214.4e-6 b=0 m=1
* one C1 unit of each of the three feedback units is on sum at any time
xc1a sum vssa cap_cmim w=7.25e-6 l=7.25e-6 m=1
xc1b sum vssa cap_cmim w=7.25e-6 l=7.25e-6 m=1
xc1c sum vssa cap_cmim w=7.25e-6 l=7.25e-6 m=1
csum sum 0 60f

* C2 closes the loop from the test node
xc2 ret sum cap_cmim w=35.1e-6 l=35.1e-6 m=1

* output load: V-to-I input device, wire, and a replica of C2 into a copy of sum
xvtoi vssa out vdda vdda sg13_lv_pmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
cwire out 0 20f
xc2r out sumr cap_cmim w=35.1e-6 l=35.1e-6 m=1
xrar rail sumr vssa rppd w=0.5e-6 l=157.3e-6 b=0 m=1
xrbr sumr vssa vssa rppd w=0.5e-6 l=214.4e-6 b=0 m=1
xc1ar sumr vssa cap_cmim w=7.25e-6 l=7.25e-6 m=1
xc1br sumr vssa cap_cmim w=7.25e-6 l=7.25e-6 m=1
xc1cr sumr vssa cap_cmim w=7.25e-6 l=7.25e-6 m=1
csumr sumr 0 {60f+cin}
.param cin=50f

* DC servo in place of the switched capacitor
* It holds out near vdd-0.35 V, where vctrl sits in the closed loop. Its 1e9 s
* low pass leaves it open at every frequency of the .ac sweep, and its current
* is limited to keep the operating point search away from a gate far above vdda.
rflt out flt 1G
cflt flt 0 1
vtarget target 0 {vdd-0.35}
bservo 0 sum i=20u*tanh((v(flt)-v(target))/0.05)
.nodeset v(sum)=0.45 v(out)={vdd-0.35}
eret ret0 0 flt 0 1
vtest ret ret0 dc 0 ac 1

.control
set num_threads=1
save out sum vcm ret
op
print v(out) v(sum) v(vcm)
ac dec 100 10 10g

* loop gain and OTA open-loop gain
* scripts/ota.tcl takes the unity crossings and the phase margin from these.
let loop = -v(out)/v(ret)
let ota = v(out)/(v(vcm)-v(sum))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let ota_mag = mag(ota)
let f = real(frequency)
wrdata ota_ac.txt loop_mag loop_phase ota_mag
.endc
.end
