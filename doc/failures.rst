Design failures
===============

Each entry is a failure met while building hushrail, with its cause and the
fix that was kept.

OTA bench found a false operating point
  The first DC servo of the OTA bench was a linear controlled source. The
  operating-point search settled with sum near 23 V, where gate tunnelling fed
  the tail. The servo is now a tanh-limited current with a ``.nodeset`` at the
  expected point.

OTA local bias starved at ss_cold
  An NMOS enable switch in the OTA's local bias passed 2.9 uA of the intended
  5 uA at ss, 1.08 V, -40 C. The switch is now a PMOS at vdda.

Half-unit PMOS mirror ran 30 % high at ff_cold
  A 2u/2u PMOS copy of the 4u/2u pbias unit carried 30 % more than half the
  unit current at ff, 1.32 V, -40 C, from channel-length modulation at a
  different drain voltage. Half currents are now made by stacking two unit
  devices. The OTA tail still spreads by about 1.27 times over the corners.

OTA gain and ss_hot bandwidth short of the plan
  A self-cascoded second stage gave 62 to 71 dB of gain but cut the phase
  margin to 31 to 48 degrees, and a tail large enough for 125 MHz at ss_hot
  left 57 degrees at ff_cold. The first cut keeps the simple stage: 52 to
  58 dB and 116 MHz at ss_hot, with at least 61 degrees everywhere. The
  phase margin is the specification's row; gain and GBW are budgets of the
  plan, still open.

Two probes in one deck lost their inputs
  A deck with two d_cosim instances on Icarus reported "mismatched
  XSPICE/co-simulator input counts: 1/0" for the second, because ngspice
  hosts one Icarus simulation a run. Every deck now has exactly one
  cosimulated module: the counter bank logs the ph0 edges itself, and the INL
  probe takes both rings.

Counter copies 0 and 1 shared one window placement
  The staircase bench released the bank's reset before the enable reached
  the counters, so copies 0 and 1 both waited for the enable synchroniser and
  closed their windows on the same clock. The reset now rises after the
  enable, and copy k's windows close on edge 36 + k + 32 m.

Non-overlap delay line too long
  The first nopg delay line, four inverters at L = 1 um, gave 1.85 ns of
  non-overlap at tt and 1.2 ns at ff_cold, which wastes most of a 5 ns phase
  at 100 MHz. It is now two inverters at L = 1.2 um: 0.62 ns at ff_cold and
  1.5 ns at ss_hot.

Empty switches injected 2.3 % of the packet
  With 4 um empty switches on C1a and C1b the charge taken from sum per
  period was 2.3 % above C1 x 0.45 V at tt. At 2 um it is 0.07 % above at tt,
  and within -1.2 % to +0.9 % over the corners, flat with frequency to
  0.03 %, so it moves the slope and not the INL.

PMOS sum switches do not conduct at Vcm
  A 10 um PMOS switch measured 30.6 kOhm at tt and 1.5 MOhm at ss_cold with
  0.45 V at both ends, so the sum switches are NMOS alone (8 um, about
  1.1 kOhm at ss_cold). phi1b and phi2b drive only the half-size dummies.

Trapezoidal integration stopped the INL bench
  To cut CPU time the benches ran with method=trap at reltol = 1e-3. The INL
  bench stopped at tt with "Timestep too small ... trouble with node vdda"
  at the first rail step, 1.69 us into the run. Every bench now runs gear
  integration at reltol = 1e-3, which costs about 1.7 times the CPU of trap.

A second transient in the INL bench stopped
  The open-loop part first ran as a second ``tran`` after the closed loop,
  with the ring's vctrl altered to the measured levels. It stopped with
  "Timestep too small ... trouble with node vdda" 1 us into the second run,
  although the same open-loop run alone passed; the closed loop's
  measurements had also gone with the first run's plot. The open ring now
  runs beside the closed loop in one transient, at a filtered copy of its
  vctrl.

Operating point failed at ss_cold
  At ss, 1.08 V and -40 C the staircase and INL benches found no operating
  point: gmin stepping, source stepping and the transient start all failed
  with "trouble with node vdda". The same deck converged at once with gmin
  lowered from the default 1e-12 S to 1e-15 S, which is now set for every
  bench. The leakage currents at -40 C are far below what the default gmin
  adds at the disabled circuit's high-impedance nodes.

The open-loop ring stopped the INL transient at ff_cold
  With the open-loop ring following the closed loop's vctrl from the start,
  the INL bench stopped at ff_cold with "Timestep too small ... trouble with
  node vdda" about 1 us in, with either a controlled source or a 1 MOhm
  probe as the link, and ran through at reltol = 1e-4 at 2.3 times the CPU.
  With vctrl held at a fixed 1.0 V the same deck ran through. The open ring
  is now enabled only at 1 us, once the closed loop has settled.

The INL bench found no operating point at ss_cold
  Two disabled cores at full supply gave no operating point at ss, 1.08 V,
  -40 C even with gmin at 1e-15 S, and at ff_cold the closed loop alone gave
  none either. The INL bench now ramps vdda and the reference current up
  from zero over 50 ns, where the operating point is trivial, and enables the
  monitor at 120 ns.

The INL transient at ff_cold stopped again
  With the open ring started at 1 us, the ff_cold INL run stopped with
  "Timestep too small ... trouble with node vdda" at 4.95 us instead, in the
  1.20 V level. The INL bench now runs at reltol = 1e-4, which ran a 1.2 us
  test of the failing ff_cold deck through, at about 2.3 times the CPU.

The first vctrl clamp could not hold vctrl
  The integrator's first clamp was a PMOS follower whose gate sat one
  source-gate drop below a replica of the V-to-I input at the ring's turn-on
  current. When the rail falls below V0 the follower must sink the OTA's
  whole output pull-up current, tens of uA, and at the sizes tried that put
  vctrl some 0.2 V above the turn-on, near vdda at tt, so it did not limit
  the windup. The clamp was taken out of this cut; vctrl is parked at vdda
  while disabled, and the clamp stands in the pending list.

INL read too high at reltol = 1e-3
  At ss_cold the INL bench gave 0.67 % of span at reltol = 1e-3 and 0.46 to
  0.49 % at 1e-4 with the same circuit, so the looser tolerance was
  measuring its own integration error. The INL bench keeps 1e-4.

Disabled monitor found no operating point at ss_cold
  With the supply at its full value from the start and the monitor disabled,
  the closed-loop INL deck found no operating point at ss, 1.08 V, -40 C:
  gmin stepping, source stepping and the transient start all failed, as the
  supply ramp had only hidden behind ngspice's transient fallback. A shunt
  of 1 TOhm on every node (``.option rshunt=1e12``, 1 pA/V) lets the
  operating point converge at once, and the benches that start disabled now
  set it in place of the ramp.

Three feedback units cost the offset bench five times its CPU
  With C1 split into three units, each with its own nopg, the offset bench
  took 41 to 58 s a mismatch sample instead of 8 s: six clock edges a period
  instead of two, each a burst of short steps through a nopg. Its two
  averaging windows are now two periods long and eight periods apart, which
  still averages whole periods of the six-packet cycle.

Three feedback units left a sixth of a period to settle
  Splitting C1 into three units cut each dip at sum to a third, but each
  release now comes a sixth of a period, less the non-overlap, after the last
  dip. On the first drawn core the release error at ss_hot and 1.40 V rose to
  7.8 mV and the INL to 1.0 % of span. The nopg delay devices went from
  L = 1.2 um to 0.5 um, the phase lines were shortened in the layout, and
  the release error is printed per level by the inl bench.

The first drawn core's wiring tripled the estimates
  The first layout put NMOS and PMOS of every block in one long row with its
  nets on tracks above, so ring nodes carried 33 fF, phase lines 60 to
  97 fF and the nopg's inner nodes 21 to 27 fF. The non-overlap grew from
  1 ns to 3 ns at tt and the analog power to 393 uW against 229 uW on the
  schematic. The layout was compacted in steps, last to row cells with the
  rails and biases under the devices and joined source and drain lines
  (ring nodes 8 to 11 fF, phase lines 10 to 21 fF), and the rows stay on the
  core's SPICE level with estimated wire loads (next entry).

The compacted core's inner nets carry no estimate
  With every net that carries an estimated wire load at or near its
  estimate, the extraction still read 254.9 uW at tt against 250 and 0.537 %
  INL at ss_hot: the nopg, phase-buffer and NAND inner nodes and the phase
  outputs, which the schematic leaves bare, add about 0.65 pF that switches
  every ring period. Spacing their tracks took 10 uW off an earlier 264.9 uW;
  routing the nopg's NAND and delay outputs on metal5 between the two ends of
  the row made them heavier, not lighter. The closed-loop INL deck also
  stopped at tt on the extraction, and on the SPICE level without wire
  loads, with "Timestep too small ... trouble with node vdda" near 1 us, and
  ran only on its trtol retry (Runs outside CI).

The drawn C1 units came out 6 % large
  The six 85.6 fF units measured 0.548 pF at tt on the extraction, 6 % above
  0.514 pF, from their top-plate wiring and the coupling to their own clock
  line. The units are now 7.25 um square, and the leaf carries the measured
  top-plate wiring as an estimated load that the LVS netlist leaves out.

An ideal decoupling capacitor stopped the transients
  With estimated wire loads added to the core, the INL deck stopped with
  "Timestep too small ... trouble with node vdda" at three of four corners,
  at a time that moved with any change of the circuit. A 0.5 Ohm series
  resistance in the 200 pF decoupling capacitor ran the same decks through,
  and every bench now has it. The INL bench also runs a deck that still
  stops once more at trtol = 1.

Power at a 1.40 V rail was over the limit
  Measured with the rail at 1.40 V, where the ring draws most, the analog
  power at tt was 258.6 uW against 250. The OTA's second-stage load went from
  75 um to 60 um, which saves 12 uA for 62 degrees of phase margin at ff_cold
  instead of 64, and the power is 244 uW.

The first INL level was read before the loop had woken
  With C2 at 1.85 pF the loop needs more than 0.7 us after the enable to come
  from vctrl parked at vdda to within 1e-3 of its level, and the first level
  read 0.17 MHz low at ss_hot (0.66 % of INL). The first level is now read
  0.95 us after the enable.

A 1 ns vctrl step stopped the open ring at ff_cold
  The open-loop run stepped vctrl between levels in 1 ns and stopped with
  "Timestep too small" at the first step at ff_cold. The levels are now
  reached by 20 ns ramps, at reltol = 1e-4.

Layout rules met on the way
  The kit's generator put the gate contact of devices narrower than 0.6 um
  too close to their source and drain contacts (fixed with a larger
  gate-to-contact distance), 0.2 um metal2 lines counted as wide lines
  (kept 0.26 um apart), abutted MIM bottom plates put the top plates under
  TM1.b's 1.64 um (pitch raised by 0.3 um), and long PMOS groups with one
  well tie broke the latch-up rules (ties at both ends and the middle).

Windup after a rail collapse
  With the rail at 0 V for 1 us the integrator winds vctrl up to vdda, and
  the ring stays at its floor for 40 to 60 clocks after the rail returns.
  The first window 32 clocks after the return reads 25 % of span off at
  ss_hot and 9 % at ff_cold. The vctrl clamp that must remove this is not
  built yet.

Stopped runs came back at ss_cold
  In the whole sign-off run the staircase stopped twice and the closed loop
  once at ss_cold on a timestep too small, with the series resistance of the
  decoupling in place. The long benches now run through a command bench that
  runs a stopped deck again with gmin at 1e-12 S, then with looser absolute
  tolerances, then at trtol = 1. The retried numerics are not identical: the
  INL at ss_cold read 0.43 % after a gmin retry and 0.37 % after a trtol
  retry.

Counter cosimulation halved the timestep
  The staircase and wake-up decks ran the counter bank inside ngspice through
  adc_bridge and d_cosim. ngspice lowers the truncation tolerance trtol from
  7 to 1 in any deck that holds an XSPICE device, so these decks took twice
  the timepoints of the same circuit alone, and at trtol = 7 with the bridges
  in place they stopped on a timestep too small with no node named. The bank
  drives nothing back into the circuit, so the decks now write the crossings
  of rst, en, clk and the 15 phases, and the bank replays them in Icarus
  after the run (``benches/cosim/phase_replay.sv``). The crossing times are
  interpolated between timepoints instead of taken at the first timepoint
  past the threshold.

Decoupling network stopped the faster decks
  Without the bridges, the staircase and wake-up decks at trtol = 7 stopped
  within 0.5 us on a timestep too small at vdda, as long as vdda came through
  2 Ohm with 200 pF and 0.5 Ohm to ground. Both decks now take vdda from an
  ideal source. The inl decks keep the network, because their operating point
  at ss_cold converges only with it.

Closed loop read too soon after its settling
  Timing each closed-loop level from the first phase to rise after its start,
  instead of from ph0, let the rail step 1.35 slowest periods after the read
  began and cut 0.52 us from the run. The INL rose from 0.376 to 0.411 % at
  ss_hot and read 0.465 % at ss_cold (inl bench, 2026-12-22), most likely
  because the read began about half a period sooner after the settling on
  average; that cause was not isolated by a further run. The closed loop
  keeps its ph0 timing. The open ring, which has no loop to
  settle, keeps the first-phase timing.

A vctrl clamp that made the long decks stop
  A clamp across C2 was tried: a replica of the V-to-I input device on vctrl
  against a reference of 12 to 23 nA, gating a 2 um PMOS from vctrl to sum.
  In ``make collapse`` it met the recovery criterion, 0.46 % of span at
  ss_hot and 0.31 % at ff_cold against 20.07 and 6.86 % without it, and it
  moved the phase margin by 0.3 degrees and the INL by a few hundredths of a
  percent. But the closed loop at tt and ss_hot and the wake-up at tt then
  stopped on a timestep too small with every retry but trtol = 1, and in
  short decks 8 of 11 clamp variants stopped against 1 of 8 perturbed decks
  without it. The cause was not found, so the clamp is not in the design and
  its row stays pending.

Replayed decks still stop at ibias
  At trtol = 7 the staircase and wake-up decks stop now and then on a
  timestep too small at ibias, most often at tt, at a time that moves with
  any change of the options (a compliance-limited reference source stopped
  at the same time, a capacitor on ibias moved the stop). The cause is not
  found. The command bench runs a stopped deck again at trtol 5, with gmin at
  1e-12 S, at trtol 3 and last at trtol 1; in the whole CI run of commit
  02a7c5e the staircase needed three attempts at tt and two at ff_cold, and
  the wake-up two at tt.

  Further runs by hand on the staircase and wake-up decks at tt (ngspice 45,
  2026-12-22) narrowed it down without finding the cause. A stop is exactly
  reproducible: the staircase deck stopped at 2.32561 us in every run with
  the same options. The named node is not where the trouble is. It is the
  first node of the deck that no source holds (vdda in the inl decks), and
  with the enable switch of the bias block replaced by a resistor, 1 pF on
  ibias, no rshunt, gmin at 1e-13 S, vntol at 1e-7 V, ngspice's KLU solver,
  no bench clock, or a pivot ratio of 1e-2, the decks still stopped, at
  other times and once at another node (enb). Pausing the transient at or
  just before the last good timepoint and resuming it always got past that
  stop, so the failure lies in ngspice's step history and not in the
  circuit's state. For the replayed decks a retry built on that (pause and
  resume before each stop so far) was tried and dropped: the wake-up deck
  at tt then stopped again at 0.84 and 1.69 us, about once a microsecond of
  enabled time, and the retries cost as much as the trtol 5 retry they would
  replace, so their ladder of changed options stays. The inl decks stop far
  less often, and there the pause and resume is now the first retry, because
  it keeps the run's own options. The closed loop at ss_cold, which stopped
  at 1.49 us, read 0.380 % INL resumed (458 s) against 0.432 % on the gmin
  retry of the CI run of commit 02a7c5e (682 s with the stopped run), and
  0.381 % at reltol 1e-5 (902 s), so most of the difference was the gmin
  change and not the circuit.

Open ring settling after each vctrl step
  The open ring was given 80 ns after each 20 ns vctrl ramp. With 20 ns the
  level after the first large step read 1.1 % slow at tt, and with 40 ns
  0.25 % slow, the other levels within 0.05 % (open-loop INL 16.76 % against
  16.72 %). The bench now settles 40 ns, which is a quarter less simulated
  time for a figure that is only printed.

Offset read with the old C2
  The offset measurement turned the drift of vctrl into rail millivolts with
  C2 at 1.7 pF after C2 had become 1.85 pF, so it read 8 % low. It now uses
  1.85 pF.

Phase buffer well too close to the next stage's
  Moving the phase buffer's second and output inverters to the left end of
  the stage cell put their NWell 0.55 um from the well at the right end of
  the stage (or V-to-I) on the left, under the 0.62 um of NW.b, at 14 places.
  The stage's well now starts 0.15 um further in.

Regrouped nopg lengthened its phase lines
  Placing the nopg's gates in signal order, with the phase ports between the
  two drivers, cut its inner nodes from 311 to 208 fF over the three units,
  but the ports moved from three quarters of the row to its middle, and the
  phase lines of the two units beside the switches grew by 27 fF in all.
  Putting each phase's level away from its complement's took back part of
  it, because a phase and its complement switch together in opposite
  directions.

Inner-node estimates took the schematic to the power limit
  With the inner nodes of the leaves and the phase outputs given estimates
  from the reworked core's extraction, and the phase lines still at the
  30 fF estimate, the wake bench on the SPICE level read 249.9 uW at tt
  against 250. The extraction measures 14.0 to 19.3 fF on the phase lines,
  so their estimate is now 20 fF, and the SPICE level reads 244.1 uW.

Closed loop on the extraction runs only at trtol = 1 at tt and ff_cold
  On the reworked core's extraction, as on the compacted one, the closed-loop
  deck stops at tt and ff_cold with "Timestep too small ... trouble with node
  vdda" on the first run and on the gmin and tolerance retries. At tt the
  trtol = 1 retry took 1065.7 s and left the open loop too little of the
  bench's 25 minutes; at ff_cold it did not finish. The SPICE level with the
  same estimates ran through at ff_cold on its first run. The cause is not
  found, and it keeps the rows off the extraction.

OTA phase margin at fast devices with wcs passives
  At the crossing of ff devices with wcs passives (1.32 V, -40 C) the OTA
  kept 56.0 degrees against the specification's 60. Fast devices at -40 C
  give the largest first-stage gm, and wcs passives make the nulling
  resistor about 10 % longer, so the loop crossed unity at 297 MHz, above
  the nulling zero. The Miller capacitor is now 17 x 17 um (0.43 pF), the
  nulling resistor 16 squares and the second stage 30/0.3 um. The margin is
  85 degrees or more at the five crossings and 99 degrees or more at the
  four corners, and the loop unity-gain frequency falls by about 40 %
  (57 MHz at ss_hot against 101 MHz).

Closed-loop INL at ss devices with bcs passives
  The closed loop read 0.673 % at ss_bcs_cold and 1.301 % at ss_bcs_hot
  against 0.5 %, and the release term of the INL budget took 1.22 % at
  ss_bcs_hot. bcs passives run the ring at 38.4 MHz at 1.40 V, so the six
  packets of a period come 4.3 ns apart, and the slow OTA had not finished
  its recovery from one packet when the next unit released. Sum at release
  rose by 0.14 to 0.17 mV/MHz over the lower levels and by 0.63 to
  0.67 mV/MHz from 1.20 V up, far more than the ramp error, which is linear
  in f. The OTA change above damps the recovery, and the closed loop now
  reads 0.325 and 0.365 %. It costs INL at tt (0.308 % against 0.242) and
  ff_cold (0.324 % against 0.305), where the larger ramp error shows, and
  gains at ss_cold (0.268 % against 0.432) and ss_hot (0.259 % against
  0.376).

Timestep stops moved with the OTA change
  With the mended OTA the closed loop at ss_hot stopped three times on a
  timestep too small at vdda in its 0.90 V level and read its figure at
  trtol = 1, which cost 230 s of stopped attempts and about 170 s more for
  the closed loop itself. At tt the wake-up stopped three times and the
  staircase four times at ibias, and both ran at trtol = 1. The closed loop
  at ss_cold and the staircase at ff_cold, which had each stopped once
  before, now run through. The cause of these stops is not found, and
  nothing was changed for them.

The clamp across C2 stopped the wake-up again
  Brought over by hand, the clamp of the earlier attempt (a replica of the
  V-to-I input against 12 to 23 nA, gating a 2 um PMOS from vctrl to sum) made
  the wake-up deck at tt stop at 0.96, 1.24 and 1.20 us with the default
  options, at trtol = 5 and with gmin at 1e-12 S, with the rail at 1.2 V and
  the clamp idle. In use its replica sits in triode and couples vctrl's 95 mV
  swing into clamp_gate, which moved between 1.170 and 1.210 V with vdda at
  1.2 V. In the wake-up deck that signoff wrote at tt, cut at 1.6 us and run
  by hand on 2026-12-22, the comparator without its pass device and the
  replica with the pass device held off each stopped at trtol = 7 only (four
  option sets each), and the deck without a clamp stopped at trtol = 7 and
  with gmin at 1e-12 S (three sets). With so few runs the stop rates cannot be
  told apart.

A clamp that fed sum from vdda oscillated
  With the pass device moved from vctrl to a PMOS from vdda into sum, gated by
  the same comparator, the wake-up at tt needed one retry as without a clamp
  and the closed loop at tt none. But through the collapse the clamp ran a
  relaxation oscillation: clamp_gate falls slowly on the 12 to 23 nA of its
  sink and rises fast on the replica, and the injected current only reaches
  vctrl through the integrator, so vctrl swung between vdda and 0.76 V
  (ss_hot) or 0.95 V (ff_cold) and sum between 0.12 and 0.50 V, with a period
  of 0.42 us at ss_hot and 0.21 us at ff_cold. The recovery met 1 % (0.43 % at
  ss_hot, 0.30 % at ff_cold) but depended on the phase of the swing at the
  return. The clamp went back across C2, where its current flows from the
  OTA's output to its input and holds vctrl at the clamp's point.

The softened clamp still stops the closed loop at ss_cold
  The clamp went back across C2 with its reference mirror at minimum length,
  which holds the gain from vctrl to clamp_gate at 13 to 17 instead of 18 to
  21, so the pass current grows from 0.1 nA to 10 uA over 25 to 44 mV of vctrl
  instead of 19 to 31 mV (DC sweeps of the clamp alone at the four corners).
  The wake-up at tt then needed one retry and the closed loop at tt none, as
  without a clamp, and ``make collapse`` met both criteria. But the closed
  loop at ss_cold stopped at 2.22, 1.10 and 1.19 us with the default options,
  with gmin at 1e-12 S and with the looser abstol, and ran only at trtol = 1,
  at 1271 s of analysis against 978 s without a clamp (one stop, gmin retry).
  The earlier clamp with 2 um mirrors, run by hand in the same deck on
  2026-12-23, stopped at 1.99 us with the default options and ran through with
  gmin at 1e-12 S (0.377 %). At 0.90 V and ss_cold vctrl's swing comes within
  about 20 mV of where the replica starts to pull clamp_gate down, so the
  comparator is not idle there. This is not mended. The threshold would have
  to rise at ss_cold without coming closer to vdda at ss_hot, or the
  comparator give way to a stage that rests in a defined state. With the
  inl bench's paused and resumed retry the clamped closed loop ran at ss_cold
  and ss_hot (signoff sim, 2026-12-23, previous OTA and core) and read 0.409
  and 0.395 % INL against 0.380 and 0.376 % without the clamp, so the clamp
  costs INL there and is left out of the design.

Timestep stops came from ngspice's step growth
  The stops on a timestep too small in the entries above (at vdda in the inl
  decks, at ibias in the replayed decks) share one cause. In the closed-loop
  deck at ff_cold on the core's extraction, ngspice had let its internal step
  grow to 1 ns, the step given to tran, which is also its default largest
  step, while ring nodes were switching (ring2 moved 0.38 V over the last
  three accepted points), and the next point then found no solution at any
  step down to 1e-21 s. gmin at 1e-12 S, itl4 = 100 and maxord = 1 stopped at
  the same 1.096 us, and rshunt = 1e12 or a 10 pF capacitor across vdda at
  other times, which is why every change of the circuit or of the options
  only moved the stops. Every transient deck now gives tran a largest step of
  0.25 ns (its fourth argument). The inl, staircase and wake-up benches on
  the extraction then ran through on their first attempt at every corner
  (signoff sim of each at each corner on 2026-12-23, and the whole sign-off
  run that the README names), and the closed loop at tt is cheaper
  than on the SPICE level without the limit (580.8 against 749.5 s in the
  runs of the Design review, section Review of the drawn core). The retry
  ladders stay as a fallback, and a bench still prints every retry that it
  takes. The collapse deck still stops at ff_cold (below).

The offset bench lost its C1 wiring with the leaves' estimates
  Once the core ran on its extraction, the leaves and the core's SPICE level
  dropped their estimated wire loads, so that LVS compares the netlist that
  is simulated. The offset bench holds the three feedback units without the
  core, and its mean offset at tt moved from -7.9 to +18.5 mV. The units had
  lost their top-plate wiring, and their C1 fell from 0.516 to 0.484 pF
  (core bench on the schematic at tt), so at the datasheet frequency the
  packets were 6.3 % short, about 23 mV of rail at 1.15 V. The C1 top plates
  are now ports of fc_switch, and the offset bench loads each with 5.3 fF,
  which gives 0.516 pF at tt as the extraction has it (0.5158 against
  0.5164 pF). Its feedback clocks, phase lines and sum now carry the
  extraction's wiring too (13, 16 and 53 fF, against 10, 10 and 30 fF of an
  older estimate), which moved the offset by less than 0.1 mV. The nopg
  inner nodes carry no wiring in that bench, so its non-overlap is shorter
  than the drawn one (0.24 against 0.47 ns at tt).

The core bench found no ring period at ss and -40 C
  With vctrl held 0.38 V below vdda, the extracted core's ring runs at
  0.98 MHz at ss_bcs_cold and 1.24 MHz at ss_high_cold, against 36 to 66 MHz
  at the sign-off corners. The deck stopped at 0.34 us (0.22 us at 1.32 V),
  so it never saw three periods after 0.1 us, and ``make crossings`` exited
  with an error. The deck now pauses at those times and counts the rises of
  ph0 so far. Until it holds three whole periods after the second rise and
  after 0.1 us, it runs on to twice the time, at most five times. The first
  periods after the enable are short while the V-to-I bias settles (52 ns,
  then 852 ns, then 1016 ns from there on at ss_bcs_cold), so the periods are
  counted from the later of 0.1 us and the second rise. At the sign-off
  corners the first pause already holds them, and the core bench gives the
  same figures as before (tt, ss_hot and ff_cold on commits 27fb40b and
  cba6fb7, 2026-12-23).

The offset bench lost its start at ss and -40 C
  At ss and -40 C the offset bench found no operating point, and ngspice's
  transient fallback dropped the ``.ic``, so vctrl started at vdda, where the
  disabled integrator parks it. With wcs passives the packets at 20.159 MHz
  outweigh the rail current and drive vctrl up, so at ss_high_cold it never
  left vdda and the bench printed -0.02 mV. The deck now sets
  ``rshunt=1e12``, as the other benches do. From its start 0.3 V below vdda,
  vctrl still ran into vdda in the second window at ss_high_cold (sum moved
  by 7.8 mV between the windows), and came within 21 mV of it at ff_wcs_cold
  (2.2 mV), where the reading was 3.2 mV smaller than from a low start. The
  drift now counts only while sum moves by less than 1 mV between the
  windows and vctrl stays 0.1 V inside both rails. When vctrl rose out of
  that range the deck runs once more from 0.3 V, and when neither run holds
  the deck writes no drift, so the bench fails. At tt the first run always
  holds (sum moved by at most 0.09 mV over the 30 samples), and the offset
  row moved by less than 0.01 mV with the shunt.

The eleven-level closed loop lacked its level ends
  When the seven-level closed loop began to write the time of the next rail
  step for each level, so that the INL measurement can check that no period
  runs past it, the eleven-level deck was left without those lines, and
  ``make inl-dense`` gave no figure from it ("no value named end_0"). The deck
  now writes them too.

The INL moved with the netlist's node names
  The closed loop at tt read 0.317 % on the core's extraction while the C1
  top plates kept the names that the extraction gave them (xswitch0_topa)
  and 0.284 % once they were named as ports of fc_switch (topa_0), with the
  same circuit, corner and options (inl bench at tt, 2026-12-23, one run each
  on the trees before and after commit 27fb40b). The extracted netlists
  differ in their names and in the order of their capacitors alone, so this
  is the numerical spread of the closed loop at reltol 1e-4, about 0.03 % of
  span. A change of the design that moves the INL by less than that can't be
  judged from one run of the INL alone.

The clamp retried on the extraction was slow to take hold
  With the maximum step of 0.25 ns in every deck, the clamp across C2 was
  built again (commit 9394ac3): one copy of the V-to-I input device against
  a sink of 10 to 19 nA, gating a 4 um PMOS from vctrl to sum. Its INL
  stayed within 0.014 % of span of the unclamped circuit at all four corners
  and ``make collapse`` met its criteria at ss_hot (0.46 % of span). But
  clamp_gate falls on the sink current alone, so at ss_hot the clamp held
  vctrl only 0.6 us after the rail fell, and a shorter collapse would leave
  vctrl at vdda. The next clamp (commit 8fc7849) has two copies, twice the
  sink (21 to 30 nA) and a 2 um pass device, and takes hold after 0.45 us at
  ss_hot and 0.3 us at ff_cold with the same threshold. It met ``make
  collapse`` at both corners (0.47 and 0.42 %) without a stop, but missed
  the comparison of the closed-loop INL at ss_cold (next entry), so neither
  clamp is in the design.

The first INL level at ss_cold is read before the loop has settled
  At ss_cold the ring restarts only about 0.9 us after the enable, as vctrl
  comes down from vdda. Without a clamp, the closed loop held at 0.90 V for
  3.2 us in a deck run by hand gives periods of 5.5245, 5.4134, 5.4032 and
  then 5.4040 MHz, and the inl bench reads the second of them, 0.17 % fast.
  The faster clamp of commit 8fc7849 pulls vctrl down sooner after the
  enable, so its first level reads 5.4034 MHz and its INL 0.2987 % against
  0.2711 % without a clamp. Put the unclamped reading of 5.4134 MHz in place
  of its own and the clamped run reads 0.2748 %. So the settled INL at
  ss_cold is about 0.30 % of span, and the sign-off figure reads about 0.03
  % low. The closed-loop decks now read their first level 1.55 us after the
  enable instead of 0.95 us (commit 703497d). The first level then reads
  5.4042 MHz at ss_cold and 5.4795 MHz at ss_hot, which had also been read
  0.15 % fast, and the same at tt and ff_cold as before, and the INL reads
  0.3322 % at ss_cold and 0.2688 % at ss_hot. With the clamp of commit
  8fc7849 on the same schedule the INL is 0.3088, 0.3126, 0.2803 and
  0.3692 % at tt, ss_cold, ss_hot and ff_cold against 0.3081, 0.3322, 0.2688
  and 0.3423 % without it, 0.027 % apart at ff_cold, so that clamp stays out
  too. These differences are of the size of the closed loop's numerical
  spread, so the INL comparison can't show the clamp idle, nor busy.

The collapse bench stops at ff_cold with and without a clamp
  ``make collapse`` at ff_cold stopped with "Timestep too small" at 3.88 us
  without a clamp (commit 27fb40b) and at 2.43 us with the clamp of commit
  9394ac3, both in ordinary loop operation. Paused 1 ns before the stop and
  resumed, the run without the clamp went through (7.10 % of span, 72 clocks
  to recover), and the one with it stopped again at 4.37 us and, resumed
  there too, read 0.41 %. A short collapse deck without the counter, run by
  hand at ff_cold, stopped with that clamp, with its pass device alone held
  off, and with a plain 2 fF capacitor from sum to vctrl in place of the
  clamp, and ran through with none of them or with the comparator alone. The
  stops therefore come from the step history, which any change of the
  circuit moves, and the step limit makes them rarer without removing them.
  Nothing was changed for them.

Model against transistors at 1.20 V
-----------------------------------

The first model bench runs (``signoff sim signoff/hushrail.toml model`` at
tt and ss_hot, 2026-12-23) read the model's code 1.30 % and 1.60 % of span
above the transistors' edge count over four windows, against the 1 % row.
The model takes its packets from runs in which the bench clocks the three
feedback units evenly a third of a period apart, and those runs alone
already place the 1.20 V code 0.4 to 0.9 % above the ring-clocked loop. The
cause is not found yet. The dip of vctrl at each packet, which the model's
one-pole OTA leaves out and which speeds the ring for a few ns, is the first
suspect. The row stays pending.
