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

The monitor runs from its own analog supply vdda (1.08 to 1.32 V). Vcm (0.45 V from at most 1 kOhm with 100 pF to ground), the 10 uA bias current, the enable and the clock come from the system. While en is low the OTA, the V-to-I and the bias are off, RA and RB are switched away from sum, sum is held at vcm with no DC current, and every ring node rests at a rail. code_valid and brownout stay low for eight windows after reset and after en rises. code is loaded at every window close, qualified or not, and keeps its last value while en is low, so it is read only with code_valid.

## Results

All figures below come from one whole `.ci/run` in a clean clone with an empty HOME on commit a2a3542 (2026-12-23, 09:27 to 09:47 UTC). Every bench that holds the core (inl, stair, wake) simulates the capacitance-only extraction of the drawn core, which holds the V-to-I, the ring, the phase buffers, the nopg and the switched capacitor; the bias block, the OTA and the rest of the integrator are schematics (xschem leaves and the SPICE levels above them, with junction areas and the top level's estimated wire loads). The offset bench holds the integrator and the three feedback units without the core, on their schematics, with the C1 top plates loaded so that C1 matches the extraction. `signoff run signoff/core.toml` ends SIGNOFF PASS (no DRC error, LVS match, the switched-capacitance row met on the extraction, the planted layout fault caught). `signoff run signoff/hushrail.toml` ends SIGNOFF OPEN: every transistor row is met, the stretch row of 0.2 % INL is missed at every corner and gates nothing, and the rows of the model, the logic bench and the flow stand in `signoff/pending` with every part not built yet. Every run went through on its first attempt, with no retry.

| Row (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Closed-loop INL, % of span (at most 0.5) | 0.308 | 0.332 | 0.269 | 0.342 |
| Open-loop INL of the same ring, % of span (printed) | 17.4 | 16.7 | 16.6 | 18.3 |
| Frequency at 1.40 V, MHz (at most 45) | 32.87 | 26.89 | 26.66 | 40.97 |
| Smallest staircase rise, counts (at least 50) | 69 | 55 | 53 | 88 |
| Most ring edges in one clock (at most 14) | 10 | 9 | 9 | 13 |
| Ring edges lost by the counter (0) | 0 | 0 | 0 | 0 |
| Shortest time between ring edges, ps (printed) | 826 | 801 | 1047 | 628 |
| Flag delay, clocks (at most 64, at tt) | 57 | | | |
| Staircase code against the datasheet line, mV (at most 40, at tt) | 21.82 | | | |
| Wake-up to 1 % of the final frequency, us (at most 2) | 0.274 | 0.307 | 0.336 | 0.218 |
| OTA phase margin, degrees (at least 60) | 101.0 | 105.9 | 99.5 | 98.8 |
| Analog power with the rail at 1.40 V, uW (at most 250, at tt) | 241.6 | | | |
| Offset referred to the rail, mV, mean -3 sigma to mean +3 sigma of 30 samples (within +-40, at tt) | -16.4 to 8.9 | | | |
| nopg non-overlap at half the supply, ns (printed, core bench) | 0.472 | | 0.768 | 0.309 |

The INL is split by mechanism in the INL budget. vcm was settled to better than 0.001 mV at every level, and the first level is read 1.55 us after the enable, when the loop has settled at every corner. A run that stops on a timestep too small would be run again by its command bench and the retry printed, but every transient deck now gives tran a largest step of 0.25 ns, and no run of this CI run stopped. The staircase and wake-up figures come from the counter bank replayed in Icarus from the crossings that the decks wrote, with the crossing times interpolated between timepoints. Other figures of the same run: OTA loop unity-gain frequency 57 MHz (ss_hot) to 161 MHz (ff_cold) and DC gain 52.3 to 58.1 dB, disabled supply current 0.001 to 0.07 uA, vcm moved by at most 0.41 mV at enable, disabled ring nodes within 0.001 mV of a rail, and no brown-out flag raised in the wake-up runs. The datasheet has the definitions, the power split by block and the plots.

Runs outside CI are recorded with their commands and the netlists they used: the crossings of the specification's ranges and the eleven-level closed loop in the record Crossings of the specification's ranges (every row met at the five crossings on the extraction), and the rail collapse, the staircase at eight sub-clock offsets, the power by block and the earlier runs on the drawn core's extraction in Runs outside CI. The collapse misses its recovery criterion at both corners without a vctrl clamp, and the clamps tried could not be shown idle in normal operation, so the clamp stands in `signoff/pending`.

## Phase counter in the stock flow

`make flow` takes the phase counter (`rtl/phase_counter.sv`) through the stock OpenROAD flow (ORFS) on the ihp-sg13g2 platform and prints its figures. The flow's configuration is in `flow/` (the design's `config.mk`, the SDC, and the track and global-routing scripts), and `scripts/flow.tcl` runs it in `build/flow/run`. It needs the OpenROAD flow scripts under `FLOW_HOME`, with their OpenROAD and Yosys. Yosys reads the SystemVerilog with its slang front end. The core is square at 40 % utilisation (177 um by 177 um with the power ring), and the routed block holds 560 cells, 77 of them flip-flops.

The clock is 100 MHz. The SDC gives threshold, rst_n and the outputs 2 ns of input and output delay. The ring phases and en are asynchronous to the clock and land on two-register synchronisers, so they get a 3 ns bound to the first register and no hold check. A 5 % derate (0.95 early, 1.05 late) applies to cells and nets at every corner. The flow repairs setup and hold at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) corner of the cell library, with a hold margin of 0.1 ns. As the platform needs, the clock tree has at most 8 sinks a cluster, the routing tracks sit on the cells' grid (0.48 um by 0.42 um), global routing keeps 30 % of each layer free, and the fill has no decap cells.

The flow itself reports only the worst slack over both corners. So after the flow, `scripts/flow_sta.tcl` times the final database once for each corner with that corner's Liberty alone, the SDC and the flow's own extraction, and `scripts/flow.tcl` stops if its worst setup slack is more than 0.02 ns from the flow's. The routing violations come from the detailed router's DRC report and the power from the flow's final report. A missing report, a line that can't be read or a failed step ends the script with an error. The sign-off bench flow runs the same script in its own folder, once, because the flow covers its corners itself.

| Figure | Value | Limit |
|---|---|---|
| Routing violations (`flow.route_violations`) | 0 | 0 |
| Setup slack at the slow corner, ns (`flow.setup_slack_slow_ns`) | 2.7058 | at least 0 |
| Setup slack at the fast corner, ns (`flow.setup_slack_fast_ns`) | 2.8822 | at least 0 |
| Hold slack at the slow corner, ns (`flow.hold_slack_slow_ns`) | 0.3681 | at least 0 |
| Hold slack at the fast corner, ns (`flow.hold_slack_fast_ns`) | 0.1042 | at least 0 |
| Power, larger of the two corners, uW (`flow.power_uw`) | 1360.0 | printed |

These figures come from `make flow` and from `signoff sim signoff/hushrail.toml flow` on the same commit, which printed the same values. The setup slack at both corners is that of the 3 ns bound on the ring phases. The slowest path between registers (a phase sample to brownout) has 3.89 ns of slack at the slow corner. The power is the fast corner's and is estimated without simulated activity, from the timer's default switching at the inputs, so it is a rough figure. Both corners use the one extraction of the flow. One `make flow` took 1.6 minutes of wall time and 2.1 CPU minutes (user and system) with two threads.

## Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice 45 (with XSPICE's d_cosim for the rail-collapse run), Icarus Verilog, Magic and KLayout (for the drawn core), tclsh with tcltest, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff` runs the benches at the corners of the specification and holds each figure to its limit; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf, compiles the counter bank for the staircase, wake-up and collapse benches, and draws the core (`layout/core.tcl` into `build/layout/core.gds`) |
| `make check` | the test command: the measurement tests, then `signoff run` on every configuration in `signoff/` (`core.toml`, then `hushrail.toml`) |
| `make test` | the measurement tests alone |
| `make stair` | the staircase at the typical corner, with the codes and the flag delay |
| `make layout-png` | the plot of the drawn core in `doc/plots/core_layout.png` |
| `make crossings`, `make inl-dense` | runs outside CI at the crossings of the specification's ranges, and the closed loop at eleven levels (results in Crossings of the specification's ranges) |
| `make collapse`, `make stair-offsets`, `make power` | the rail collapse at ss_hot and ff_cold, the staircase at eight sub-clock offsets at ss_hot, and the analog power at tt split by block (results in Runs outside CI) |
| `make plots` | the datasheet's plots from the stair and inl runs of the last whole sign-off run |
| `make flow` | the phase counter through the stock OpenROAD flow, with its routing violations, slack at the slow and fast corners and power |

`.ci/run` installs what it needs, calls `make check` and prints its total CPU time. `make plots` needs gnuplot (Debian package gnuplot-nox).

Each bench run is one ngspice thread. The times below are ngspice's own analysis times (`rusage time`) of the same `.ci/run`, on 8 cores with nothing else running. The inl bench is its closed loop plus its open ring. The whole `.ci/run` took 20.0 minutes of wall time and printed 116.0 CPU minutes (user and system) for all its processes, within the budget of 130. The analysis times add up to 114.9 minutes. The longest run, inl at ff_cold, took 18.0 minutes of analysis time against the 25-minute limit of a run. An earlier whole `.ci/run` on commit 296a50c, whose offset bench had lighter wire loads, gave the same figures but the offset (-16.5 to 8.9 mV) in 19.0 minutes and 111.7 CPU minutes.

| Bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ota | under 1 s | under 1 s | under 1 s | under 1 s |
| inl (closed + open) | 10.4 + 3.1 min | 8.4 + 2.6 min | 9.0 + 2.6 min | 14.0 + 4.0 min |
| stair | 5.2 min | 4.1 min | 3.9 min | 7.1 min |
| wake | 6.5 min | 4.8 min | 4.7 min | 9.7 min |
| offset | 20.7 s a sample, 30 samples (10.3 min) | | | |
| core (signoff/core.toml) | 1.8 min | | 1.2 min | 1.6 min |

Later commits change only documents and schematic text, and were not run through CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `layout/` | the Magic Tcl script that draws the core |
| `spice/` | the SPICE levels above the leaves |
| `rtl/` | the phase counter |
| `flow/` | the phase counter's configuration and SDC for the stock flow |
| `benches/` | ngspice decks, and the SystemVerilog counter bank that replays their phases (`benches/cosim/`) |
| `scripts/` | Tcl measurements that turn a bench's data into figures |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | the design review, the failure notes, the INL budget, the records of the runs outside CI and the datasheet |
