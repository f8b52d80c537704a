Design review
=============

The plan was reviewed against the specification before design work started,
by reading and calculation: ordinary operation, limits and mode changes, and
the budgets. Each finding below was worked as a concrete failing case, and
the plan was changed where the table says so. No limit of the specification
was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Staircase at ss_hot. With V0 = 0.75 V and a loop gain g of 0.8 at
       105 C, the 0.95 to 1.10 V rise comes to 46 to 51 counts after the
       step deficit, quantization and phase ripple, and the V-to-I floor.
     - serious
     - V0 = 0.78 V, 56.5 MHz/V, floor of at most 0.5 MHz, g = 1.14 at 105 C.
       The ring's V-to-I has a slope factor of 1.7 to 1.9 rather than 1.3, so
       C2 is 1.7 pF instead of 2.3 pF to keep that g. Budget
       66.1 - 8.3 - 0.5 - 6, at least 51 counts.
     - stair bench at every CI corner (``stair.min_rise_counts``): 53 counts
       at ss_hot and 55 at ss_cold on the extracted core, in the whole
       sign-off run that the README names. ``make stair-offsets`` moves the
       steps through 8 sub-clock offsets at ss_hot; its last run, on the
       extraction of the layout of commit 5fbaeab, read 50 counts at the
       worst offset (Runs outside CI, section Staircase at sub-clock
       offsets).
   * - 2
     - Staircase placement. 48-clock levels and 32-clock windows leave a whole
       window in every level only for steps on a window boundary or 16 clocks
       after one; other placements read rises as low as 35 counts.
     - serious
     - Steps sit on the window boundaries of counter copy 0, and copies 0 and
       16 are read, each level from the window wholly inside it.
     - stair bench; the placement is in the bench and in the datasheet.
   * - 3
     - Loop gain rule. The fixed-rate map (stable for g < 2) does not apply:
       dumps come every 15 ring edges and the V-to-I is exponential, so the
       dump-to-dump map contracts by e^-g and cannot ring.
     - serious
     - g is limited by the in-cycle frequency swing and the phase ripple, and
       the V-to-I stays exponential up to the in-cycle peak (about 100 MHz at
       ff_cold).
     - wake bench at every CI corner (``wake.settle_us``, 0.218 to 0.336 us
       on the extracted core). The staircase at ff_cold in the same run is
       the step there: read period by period from the phase crossings that
       its deck writes, the ring passes each new level for one period, by
       at most 1.0 % on the rising steps and 2.2 % on the falling one, and
       then stays within a band of 0.5 % peak to peak, with no ringing.
       Its shortest time between ring edges
       (``stair.min_edge_ps``, 628 ps) bounds the in-cycle peak at about
       53 MHz (30 such gaps a period), below the 66 MHz that the same core runs at ff_cold with vctrl only
       0.38 V below vdda (core bench).
   * - 4
     - Ripple SFDR at ss_hot. The log curve's open-loop HD2 at m = 0.38 is
       -20 dBc; at g = 0.8 the closed-loop HD2 is -46.8 dBc, and a 1 MHz floor
       takes it below 46 dB.
     - serious
     - g = 1.14 at 105 C, V0 = 0.78 V, floor of at most 0.5 MHz, and a spur
       budget.
     - Not built yet: the model bench and its known-answer test stand in the
       pending list.
   * - 5
     - OTA ramp error. Between dumps vctrl ramps at f C1 Vcm / C2, which needs
       an OTA input error of 4.7 mV at 80 MHz GBW. Packets leave at that error
       while RA sees the average, which bends the transfer by about 0.2 %.
     - serious
     - OTA GBW of at least 125 MHz at ss_hot with 60 degrees of margin; the
       INL budget carries the term.
     - inl bench prints the sum error at each packet release
       (``inl.sum_release_error_mv_N``) beside ``inl.closed_pct``, which is
       0.269 to 0.342 % over the corners on the extracted core. Its rise from
       0.90 to 1.40 V is within 4 % of f C1 Vcm / (C2 2 pi UGF) at tt, 14 % at
       ss_cold, 21 % under at ss_hot and 25 % over at ff_cold, with the loop
       UGF of the ota bench (INL budget, section Budget at the four
       corners).
   * - 6
     - Sum settling. At 80 MHz GBW the 30 to 39 mV dump step decays to 0.4 to
       0.9 mV within the 10 ns dump phase.
     - minor
     - Same GBW as finding 5.
     - inl bench at both crossings of ss devices with bcs passives
       (``make crossings`` on the extraction, Crossings of the
       specification's ranges): release term 0.244 % at ss_bcs_cold and
       0.361 % at ss_bcs_hot, closed-loop INL 0.335 and 0.385 % against
       0.5 %.
   * - 7
     - Model agreement. Each dump pulls sum about 3 mV below Vcm on average,
       a shift of 2.8 counts (1.1 % of span) that a model holding RA and RB
       at Vcm misses.
     - minor
     - The model takes RA and RB currents from its own sum voltage.
     - Not built yet: the model stands in the pending list.
   * - 8
     - CI time. Thirty whole-loop offset samples at four corners and the fault
       reruns take CI to about 58 minutes, and past its limit if gear
       integration doubles the cost.
     - serious
     - The offset bench holds the integrator, fc_switch and nopg only,
       clocked by the bench, at tt.
     - The README records the run time of each bench and of one whole run
       (34 minutes on 8 cores, most of it the INL bench at ff_cold).
   * - 9
     - Flag delay. The flag changes once per window, so its worst delay is
       the clocks to the next window, plus 32, plus latency: 66 or more with
       a threshold within 25 mV of the 0.95 V code.
     - serious
     - Threshold at the 1.00 V code (119) in the bench; the delay is taken
       over all 32 window placements.
     - stair bench with 32 counter copies (``stair.flag_clocks``): 59 clocks
       at tt.
   * - 10
     - False brown-out. Without an enable in the counter, brownout is high
       while the monitor is off and for 60 to 100 clocks after every enable,
       and the first window counts phantom toggles from a reset register.
     - serious
     - en passes a synchroniser; code_valid and brownout stay low for 8
       windows after reset and after en rises; the first sample only loads.
     - wake bench with the counter (``wake.flags_raised``, none at any
       corner). The logic bench and the Icarus reset test are not built
       yet.
   * - 11
     - Disabled ring. With both starving devices off, an odd ring has no
       stable state: nodes crawl through mid-rail and the start depends on
       rounding.
     - serious
     - NAND stage, enable in one position, starving devices fully on while
       disabled, so the ring is a static chain that stage 0 holds.
     - wake bench starts from an operating point with en low and no ``.ic``;
       the disabled current is taken from the transient, and every ring node
       rests within 0.02 mV of a rail (``wake.ring_rest_mv``).
   * - 12
     - Current into vcm. Holding sum at vcm while the rail still drives RA
       pushes 2 to 9 uA into the reference, a 56 mV shift through 10 kOhm.
     - minor
     - RA and RB are switched off while disabled, and sum is then held at
       vcm with no DC current. Benches feed vcm through 10 kOhm and 100 pF.
     - wake bench prints ``wake.vcm_excursion_mv``: at most 0.44 mV.
   * - 13
     - Windup after a rail collapse. Below V0 the integrator drives vctrl to
       vdda, and crossing the V-to-I's dead zone back takes 35 to 80 clocks.
     - minor
     - A clamp holds vctrl a little above the ring's turn-on. None is in
       the design yet: the clamps across C2 that meet the collapse could not
       be shown idle in normal operation (finding 42). While disabled, vctrl
       is parked at vdda.
     - ``make collapse`` at ss_hot and ff_cold (Runs outside CI, section
       Rail collapse): without a clamp the worst window 32 clocks after the
       return is 20.05 % of span off at ss_hot and 7.10 % at ff_cold, on
       the extraction (2026-12-23), against 1 %.

The headroom of the PMOS input pair at Vcm = 0.45 V and of the sum switches
at ss, 1.08 V and -40 C was not shown as a fault for lack of threshold data;
ss_cold is a CI corner, so every transistor run there covers it.

Review of the first cut
-----------------------

The first transistor cut was read as at a design review: its netlists, the
figures of a whole sign-off run on a clean clone, and the waveforms of the
staircase and of a run at ss_cold with the rail at 1.40 V.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The INL bench measured a settling tail. vcm, fed through 10 kOhm and
       100 pF, was still 0.27 to 2.08 mV high at the first level and decayed
       through the ascending levels, worth up to 0.30 % of span at ff_cold.
     - serious
     - vcm comes through 1 kOhm and 100 pF in every bench, which the
       datasheet states as the source vcm needs, and every level is read
       after the loop has settled; a level at 1.15 V is added.
     - inl bench prints ``inl.vcm_error_mv_N`` at every level and
       ``inl.vcm_error_max_mv``.
   * - 15
     - OTA ramp error. The sum error at packet release moved by 3.0 to
       4.3 mV over the range, within 15 % of f C1 Vcm / (C2 2 pi UGF), a
       quadratic bow of 0.17 to 0.24 %.
     - serious
     - The nulling resistor moves the OTA's zero into the left half plane
       (8 to 13 % more loop bandwidth at 64 degrees or more), and C2 grows
       to 1.85 pF, as far as g at 105 C allows.
     - inl bench prints the split of the INL by mechanism
       (``inl.budget_*_pct``); the budget table is in the INL budget
       document.
   * - 16
     - Packet transient. A packet of C1/2 pulled sum down by 120 to 200 mV
       and left unsettled at ss_cold and 1.40 V, and vctrl swung 0.43 to
       0.72 V within a half period.
     - serious
     - C1 is split into three units on ring nodes five stages apart, so a
       packet of C1/6 leaves every five ring edges; reviewed below
       (findings 34 to 38).
     - inl bench, release error per level (``inl.sum_release_error_mv_N``).
   * - 17
     - Counter headroom unknown: a phase that toggles twice between samples
       reads as none, so the toggle count cannot show aliasing.
     - serious
     - The staircase bank counts every phase edge between clocks from the
       phases themselves.
     - stair bench rows ``stair.max_edges`` (at most 14) and
       ``stair.lost_edges`` (0), and ``stair.min_edge_ps`` printed: 9 to 13
       edges, none lost, 684 ps at least, over the four corners.
   * - 18
     - Range margin of 1.6 %: 44.30 MHz at 1.40 V at ff_cold against 45.
     - minor
     - C1 grows by 4.4 %.
     - inl bench, ``inl.f_1v40_mhz``: 40.97 MHz at ff_cold on the extraction
       in the whole sign-off run that the README names; 38.97 and 38.67 MHz
       at the two crossings of ss devices with bcs passives, also on the
       extraction (``make crossings``).
   * - 19
     - Sign-off cost. 191 CPU-minutes for half the specification.
     - serious
     - The open ring runs apart from the closed loop at its measured vctrl,
       each level is read over one whole period after three of its own
       (the open ring's from the first phase to rise), the staircase copies qualify
       after one window and the first step comes one window after the last
       copy leaves reset, and the wake-up run starts 0.3 us before the
       enable. The staircase and wake-up decks replay their counter inputs
       into the counter bank after the run, so they keep ngspice's own
       truncation tolerance. The open ring settles 40 ns after each vctrl
       ramp, and a stopped inl deck is paused and resumed before its stop
       instead of run again from the start.
     - .ci/run prints its total CPU time; the README lists each run's:
       116.0 CPU minutes for the whole run of commit a2a3542 with the core
       on its extraction, the longest run 18.0 minutes.
   * - 20
     - The INL bench's operating point at ss_cold converged only by
       ngspice's transient fallback.
     - minor
     - A 1 TOhm shunt on every node (``rshunt``) in the benches that start
       disabled; the supply ramp is gone.
     - inl, stair and wake benches at ss_cold.
   * - 21
     - Power was taken with the rail at 1.2 V, where the ring draws less
       than at 1.40 V.
     - minor
     - The wake bench steps the rail to 1.40 V after the wake-up and takes
       the power there.
     - wake bench, ``wake.power_uw``.
   * - 22
     - Leaf schematics are device grids with labels on every pin.
     - minor
     - Not done yet: the redrawn leaves stand in the pending list.
     - none yet

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 48

   * - No.
     - Failing case
     - Severity
     - Change
   * - 23
     - CPU caps of the drawn core, the model and the flow exceeded 180
       CPU-minutes.
     - serious
     - 140 CPU-minutes for this step's work, at most 40 more for the model,
       logic and flow; .ci/run prints its total.
   * - 24
     - A toggle limit of 13 cannot hold at ff_cold, and a toggle count cannot
       show aliasing.
     - serious
     - Edges counted from the phases: at most 14 a clock, none lost.
   * - 25
     - A smaller C1/C2 lowers g, and HD2 grows as 1/g.
     - serious
     - g at 105 C held at 1.14 or more; C2 is 1.85 pF for g = 1.18.
   * - 26
     - INL at the crossings of ss devices with bcs passives is the worst
       case of the ramp error.
     - serious
     - inl and stair benches run at both crossings (``make crossings``).
   * - 27
     - The collapse run as first written could not decide.
     - minor
     - 32 copies, worst placement, windows from 32 clocks after the return,
       at ss_hot and ff_cold (``make collapse``).
   * - 28 to 33
     - Model, ripple record and logic bench details.
     - minor
     - Carried to the model and logic work, not built yet.

Review of the three feedback units
----------------------------------

The change to three feedback units was reviewed by one reader who had only
the specification and the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 34
     - Settling time drops from half a period to a sixth, less the
       non-overlap. At ss_hot and 1.40 V about 5 ns remain, and a residue of
       2 to 3 mV at release costs up to 0.4 % of INL if sum overshoots.
     - serious
     - The non-overlap is kept short (nopg delay devices at L = 0.2 um) and
       the phase lines short in the layout, and the release error is watched
       per level.
     - inl bench, ``inl.sum_release_error_mv_N`` and
       ``inl.budget_release_pct`` at every corner: 0.24 to 0.37 % on the
       schematic, 1.26 % at ss_hot on the first drawn core, 0.345 % at
       ss_hot on the reworked core's extraction.
   * - 35
     - The longest run grows with a seventh level and three times the
       switching events.
     - serious
     - Levels sized by the loop's own settling and the open ring in its own
       deck.
     - README run times.
   * - 36
     - The staircase budget was not recomputed for the 4.4 % larger C1:
       48.9 counts at ss_hot with the old sampling term.
     - minor
     - The sampling term shrinks with a packet every five edges; the smallest
       rise is measured.
     - stair bench at ss_hot; ``make stair-offsets``.
   * - 37
     - Power of two more nopgs is not budgeted: about 15 to 38 uW more.
     - serious
     - Measured at a 1.40 V rail.
     - wake bench, ``wake.power_uw`` on the schematic: 258.6 uW in a run at
       tt with the 75 um second-stage load, 236.9 uW with 60 um in the whole
       sign-off run.
   * - 38
     - The offset bench clocked the switched capacitor from one clock, and
       the stair threshold and the design table used the old line.
     - minor
     - The offset bench drives three clocks a third of a period apart; the
       threshold and the line follow the new C1.
     - offset and stair benches.

Review of the drawn core
------------------------

The landed core was read as at a design review: a whole sign-off run on a
clean clone of commit 6e1cf9c, the extracted netlist, the decks and plots,
and the sign-off benches run on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 39
     - The rows held on the extracted core ran on its SPICE level, because
       ngspice stopped on the extraction with a timestep too small at vdda.
       At ff_cold the internal step had grown to 1 ns while ring nodes
       switched, and no option or shunt removed the stop.
     - serious
     - Every transient deck gives tran a largest step of 0.25 ns, and every
       bench that holds the core runs on its extraction.
     - inl, stair and wake benches on the extraction at every corner in the
       whole sign-off run that the README names, each on its first attempt:
       closed-loop INL 0.308, 0.332, 0.269 and 0.342 % at tt, ss_cold,
       ss_hot and ff_cold. The collapse deck outside CI still stopped at
       ff_cold (finding 42).
   * - 40
     - Power at tt was 243.0 uW against 250, the OTA taking 101.7 uW, so
       any added switching load fails the row.
     - minor
     - The datasheet splits the power by block, and changes are checked
       against the split.
     - wake bench at tt on the extraction in the whole sign-off run that
       the README names (``wake.power_uw``, 241.6 uW);
       ``make power`` splits it by block (Runs outside CI, section Analog
       power by block).
   * - 41
     - The nopg non-overlap is 0.33 to 0.35 ns at ff_cold on the extraction,
       under the 0.5 ns of the plan, and no bench held it.
     - minor
     - The core bench prints it at every corner.
     - core bench, ``core.nonoverlap_ns`` (signoff/core.toml), in the whole
       sign-off run that the README names: 0.472 ns at tt, 0.768 ns at
       ss_hot and 0.309 ns at ff_cold on the extraction, the shortest of
       both edges in the three units at half the supply.
   * - 42
     - The vctrl clamp was dropped for stops that finding 39 may explain.
       Without it the code is 20 % of span off 32 clocks after a rail
       collapse at ss_hot.
     - minor
     - The clamp retried with the largest step in place.
     - ``make collapse`` and the inl bench at every corner, on the
       extraction with the largest step (Design failures, and the vctrl_clamp
       row of the pending list): a clamp met the collapse at both corners
       (0.47 and 0.42 % of span) without a stop, but its closed-loop INL
       differs from the run without it by up to 0.027 % of span at ff_cold,
       more than the 0.02 % taken as the sign of an idle clamp, so it is not
       built in. The collapse deck without a clamp still stops at ff_cold,
       so the largest step makes those stops rarer without removing them.
   * - 43
     - The crossings ran on the core before its rework.
     - minor
     - Rerun on the extraction.
     - ``make crossings`` on the extraction with the largest step, on
       commit cba6fb7 (Crossings of the specification's ranges): every row
       with a limit met at the five crossings, and every bench giving its
       figure at each of them. The core bench runs on until it holds three
       ring periods where the ring runs near 1 MHz, and the offset bench
       starts again from a low vctrl where vctrl rises into vdda.
   * - 44
     - The staircase plot's lower panel had a time axis to 1.4e6 us and no
       rail trace, and the datasheet had no plot of the INL against the
       rail.
     - minor
     - The plot reads its own columns, and the transfer plot shows the
       closed- and open-loop error against the rail at every corner.
     - ``make plots`` from the whole sign-off run that the README names.
