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

Every figure here comes from the schematic (xschem leaves and the SPICE
levels above them, with junction areas and estimated wire loads), simulated
in ngspice by ``signoff run signoff/hushrail.toml``. The core (ring, V-to-I,
phase buffers, nopg and the switched capacitor) is drawn and passes DRC and
LVS, and its extraction meets the power and INL rows at the corners where it
was run, but not every bench has been run on it, so the rows are not yet
judged on it (see Layout).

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
     - monitored rail, 0.9 to 1.4 V; draws 5.6 to 11.9 uA while enabled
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

The figures come from the schematic, simulated by the whole sign-off run
that the README names, at the four corners of the specification: tt (1.2 V,
27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 105 C, wcs) and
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
     - 0.291
     - 0.293
     - 0.258
     - 0.326
   * - Open-loop INL of the same ring (% of span)
     - printed
     - 16.8
     - 16.5
     - 16.2
     - 17.9
   * - Ring frequency at 1.40 V (MHz)
     - at most 45
     - 32.68
     - 26.81
     - 26.58
     - 40.62
   * - Smallest staircase rise (counts)
     - at least 50
     - 68
     - 56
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
   * - Flag delay (clocks)
     - at most 64 at tt
     - 57
     - 46
     - 48
     - not raised by 12 of 32 copies
   * - Staircase code against the line (mV)
     - at most 40 at tt
     - 25.67
     - 133.5
     - 141.2
     - 128.4
   * - Wake-up to 1 % (us)
     - at most 2
     - 0.280
     - 0.420
     - 0.344
     - 0.223
   * - OTA phase margin (degrees)
     - at least 60
     - 101.0
     - 105.9
     - 99.5
     - 98.8
   * - Analog power, rail at 1.40 V (uW)
     - at most 250 at tt
     - 243.0
     - 177.5
     - 186.8
     - 325.7
   * - Disabled supply current (uA)
     - printed
     - 0.022
     - 0.001
     - 0.071
     - 0.033

Off tt the codes move with RA x C1 before trim, so the flag delay and the
code error are held at tt only; at ff_cold the 0.95 V level reads close to
the 1.00 V threshold, and 12 of the 32 copies do not raise the flag.

The 3-sigma offset referred to the rail, from 30 fixed-seed mismatch samples
of the integrator and the three feedback units clocked at the 1.15 V
frequency, spans -20.7 to 4.9 mV at tt, against a limit of +-40 mV.

While disabled, every ring node rests within 0.001 mV of a rail, and vcm moves
by at most 0.41 mV when the monitor is enabled. No brown-out flag was raised
in the wake-up runs.

Each packet of C1/6 pulls sum down for about 1 ns, and the OTA brings it
back before the next unit releases its packet a sixth of a period later. At
1.40 V sum at release still sits 4.5 to 6.0 mV above its level at 0.90 V, which
is most of the INL (``doc/inl_budget.rst``).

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
extraction: 0.517 pF of switched capacitance at tt, 0.464 pF at ff_cold and
0.570 pF at ss_hot).

The estimated wire loads of the schematic come from its extraction
(``signoff extract signoff/core.toml core``): ring nodes 8.1 to 8.5 fF, and
10.3 to 11.6 fF on the three that feed a clock buffer, against 10 fF; phase
lines 14.0 to 19.3 fF against 20 fF; feedback clocks 10.9 to 14.8 fF against
15 fF; phase outputs 5.5 to 6.8 fF against 7 fF; vbp and vbn 52.8 and
48.9 fF against 50 fF. The leaves carry the inner nodes' wiring (nopg 6 to
15 fF a node, phase buffer 3.5 and 3.9 fF, the NAND's vp 3 fF). On the
extraction the wake bench reads 241.7 uW at tt, and the closed loop reads
0.296 % INL at tt, 0.289 % at ss_cold and 0.281 % at ss_hot
(``doc/runs.rst``). The inl bench at ff_cold did not finish on it within
its 25 minutes, and the staircase and offset benches have not been run on
it, so the rows of this datasheet are simulated on the schematic with the
estimates.

.. image:: plots/core_layout.png

Plots
-----

``stair_tt.png`` shows the codes of copies 0 and 16 (top) and the rail and
vctrl (bottom) through the staircase at tt. ``transfer_tt.png`` shows the
closed-loop ring frequency against the rail and the same ring's open-loop
frequency against the mean vctrl of each level, at tt. Both are made by
``make plots`` (``scripts/plots.tcl``) from the typical-corner runs of the
whole sign-off run named above.

.. image:: plots/stair_tt.png
.. image:: plots/transfer_tt.png
