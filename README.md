# hushrail

hushrail is a supply-droop monitor IP for a microcontroller on IHP SG13G2. It watches the 0.9 to 1.4 V core rail, counts the edges of a ring oscillator on every edge of a 100 MHz clock, and delivers a 9-bit code every 32 clocks (3.125 MS/s) with a brown-out flag.

A ring oscillator run open loop from the rail has a bent, corner-dependent frequency curve. In hushrail the same kind of ring sits inside a frequency-to-current loop (S. Park et al., "A Multi-bit VCO-based Linear Quantizer with Frequency-to-current Feedback using a Switched-capacitor Structure", sections 2 and 3). The rail drives a current through RA into the summing node of an integrator, RB draws a fixed current out of it, and a switched capacitor C1 clocked by the ring takes a packet of C1·V(sum) out of it twice a period. The integrator moves the ring until the currents balance, so

    f_vco = (Vrail - V0) / (RA · C1 · Vcm),   V0 = Vcm · (1 + RA/RB)

and the ring's own curve only leaves a residue. With RA = 80 kOhm, RB = 110 kOhm, C1 = 0.49 pF and Vcm = 0.45 V the ring runs at 6.8 MHz at 0.90 V and 35 MHz at 1.40 V. The phase counter counts 30 edges a ring period, so the nominal transfer (the datasheet line) is

    code = 541.9 · (Vrail - 0.78 V)

```
 vrail --RA--+---------------------+                      ph0..ph14
             |                     |                   +-----------> phase_counter --> code[8:0]
            RB        +--C2--+     |                   |            (SV, clk, en)      code_valid
             |        |      |     |  vctrl  +-------------------+                     brownout
           vssa  sum -+--[- OTA]---+-------->| V-to-I + 15-stage |
                      |  [+    ]             | starved NAND ring |
              vcm ----+--'                   | and phase buffers |
                      |                      +---------+---------+
                      |   C1a/C1b + switches           | ring7
                      +---------< fc_switch <----- nopg <+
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
| fc_switch | xschem | vdda vssa sum phi1 phi1b phi2 phi2b | C1a and C1b with their switches |
| integrator | SPICE | vdda vssa vrail vcm sum vctrl ibias en | OTA, C2 (1.7 pF), RA, RB and the disable switches |
| core | SPICE | vdda vssa vctrl sum ibias en ph0..ph14 | V-to-I, ring, phase buffers, nopg and fc_switch |
| hushrail | SPICE | vdda vssa vrail vcm ibias en ph0..ph14 | the analog top |
| phase_counter | SystemVerilog | clk rst_n en ph[14:0] threshold[8:0] code[8:0] code_valid brownout | counts ring edges, sinc1 over 32 clocks, brown-out flag |

The monitor runs from its own analog supply vdda (1.08 to 1.32 V). Vcm, the 10 uA bias current, the enable and the clock come from the system. While en is low the OTA, the V-to-I and the bias are off, RA and RB are switched away from sum, sum is held at vcm with no DC current, and every ring node rests at a rail. The counter's outputs stay low for eight windows after reset and after en rises.

## Results

RESULTS_TABLE

## Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice 45 with XSPICE's d_cosim and Icarus Verilog (libvvp), tclsh with tcltest, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff` runs the benches at the corners of the specification and holds each figure to its limit; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf and compiles the cosimulation modules |
| `make check` | the test command: the measurement tests, then `signoff run signoff/hushrail.toml` |
| `make test` | the measurement tests alone |
| `make stair` | the staircase at the typical corner, with the codes and the flag delay |

`.ci/run` installs what it needs and calls `make check`.

CPU_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | the SPICE levels above the leaves |
| `rtl/` | the phase counter |
| `benches/` | ngspice decks, and the SystemVerilog wrappers they cosimulate |
| `scripts/` | Tcl measurements that turn a bench's data into figures |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | the design review, the failure notes and the datasheet |
