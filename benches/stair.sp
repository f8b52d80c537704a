hushrail staircase: transistor monitor and 32 phase counters

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hushrail.spice

* The disabled monitor finds an operating point at ss only with a 1 TOhm
* shunt on every node.
.option rshunt=1e12

* timing in 100 MHz clock edges
* Reset rises after the enable, so copy k leaves reset at edge k+1 and every
* copy has its own window placement. Edge n rises at 15 ns + n*10 ns. Copy 0
* takes its window boundaries at input-sample edges 2 + 32*m, so the steps sit
* 1 ns after such an edge and each 48-clock level holds one whole window of
* copy 0 or of copy 16. The bank is built to qualify after one window, so
* copy k gives its first valid window on edge 68 + k. Copy 31 qualifies one
* clock after the first step, on a window that holds a single sample of the
* new level, so its flag delay is the same as if it had qualified before.
* The loop has settled at 1.10 V long before the first step. The edge-count
* figures start at settle_edge, one window before the first step and 0.65 us
* after the enable, when the wake-up is over. step_offset moves every step
* later within its clock.
.csparam step_edge=98
.csparam level_clocks=48
.csparam settle_edge={step_edge - 32}
.param step_edge=98 level_clocks=48 step_offset=0
.csparam step_offset={step_offset}
.param t_step1={15n + step_edge*10n + 1n + step_offset}
.param t_step2={t_step1 + level_clocks*10n}
.param t_step3={t_step2 + level_clocks*10n}
.param t_step4={t_step3 + level_clocks*10n}
.csparam t_stop={t_step4 + level_clocks*10n + 100n}
.param edge=1n
.csparam half_vdd={vdd/2}

* supplies and references
* An ideal supply: the 2 Ohm and 200 pF of the inl decks stop this deck at
* vdda with a timestep too small.
vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda ibias 10u
rref vdda ibias 20meg
vcm_src vcm_src 0 0.45
rcm vcm_src vcm 10k
ccm vcm 0 100p

* enable and rail staircase
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100
vrail_src rail_src 0 pwl(0 1.10 {t_step1} 1.10 {t_step1+edge} 0.95
+ {t_step2} 0.95 {t_step2+edge} 1.10 {t_step3} 1.10 {t_step3+edge} 1.25
+ {t_step4} 1.25 {t_step4+edge} 1.40)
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

.control
set num_threads=1
save v(vrail) v(xdut.vctrl) v(xdut.sum) v(rst) v(en) v(clk) v(ph14) v(ph13) v(ph12) v(ph11) v(ph10) v(ph9) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0)
tran 1n $&t_stop 0 0.25n
rusage time

* counter inputs, replayed into the phase counter bank after the run
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(rst) v(en) v(clk) v(ph14) v(ph13) v(ph12) v(ph11) v(ph10) v(ph9) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0)
echo "threshold = $&half_vdd" > phases_threshold.txt
echo "step_edge $&step_edge" > stair_steps.txt
echo "level_clocks $&level_clocks" >> stair_steps.txt
echo "levels 0.95 1.10 1.25 1.40" >> stair_steps.txt
echo "settle_edge $&settle_edge" >> stair_steps.txt
echo "step_offset $&step_offset" >> stair_steps.txt

* waveform for the datasheet, on the 1 ns grid
linearize v(vrail) v(xdut.vctrl) v(xdut.sum)
wrdata stair_wave.txt v(vrail) v(xdut.vctrl) v(xdut.sum)
.endc
.end
