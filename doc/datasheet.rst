hushrail datasheet
==================

hushrail turns the core rail of a microcontroller into a frequency and counts
it. The rail drives a current through RA into the summing node of an
integrator, and a switched capacitor clocked by the ring oscillator takes the
charge C1 x V(sum) out of that node over every ring period, in six packets of
C1/6 from three units clocked five ring stages apart. The integrator sets
the ring to the frequency at which the two balance, so the ring frequency is a
straight line in the rail, whatever the ring's own curve. A phase counter
samples the 15 ring phases on every 100 MHz clock, adds the phases that
toggled, and closes a 32-clock window into a 9-bit code.

Every figure here comes from ngspice, with the core (V-to-I, ring, phase
buffers, nopg and the switched capacitor) as the capacitance-only extraction
of its layout and the bias block, the OTA and the rest of the integrator as
schematics (xschem leaves and the SPICE levels above them, with junction
areas and the top level's estimated wire loads), simulated by ``signoff run
signoff/hushrail.toml`` in the whole sign-off run that the README names.
The offset bench holds the integrator and the three feedback units without
the core, so it runs on their schematics. Each table says where a figure
comes from otherwise.

Transfer
--------

The datasheet line is the nominal transfer, against which the function and
offset rows are measured::

    f_vco = (Vrail - V0) / (RA C1 Vcm)     V0 = Vcm (1 + RA/RB) = 0.7773 V
    code  = 32 x 30 x f_vco / f_clk        = 519.2 x (Vrail - 0.7773 V)

with RA = 80 kOhm, RB = 110 kOhm, C1 = 0.514 pF and Vcm = 0.45 V.

.. list-table::
   :header-rows: 1

   * - Rail (V)
     - 0.90
     - 0.95
     - 1.00
     - 1.10
     - 1.25
     - 1.40
   * - Nominal code
     - 64
     - 90
     - 116
     - 168
     - 245
     - 323

One count is 1.93 mV of rail. The code is valid for one clock after each
window closes (``code_valid``), from the ninth window after reset release or
after en rises. ``brownout`` is set at a window close while the code is below
``threshold`` and held until the next close.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - analog supply, 1.08 to 1.32 V
   * - vrail
     - input
     - monitored rail, 0.9 to 1.4 V; draws 5.6 to 11.9 uA at tt while
       enabled, in inverse proportion to RA at the other corners
   * - vcm
     - input
     - integrator common mode and reference, 0.45 V from at most 1 kOhm with
       100 pF to ground, so the kick of an enable has decayed below 0.05 mV
       within 0.5 us; no DC current
   * - ibias
     - input
     - bias current, 10 uA into the pin
   * - en
     - input
     - enable, active high, vdda logic level
   * - ph0 .. ph14
     - output
     - ring phases, each for one flip-flop input and 25 fF of wire
   * - clk, rst_n
     - input
     - phase counter clock (100 MHz) and asynchronous reset, active low
   * - threshold[8:0]
     - input
     - brown-out threshold code
   * - code[8:0], code_valid, brownout
     - output
     - decimated code, its strobe and the brown-out flag

Staircase measurement
---------------------

The staircase holds the rail at 1.10 V while 32 counter copies leave reset
one clock apart, then steps it to 0.95, 1.10, 1.25 and 1.40 V for 48 clocks
each. The steps fall 1 ns after a window boundary of copy 0. With 48-clock
levels and 32-clock windows only copies 0 and 16 have a whole window inside
every level, so the rise is read from those two copies, each level from the
window whose ring samples lie wholly in it. The flag delay is counted from
the 0.95 V step to the window close that raises ``brownout``, with the
threshold at the 1.00 V code (116), worst over all 32 copies.

Performance
-----------

The figures come from the extracted core in the whole sign-off run that the
README names, at the four corners of the specification: tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 105 C, wcs) and
ff_cold (1.32 V, -40 C, bcs). The power is taken with the rail at 1.40 V,
where the ring draws most, after the wake-up has been measured at 1.2 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Closed-loop INL (% of span)
     - at most 0.5
     - 0.308
     - 0.332
     - 0.269
     - 0.342
   * - Open-loop INL of the same ring (% of span)
     - printed
     - 17.4
     - 16.7
     - 16.6
     - 18.3
   * - Ring frequency at 1.40 V (MHz)
     - at most 45
     - 32.87
     - 26.89
     - 26.66
     - 40.97
   * - Smallest staircase rise (counts)
     - at least 50
     - 69
     - 55
     - 53
     - 88
   * - Most ring edges in one clock
     - at most 14
     - 10
     - 9
     - 9
     - 13
   * - Ring edges lost by the counter
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Shortest time between ring edges (ps)
     - printed
     - 826
     - 801
     - 1047
     - 628
   * - Flag delay (clocks)
     - at most 64 at tt
     - 57
     - 46
     - 48
     - not raised by 13 of 32 copies
   * - Staircase code against the line (mV)
     - at most 40 at tt
     - 21.82
     - 131.6
     - 137.4
     - 136.1
   * - Wake-up to 1 % (us)
     - at most 2
     - 0.274
     - 0.307
     - 0.336
     - 0.218
   * - OTA phase margin (degrees)
     - at least 60
     - 101.0
     - 105.9
     - 99.5
     - 98.8
   * - Analog power, rail at 1.40 V (uW)
     - at most 250 at tt
     - 241.6
     - 177.2
     - 186.3
     - 323.4
   * - Disabled supply current (uA)
     - printed
     - 0.021
     - 0.001
     - 0.071
     - 0.032

Off tt the codes move with RA x C1 before trim, so the flag delay and the
code error are held at tt only. At ff_cold the 0.95 V level reads close to
the 1.00 V threshold of 116, and 13 of the 32 copies do not raise the flag.

The 3-sigma offset referred to the rail, from 30 fixed-seed mismatch samples
of the integrator and the three feedback units clocked at the 1.15 V
frequency, spans -16.4 to 8.9 mV at tt, against a limit of +-40 mV. The units'
C1 top plates carry 5.3 fF each in that bench, which gives them the 0.516 pF
of the extraction.

While disabled, every ring node rests within 0.001 mV of a rail, and
vcm moves by at most 0.41 mV when the monitor is enabled. No brown-out
flag was raised in the wake-up runs.

Each packet of C1/6 pulls sum down for about 1 ns, and the OTA brings it
back before the next unit releases its packet a sixth of a period later. At
1.40 V sum at release still sits 4.4 to 5.9 mV above its level at 0.90 V,
which is most of the INL (INL budget).

The core bench (``signoff run signoff/core.toml``, extracted core, vctrl held
0.38 V below vdda, sum held at vcm) measures the switched capacitance and
the nopg's non-overlap, the shortest time at half the supply from phi1 or
phi2 falling to the other rising, in the three units:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Switched capacitance (pF)
     - 0.516
     - 0.570
     - 0.464
   * - Ring frequency (MHz)
     - 44.60
     - 35.63
     - 66.07
   * - nopg non-overlap (ns)
     - 0.472
     - 0.768
     - 0.309

The plan's 0.5 ns of non-overlap at ff_cold is not reached, and it stands in
the pending list. The closed loop at ff_cold holds this non-overlap and meets
its INL row.

Power by block
--------------

The analog power at tt, 241.6 uW with the rail at 1.40 V, splits by block as
below, on the extraction (``make power``, commit 8bc0f36, 2026-12-23; Runs
outside CI, section Analog power by block). Each row is what its block draws
from vdda, so a block's charging of the next block's inputs and wiring is
counted where the current leaves vdda. The switches draw nothing from vdda:
the charge that C1 takes from sum comes from the rail through RA and from the
OTA through C2.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (uW)
   * - OTA, with the rest of the integrator
     - 101.6
   * - Bias block
     - 12.1
   * - V-to-I
     - 5.0
   * - Ring (15 stages)
     - 12.9
   * - Phase buffers (15), with their 28 fF loads
     - 37.8
   * - Feedback clock buffers (3)
     - 5.2
   * - nopg (3), with the phase lines and switch gates
     - 38.3
   * - Reference current, 10 uA at vdda
     - 12.0
   * - Rail current through RA and RB, at 1.40 V
     - 16.6
   * - Total
     - 241.6

Layout
------

The core is drawn by ``layout/core.tcl``, a Magic script that places the
kit's own device generators in rows. Each row cell has its devices in one
row with the signal tracks over them and the rails, the enable and the
starving biases under them, so no supply line runs beside a signal line;
series and parallel devices share their source and drain lines, and a net
whose contacts meet on one bar needs no track. The 15 ring stages are folded
into two rows (stage k above stage 14 - k), all in one orientation, with
every phase buffer in its stage's cell and every ring hop one column less
0.7 um long on a metal5 level over the devices. In each stage the NAND's
output devices and the buffer's input inverter face each other across one
n-to-p boundary, where the ring node lands, and the buffer's other two
inverters across a second one at the cell's left end, where the phase output
leaves. The V-to-I sits at the head
of the bottom row, beside stage 0. The ring2 buffer lies under the ring rows,
the ring12 buffer over them and the ring7 buffer in the free top-row column.
The six C1 units lie in one row in one orientation with a dummy at each end,
their switches under them; the nopg of units 2 and 1 lie left and right of
the switches and that of unit 0 under them. Each nopg row holds its gates in
signal order as n and p groups that face each other across alternate
boundaries (clock inverters, NAND1, the phi2 delay, the phi1 driver, the
phase ports, the phi2 driver, the phi1 delay, NAND2), so its inner nodes use
six short tracks. sum runs on its own track under the switches, away from
the phase lines. The block is 237.9 um by 83.6 um (19,877 um2). It has no
DRC errors in the kit's KLayout deck and matches its schematic in LVS
(``signoff run signoff/core.toml``, which also runs the core bench on the
extraction, as given under Performance).

Every bench that holds the core simulates this extraction, and the leaves
and the core's SPICE level carry no estimated wire loads, so the netlist
that LVS compares is the one that a bench on the schematic would simulate.
The switched capacitance is 0.516 pF at tt on the extraction against
0.484 pF for the leaves alone, because of the top plates' wiring.

.. image:: plots/core_layout.png

Plots
-----

``stair_tt.png`` shows the codes of copies 0 and 16, each over the window
that it closes (top), and the rail and vctrl (bottom) through the staircase
at tt. ``transfer_tt.png`` shows the closed-loop ring frequency against the
rail and the same ring's open-loop frequency against the mean vctrl of each
level at tt (top), and each level's distance from its end-point line in % of
span at the four corners (bottom): the closed loop against the rail, and the
open loop against vctrl, drawn at its level's rail. All come from the
extracted core in the whole sign-off run that the README names, and are made
by ``make plots`` (``scripts/plots.tcl``, which needs gnuplot).

.. image:: plots/stair_tt.png
.. image:: plots/transfer_tt.png
