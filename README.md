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

All figures come from the schematic (xschem leaves and the SPICE levels above them, with estimated wire loads), simulated by `signoff run signoff/hushrail.toml` as `.ci/run` calls it, on the commit that added the INL bench's 0.7 us levels. No layout is drawn yet. The last line of that run is SIGNOFF OPEN: every transistor row below is met (the stretch row of 0.2 % INL is missed at every corner, and gates nothing), and the rows of the model, the logic bench and the flow stand in `signoff/pending` with every part not built yet.

| Row (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Closed-loop INL, % of span (at most 0.5) | 0.356 | 0.485 | 0.346 | 0.430 |
| Open-loop INL of the same ring, % of span (printed) | 15.9 | 16.2 | 15.9 | 16.1 |
| Frequency at 1.40 V, MHz (at most 45) | 35.26 | 28.68 | 28.42 | 44.30 |
| Smallest staircase rise, counts (at least 50) | 75 | 60 | 59 | 96 |
| Flag delay, clocks (at most 64, at tt) | 59 | | | |
| Staircase code against the datasheet line, mV (at most 40, at tt) | 18.2 | | | |
| Wake-up to 1 % of the final frequency, us (at most 2) | 0.396 | 0.512 | 0.485 | 0.219 |
| OTA phase margin, degrees (at least 60) | 72.6 | 76.3 | 75.0 | 67.2 |
| Analog power, uW (at most 250, at tt) | 195.4 | | | |
| Offset referred to the rail, mV, mean -3 sigma to mean +3 sigma of 30 samples (within +-40, at tt) | -6.2 to 19.1 | | | |

The staircase codes (copy 0 / copy 16) against the datasheet line are:

| Rail (V) | Line | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 0.95 | 92 | 102 / 97 | 83 / 78 | 84 / 78 | 125 / 121 |
| 1.10 | 173 | 177 / 172 | 143 / 139 | 143 / 137 | 221 / 219 |
| 1.25 | 255 | 255 / 258 | 208 / 211 | 203 / 209 | 323 / 324 |
| 1.40 | 336 | 339 / 334 | 274 / 272 | 273 / 270 | 426 / 423 |

The slope moves with RA x C1 over the corners (about -20 % at ff_cold and +23 % at ss_hot), which the specification states before trim; the flag delay and the function row are held at tt. Other figures printed by the same run: disabled supply current 0.001 to 0.11 uA, vcm moved by at most 0.44 mV at enable, disabled ring nodes within 0.02 mV of a rail, no brown-out flag raised in the wake-up run, OTA unity-gain frequency 119 MHz (ss_hot) to 292 MHz (ff_cold) and DC gain 52.5 to 58.4 dB. The datasheet (`doc/datasheet.rst`) has the definitions and the plots.

## Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice 45 with XSPICE's d_cosim and Icarus Verilog (libvvp), Magic and KLayout (for the drawn core), tclsh with tcltest, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff` runs the benches at the corners of the specification and holds each figure to its limit; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf, compiles the cosimulation modules, writes the core's LVS netlists and draws the core (`layout/core.tcl` into `build/layout/core.gds`) |
| `make check` | the test command: the measurement tests, then `signoff run` on every configuration in `signoff/` (`core.toml`, then `hushrail.toml`) |
| `make test` | the measurement tests alone |
| `make stair` | the staircase at the typical corner, with the codes and the flag delay |
| `make layout-png` | the plot of the drawn core in `doc/plots/core_layout.png` |
| `make crossings`, `make inl-dense` | runs outside CI at the crossings of the specification's ranges, and the closed loop at eleven levels (results in `doc/crossings.rst`) |
| `make collapse`, `make stair-offsets` | the rail collapse at ss_hot and ff_cold, and the staircase at eight sub-clock offsets at ss_hot (results in `doc/runs.rst`) |

`.ci/run` installs what it needs and calls `make check`.

Each bench run is one ngspice thread. The times below are the run times of the same sign-off run, from the times of each run's files, with all 8 cores busy; the offset bench is 30 mismatch samples at tt. The whole `.ci/run` took 34.4 minutes of wall time (175 CPU minutes) on 8 cores.

| Bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ota | under 1 s | 1 s | under 1 s | under 1 s |
| inl | 26.7 min | 20.2 min | 20.3 min | 34.4 min |
| stair | 10.8 min | 8.7 min | 8.3 min | 14.3 min |
| wake | 7.4 min | 5.6 min | 5.6 min | 9.5 min |
| offset | 8 s a sample, 30 samples | | | |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `layout/` | the Magic Tcl script that draws the core |
| `spice/` | the SPICE levels above the leaves |
| `rtl/` | the phase counter |
| `benches/` | ngspice decks, and the SystemVerilog wrappers they cosimulate |
| `scripts/` | Tcl measurements that turn a bench's data into figures |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | the design review, the failure notes, the INL budget, the records of the runs outside CI and the datasheet |
