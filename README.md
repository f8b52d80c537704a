# hushrail

hushrail is a supply-droop monitor IP for a microcontroller on IHP SG13G2. It watches the 0.9 to 1.4 V core rail, counts the edges of a ring oscillator on every edge of a 100 MHz clock, and delivers a 9-bit code every 32 clocks (3.125 MS/s) with a brown-out flag.

A ring oscillator run open loop from the rail has a bent, corner-dependent frequency curve. In hushrail the same kind of ring sits inside a frequency-to-current loop (S. Park et al., "A Multi-bit VCO-based Linear Quantizer with Frequency-to-current Feedback using a Switched-capacitor Structure", sections 2 and 3). The rail drives a current through RA into the summing node of an integrator, RB draws a fixed current out of it, and a switched capacitor C1 clocked by the ring takes packets of C1·V(sum)/6 out of it, six a period, from three units on ring nodes five stages apart. The integrator moves the ring until the currents balance, so

    f_vco = (Vrail - V0) / (RA · C1 · Vcm),   V0 = Vcm · (1 + RA/RB)

and the ring's own curve only leaves a residue. With RA = 80 kOhm, RB = 110 kOhm, C1 = 0.514 pF and Vcm = 0.45 V the ring runs at 6.6 MHz at 0.90 V and 33.7 MHz at 1.40 V. The phase counter counts 30 edges a ring period, so the nominal transfer (the datasheet line) is

    code = 519.2 · (Vrail - 0.7773 V)

```
 vrail --RA--+---------------------+                      ph0..ph14
             |                     |                   +-----------> phase_counter --> code[8:0]
            RB        +--C2--+     |                   |            (SV, clk, en)      code_valid
             |        |      |     |  vctrl  +-------------------+                     brownout
           vssa  sum -+--[- OTA]---+-------->| V-to-I + 15-stage |
                      |  [+    ]             | starved NAND ring |
              vcm ----+--'                   | and phase buffers |
                      |                      +---------+---------+
                      |  3 x (C1a/C1b + switches)      | ring2, ring7, ring12
                      +-------< 3 x fc_switch <--- 3 x nopg <+
```

## Blocks

| Block | View | Ports | Job |
|---|---|---|---|
| bias | xschem | vdda vssa ibias en nbias pbias | mirrors the bench's 10 uA into an NMOS and a PMOS reference |
| ota | xschem | vdda vssa inp inn out ibias en | two-stage Miller OTA, PMOS input pair |
| vco_cell | xschem | vdda vssa in en out vbp vbn | current-starved NAND stage |
| vco_bias | xschem | vdda vssa vctrl ibias en vbp vbn | weak-inversion V-to-I with a floor current |
| phase_buffer | xschem | vdda vssa in out | buffers a ring node to a flip-flop input |
| nopg | xschem | vdda vssa clk en phi1 phi1b phi2 phi2b | non-overlapping two-phase clock from one ring phase |
| fc_switch | xschem | vdda vssa sum phi1 phi1b phi2 phi2b | one feedback unit: C1a and C1b (C1/6 each) with their switches |
| integrator | SPICE | vdda vssa vrail vcm sum vctrl ibias en | OTA, C2 (1.85 pF), RA, RB and the disable switches |
| core | SPICE, drawn | vdda vssa vctrl sum ibias en ph0..ph14 | V-to-I, ring, phase buffers, and three feedback units (clock buffer, nopg, fc_switch) |
| hushrail | SPICE | vdda vssa vrail vcm ibias en ph0..ph14 | the analog top |
| phase_counter | SystemVerilog | clk rst_n en ph[14:0] threshold[8:0] code[8:0] code_valid brownout | counts ring edges, sinc1 over 32 clocks, brown-out flag |

The monitor runs from its own analog supply vdda (1.08 to 1.32 V). Vcm (0.45 V from at most 1 kOhm with 100 pF to ground), the 10 uA bias current, the enable and the clock come from the system. While en is low the OTA, the V-to-I and the bias are off, RA and RB are switched away from sum, sum is held at vcm with no DC current, and every ring node rests at a rail. The counter's outputs stay low for eight windows after reset and after en rises.

## Results

All figures below come from the schematic (xschem leaves and the SPICE levels above them, with junction areas and estimated wire loads), simulated by one whole `.ci/run` in a clean clone with an empty HOME on commit eed8e1c (2026-12-23, 00:56 to 01:18 UTC). The core's estimated wire loads, inner nodes of the leaves included, come from the extraction of the drawn core. The core's own configuration, `signoff run signoff/core.toml`, ends SIGNOFF PASS (no DRC error, LVS match, its switched-capacitance row met on the extraction, the planted layout fault caught). `signoff run signoff/hushrail.toml` ends SIGNOFF OPEN: every transistor row is met, the stretch row of 0.2 % INL is missed at every corner and gates nothing, and the rows of the model, the logic bench and the flow stand in `signoff/pending` with every part not built yet. The rows of `signoff/hushrail.toml` run on the core's SPICE level and not yet on its extraction (`signoff/pending`, row core_extracted).

| Row (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Closed-loop INL, % of span (at most 0.5) | 0.291 | 0.293 | 0.258 | 0.326 |
| Open-loop INL of the same ring, % of span (printed) | 16.8 | 16.5 | 16.2 | 17.9 |
| Frequency at 1.40 V, MHz (at most 45) | 32.68 | 26.81 | 26.58 | 40.62 |
| Smallest staircase rise, counts (at least 50) | 68 | 56 | 53 | 88 |
| Most ring edges in one clock (at most 14) | 10 | 9 | 9 | 13 |
| Ring edges lost by the counter (0) | 0 | 0 | 0 | 0 |
| Shortest time between ring edges, ps (printed) | 894 | 824 | 1070 | 684 |
| Flag delay, clocks (at most 64, at tt) | 57 | | | |
| Staircase code against the datasheet line, mV (at most 40, at tt) | 25.67 | | | |
| Wake-up to 1 % of the final frequency, us (at most 2) | 0.280 | 0.420 | 0.344 | 0.223 |
| OTA phase margin, degrees (at least 60) | 101.0 | 105.9 | 99.5 | 98.8 |
| Analog power with the rail at 1.40 V, uW (at most 250, at tt) | 243.0 | | | |
| Offset referred to the rail, mV, mean -3 sigma to mean +3 sigma of 30 samples (within +-40, at tt) | -20.7 to 4.9 | | | |

The INL is split by mechanism in `doc/inl_budget.rst`. vcm was settled to better than 0.001 mV at every level. A run that stops on a timestep too small is run again, as the command benches do. The inl decks are first paused 1 ns before the stop and resumed with their own options (in this run the closed loop at tt, once); the staircase and wake-up decks are run again with a changed option (in this run the staircase at tt once, and at ff_cold three times, the last with gmin at 1e-12 S). The staircase and wake-up figures come from the counter bank replayed in Icarus from the crossings that the decks wrote, with the crossing times interpolated between timepoints. Other figures of the same run: OTA loop unity-gain frequency 57 MHz (ss_hot) to 161 MHz (ff_cold) and DC gain 52.3 to 58.1 dB, disabled supply current 0.001 to 0.07 uA, vcm moved by at most 0.41 mV at enable, disabled ring nodes within 0.001 mV of a rail, and no brown-out flag raised in the wake-up runs. The datasheet (`doc/datasheet.rst`) has the definitions and the plots.

The OTA has a Miller capacitor of 0.43 pF, a nulling resistor of 16 squares and a 30/0.3 um second stage, for its phase margin at ff devices with wcs passives and for the closed-loop INL at ss devices with bcs passives, where sum must recover from one packet before the next. That costs about 40 % of the loop bandwidth against the earlier OTA, and the INL rose at tt (0.242 % before) while it fell at ss_cold and ss_hot (0.432 and 0.376 % before).

Runs outside CI are recorded with their commands and the netlists they used: the crossings of the specification's ranges and the eleven-level closed loop in `doc/crossings.rst`, the rail collapse, the staircase at eight sub-clock offsets and the benches on the drawn core's extraction in `doc/runs.rst`. The collapse misses its recovery criterion at both corners, which is why the vctrl clamp stands in `signoff/pending`.

## Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice 45 (with XSPICE's d_cosim for the rail-collapse run), Icarus Verilog, Magic and KLayout (for the drawn core), tclsh with tcltest, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff` runs the benches at the corners of the specification and holds each figure to its limit; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf, compiles the counter bank for the staircase, wake-up and collapse benches, writes the core's LVS netlists and draws the core (`layout/core.tcl` into `build/layout/core.gds`) |
| `make check` | the test command: the measurement tests, then `signoff run` on every configuration in `signoff/` (`core.toml`, then `hushrail.toml`) |
| `make test` | the measurement tests alone |
| `make stair` | the staircase at the typical corner, with the codes and the flag delay |
| `make layout-png` | the plot of the drawn core in `doc/plots/core_layout.png` |
| `make crossings`, `make inl-dense` | runs outside CI at the crossings of the specification's ranges, and the closed loop at eleven levels (results in `doc/crossings.rst`) |
| `make collapse`, `make stair-offsets` | the rail collapse at ss_hot and ff_cold, and the staircase at eight sub-clock offsets at ss_hot (results in `doc/runs.rst`) |

`.ci/run` installs what it needs, calls `make check` and prints its total CPU time. `make plots` needs gnuplot (Debian package gnuplot-nox).

Each bench run is one ngspice thread. The times below are ngspice's own analysis times (`rusage time`) of the same `.ci/run`, on 8 cores with nothing else running. The inl bench is its closed loop plus its open ring; where a run stopped and was run again, every attempt is counted. The whole `.ci/run` took 21.5 minutes of wall time and printed 121.6 CPU minutes (user and system) for all its processes, within the budget of 140. The analysis times add up to 122.5 minutes. The longest run, inl at ff_cold, took 16.3 minutes of wall time against the 25-minute limit of a run. A second whole `.ci/run` on commit 30e0b48 (documents and pending list changed only) gave the same figures in 20.4 minutes and 116.1 CPU minutes.

| Bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ota | under 1 s | under 1 s | under 1 s | under 1 s |
| inl (closed + open) | 9.6 + 3.0 min (closed loop stopped once, 0.2 min) | 7.5 + 2.6 min | 7.2 + 2.7 min | 12.9 + 3.4 min |
| stair | 8.1 min (two attempts) | 4.5 min | 4.4 min | 14.5 min (four attempts) |
| wake | 7.0 min | 5.3 min | 4.9 min | 9.4 min |
| offset | 20.5 s a sample, 30 samples (10.3 min) | | | |
| core (signoff/core.toml) | 2.0 min | | 1.4 min (ss_hot) | 1.9 min |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `layout/` | the Magic Tcl script that draws the core |
| `spice/` | the SPICE levels above the leaves |
| `rtl/` | the phase counter |
| `benches/` | ngspice decks, and the SystemVerilog counter bank that replays their phases (`benches/cosim/`) |
| `scripts/` | Tcl measurements that turn a bench's data into figures |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | the design review, the failure notes, the INL budget, the records of the runs outside CI and the datasheet |
