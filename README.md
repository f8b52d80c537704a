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

All figures below come from the schematic (xschem leaves and the SPICE levels above them, with junction areas and estimated wire loads), simulated by one whole `.ci/run` in a clean clone with an empty HOME on commit 02a7c5e (2026-12-22, 20:10 to 20:40 UTC). The core is drawn and its own configuration, `signoff run signoff/core.toml`, ends SIGNOFF PASS (no DRC error, LVS match, its switched-capacitance row met on the extraction, the planted layout fault caught). Since that run the core's layout was reworked, the nopg delay devices went to L = 0.2 um and the phase buffer's output inverter to 0.6/1.2 um, and the SPICE level took its estimated wire loads from the new extraction, inner nodes of the leaves included, so the table below is of the design before those changes. On the reworked core's extraction the wake bench reads 243.1 uW at tt and the closed loop 0.239, 0.395 and 0.405 % INL at tt, ss_hot and ss_cold, and the SPICE level with the new estimates reads 244.1 uW at tt and 0.254, 0.416, 0.370 and 0.364 % at tt, ss_cold, ss_hot and ff_cold (`doc/runs.rst`). The rows of `signoff/hushrail.toml` still run on the core's SPICE level, because the inl bench at ff_cold did not finish on the extraction within its 25 minutes and the staircase and offset benches have not been run on it (`signoff/pending`, row core_extracted). That run ends SIGNOFF OPEN: every transistor row is met, the stretch row of 0.2 % INL is missed at every corner and gates nothing, and the rows of the model, the logic bench and the flow stand in `signoff/pending` with every part not built yet.

| Row (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Closed-loop INL, % of span (at most 0.5) | 0.242 | 0.432 | 0.376 | 0.305 |
| Open-loop INL of the same ring, % of span (printed) | 16.7 | 16.4 | 15.8 | 17.8 |
| Frequency at 1.40 V, MHz (at most 45) | 33.03 | 27.00 | 26.82 | 41.00 |
| Smallest staircase rise, counts (at least 50) | 68 | 57 | 54 | 89 |
| Most ring edges in one clock (at most 14) | 11 | 9 | 9 | 13 |
| Ring edges lost by the counter (0) | 0 | 0 | 0 | 0 |
| Shortest time between ring edges, ps (printed) | 857 | 896 | 1031 | 680 |
| Flag delay, clocks (at most 64, at tt) | 58 | | | |
| Staircase code against the datasheet line, mV (at most 40, at tt) | 19.89 | | | |
| Wake-up to 1 % of the final frequency, us (at most 2) | 0.276 | 0.359 | 0.336 | 0.220 |
| OTA phase margin, degrees (at least 60) | 71.6 | 72.2 | 75.6 | 62.3 |
| Analog power with the rail at 1.40 V, uW (at most 250, at tt) | 235.5 | | | |
| Offset referred to the rail, mV, mean -3 sigma to mean +3 sigma of 30 samples (within +-40, at tt) | -15.7 to 8.0 | | | |

The INL is split by mechanism in `doc/inl_budget.rst`. vcm was settled to better than 0.001 mV at every level. Runs that stop on a timestep too small are run again with a changed option, as the command benches do. In this run the closed loop stopped once at ss_cold and read 0.43 % on its gmin retry (an earlier run retried at trtol = 1 had read 0.37 %), the staircase stopped twice at tt and once at ff_cold, and the wake-up once at tt. The staircase and wake-up figures come from the counter bank replayed in Icarus from the crossings that the decks wrote, with the crossing times interpolated between timepoints. Other figures of the same run: OTA unity-gain frequency 128 MHz (ss_hot) to 331 MHz (ff_cold) and DC gain 52.7 to 58.8 dB, disabled supply current 0.001 to 0.12 uA, vcm moved by at most 0.41 mV at enable, disabled ring nodes within 0.02 mV of a rail, and no brown-out flag raised in the wake-up runs. The datasheet (`doc/datasheet.rst`) has the definitions and the plots.

Runs outside CI are recorded with their commands and the netlists they used: the crossings of the specification's ranges and the eleven-level closed loop in `doc/crossings.rst`, the rail collapse and the staircase at eight sub-clock offsets in `doc/runs.rst`. The collapse misses its recovery criterion at both corners, which is why the vctrl clamp stands in `signoff/pending`.

The OTA has changed since the CI run above. Commit 81ef712 gives it a Miller capacitor of 0.43 pF, a nulling resistor of 16 squares and a 30/0.3 um second stage, for its phase margin at ff devices with wcs passives and the closed-loop INL at ss devices with bcs passives. With it every row with a limit is met at the crossings, and single runs at the four corners read a phase margin of 98.8 to 105.9 degrees and a closed-loop INL of 0.308, 0.268, 0.259 and 0.324 % at tt, ss_cold, ss_hot and ff_cold, at about 40 % less loop bandwidth. The whole CI run has not been repeated with it.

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

Each bench run is one ngspice thread. The times below are ngspice's own analysis times (`rusage time`) of the same `.ci/run`, with 8 cores busy. The inl bench is its closed loop plus its open ring; where a run stopped and was run again, every attempt is counted. The whole `.ci/run` took 29.4 minutes of wall time on 8 cores, and it printed 153.2 CPU minutes (user and system) for all its processes. The analysis times below add up to 177 minutes, more than that total, so on this busy machine ngspice's own counter runs above the user and system time that the shell reports.

| Bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ota | under 1 s | under 1 s | under 1 s | under 1 s |
| inl (closed + open) | 13.0 + 6.0 min | 10.3 + 4.9 min, and 1.1 min stopped | 9.8 + 5.0 min | 17.8 + 5.8 min |
| stair | 19.4 min (three attempts) | 5.4 min | 4.9 min | 14.1 min (two attempts) |
| wake | 12.0 min (two attempts) | 8.7 min | 7.9 min | 12.2 min |
| offset | 26.0 s a sample, 30 samples (13.0 min) | | | |
| core (signoff/core.toml) | 2.1 min | | 1.5 min (ss_hot) | 2.0 min |

This is still over the budget of 140 CPU minutes. The staircase and wake-up decks now replay their counter inputs into the counter bank after the run, so they run at ngspice's own truncation tolerance (trtol 7) instead of the trtol of 1 that ngspice forces on a deck with XSPICE devices, which halves a run that goes through. At trtol 7 they stop now and then on a timestep too small at ibias, mostly at tt, and the retries ate most of the saving there. The longest run, inl at ff_cold, took 23.7 minutes of wall time against the 25-minute limit of a run, so a busier or slower machine can time it out.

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
