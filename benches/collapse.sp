hushrail rail collapse: transistor monitor and 32 phase counters

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hushrail.spice

* The disabled monitor finds an operating point at ss only with a 1 TOhm
* shunt on every node.
.option rshunt=1e12

* timing in 100 MHz clock edges
* Edge n rises at 15 ns + n*10 ns, and copy k of the bank leaves reset at
* edge k+1, so the 32 copies cover every window placement. The bank qualifies
* after one window, so every copy gives a valid flag from edge 99 on. The rail
* falls from 1.2 V to 0 V 1 ns after collapse_edge, returns to 0.95 V after
* collapse_clocks and steps to 1.2 V after the first of level_clocks.
.csparam collapse_edge=130
.csparam collapse_clocks=100
.csparam low_clocks=160
.csparam high_clocks=96
.csparam settle_edge={collapse_edge - 64}
.param collapse_edge=130 collapse_clocks=100 low_clocks=160 high_clocks=96
.param t_collapse={15n + collapse_edge*10n + 1n}
.param t_return={t_collapse + collapse_clocks*10n}
.param t_high={t_return + low_clocks*10n}
.csparam t_stop={t_high + high_clocks*10n + 100n}
.param edge=1n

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
rcm vcm_src vcm 10k
ccm vcm 0 100p

* enable and rail collapse
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100
vrail_src rail_src 0 pwl(0 1.20 {t_collapse} 1.20 {t_collapse+edge} 0
+ {t_return} 0 {t_return+edge} 0.95 {t_high} 0.95 {t_high+edge} 1.20)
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

* counter clock and reset
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst 0 pwl(0 0 22n 0 22.05n {vdd})

* phase counters
adigital [rst en clk ph14 ph13 ph12 ph11 ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0] [rst_d en_d clk_d ph14_d ph13_d ph12_d ph11_d ph10_d ph9_d ph8_d ph7_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
abank [rst_d en_d clk_d ph14_d ph13_d ph12_d ph11_d ph10_d ph9_d ph8_d ph7_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d] [c8 c7 c6 c5 c4 c3 c2 c1 c0 valid flag] bank
.model bank d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/phase_counter_bank_quick.vvp"] delay=10p

.control
set num_threads=1
save v(vrail) v(xdut.vctrl) v(xdut.sum)
tran 1n $&t_stop 0 0.25n
rusage time
echo "collapse_edge $&collapse_edge" > collapse_steps.txt
echo "collapse_clocks $&collapse_clocks" >> collapse_steps.txt
echo "levels 0.95 1.20" >> collapse_steps.txt
echo "level_clocks $&low_clocks $&high_clocks" >> collapse_steps.txt
echo "settle_edge $&settle_edge" >> collapse_steps.txt

* waveform on the 1 ns grid, to see vctrl wind up
linearize v(vrail) v(xdut.vctrl) v(xdut.sum)
wrdata collapse_wave.txt v(vrail) v(xdut.vctrl) v(xdut.sum)
.endc
.end
