Crossings of the specification's ranges
=======================================

The four corners of the sign-off run move devices, passives, supply and
temperature together. Slow devices come with wcs passives at 1.08 V, and fast
devices with bcs passives at 1.32 V and -40 C. The specification's ranges also
allow every other pairing, and some of them stress the loop harder. With ss
devices and bcs passives the OTA is slow while RA x C1 is small, so the ring
runs fast at a given rail and the packets come close together. We run the
shortest bench of each block at five such crossings, and the static transfer
and the staircase at the two crossings of ss devices with bcs passives.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Passives (res, cap, hbt)
     - vdda (V)
     - Temperature (C)
   * - ss_bcs_cold
     - ss
     - bcs
     - 1.08
     - -40
   * - ss_bcs_hot
     - ss
     - bcs
     - 1.08
     - 105
   * - ff_wcs_cold
     - ff
     - wcs
     - 1.32
     - -40
   * - ff_low_hot
     - ff
     - bcs
     - 1.08
     - 105
   * - ss_high_cold
     - ss
     - wcs
     - 1.32
     - -40

These runs are a make target outside CI. Their configuration
(``benches/crossings.toml``) holds its own corners and rows, so
``signoff sim`` prints each figure as met or missed, and repeats the cells,
options and benches of the sign-off configuration. Like the sign-off run it
simulates the core on its SPICE level with the estimated wire loads, and it
runs the inl, stair and wake benches as the same command benches, which run
a deck again with a changed option when it stops on a timestep too small.
The ota and offset benches hold no core.

Running them
------------

::

    make crossings

runs the ota, offset and core benches at all five crossings, two simulations
at a time, and then the inl and stair benches at ss_bcs_cold and ss_bcs_hot,
two at a time, each into its own folder under ``build/crossings``::

    signoff sim benches/crossings.toml ota offset core \
      --corner ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_low_hot,ss_high_cold -j 2 --out build/crossings/short
    signoff sim benches/crossings.toml inl --corner ss_bcs_cold -j 1 --out build/crossings/inl_ss_bcs_cold
    signoff sim benches/crossings.toml stair --corner ss_bcs_hot -j 1 --out build/crossings/stair_ss_bcs_hot

and so on for the other two. The offset bench needs a row with samples, and
``signoff`` draws at least two, so every crossing gets two fixed-seed
mismatch samples. The target exits with an error as long as the core bench
gives no figure at two crossings (see below).

Two records follow. Both are from the schematic (the xschem leaves and the
SPICE levels above them, with junction areas and estimated wire loads), made
on 2026-12-22 with ``make crossings`` in a clone of the project.

.. list-table::
   :header-rows: 1

   * - Record
     - Commit
     - OTA
     - Time (UTC)
   * - Before the mend
     - 45cd873
     - Miller capacitor 12 x 12 um (0.22 pF), nulling resistor of 17 squares,
       second stage 40/0.4 um
     - 22:05 to 22:40
   * - After the mend
     - 81ef712
     - Miller capacitor 17 x 17 um (0.43 pF), nulling resistor of 16 squares,
       second stage 30/0.3 um
     - 23:03 to 23:34

Shortest benches at every crossing
----------------------------------

The core bench holds no OTA, so its figures are the same in both records.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - Record
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_low_hot
     - ss_high_cold
   * - OTA phase margin, degrees (at least 60)
     - before
     - 66.3, met
     - 66.8, met
     - 56.0, missed
     - 67.8, met
     - 62.7, met
   * -
     - after
     - 96.0, met
     - 90.6, met
     - 85.4, met
     - 92.1, met
     - 98.2, met
   * - OTA unity-gain frequency, MHz (printed)
     - before
     - 222
     - 135
     - 374
     - 147
     - 335
   * -
     - after
     - 145
     - 80
     - 390
     - 89
     - 335
   * - OTA DC gain, dB (printed)
     - before
     - 57.9
     - 52.7
     - 58.8
     - 50.3
     - 59.3
   * -
     - after
     - 57.3
     - 52.3
     - 58.1
     - 50.8
     - 58.8
   * - Loop unity-gain frequency, MHz (printed)
     - before
     - 172
     - 108
     - 297
     - 117
     - 260
   * -
     - after
     - 102
     - 62
     - 267
     - 68
     - 200
   * - Offset bench, samples 1 and 2, mV (printed)
     - before
     - 66.1, 69.3
     - 64.3, 66.5
     - -50.2, -48.8
     - 68.8, 70.6
     - no reading
   * -
     - after
     - 61.1, 64.4
     - 57.4, 59.6
     - -50.4, -50.1
     - 61.9, 63.9
     - no reading
   * - Ring frequency at vctrl = vdda - 0.38 V, MHz (printed)
     - both
     - no period
     - 30.77
     - 55.74
     - 144.87
     - no period
   * - Switched capacitance, pF (printed)
     - both
     - no period
     - 0.478
     - 0.567
     - 0.477
     - no period

Before the mend the OTA missed its phase margin at ff_wcs_cold by 4
degrees. Fast devices at -40 C give the largest first-stage gm, and wcs
passives make the nulling resistor about 10 % longer, so the loop crossed
unity at 297 MHz, above the nulling zero, where the zero no longer adds lead.
The mended OTA keeps 85 degrees or more at every crossing. A margin near 90
degrees means that the zero's lead still acts at the crossing.

The offset bench clocks the switched capacitor at the datasheet frequency of
1.15 V (20.159 MHz), so away from the typical corner it reads the spread of
RA x C1 as well as the offset, about +60 mV with bcs passives. At
ss_high_cold the packets outweigh the rail current so far that vctrl stands
at vdda (1.3198 V) at both reads, and the printed -0.014 to -0.017 mV is no
measurement. The mended OTA moves the readings by up to 7 mV, most likely
because it also changes the sum error at release at 20 MHz.

The core bench holds vctrl 0.38 V below vdda and reads three ring periods
after 0.1 us. At both ss crossings at -40 C the ring makes fewer than that
before the bench stops (0.34 us at 1.08 V, 0.22 us at 1.32 V), so it prints
no figure. This is a limit of the fixed bias point. In the closed loop at
ss_bcs_cold vctrl settles 0.45 to 0.52 V below vdda and runs the same ring
from 7.8 to 38.8 MHz.

CPU time (ngspice's ``rusage time``) of the core bench was 13 s at
ss_bcs_cold, 87 s at ss_bcs_hot, 104 s at ff_wcs_cold, 199 s at ff_low_hot
and 16 s at ss_high_cold before the mend, and 5 to 15 % more in the second
record, which ran beside other jobs. Every offset run took 18 to 25 s, and
the ota runs print no analysis time (under a second each).

Static transfer and staircase at ss with bcs passives
-----------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_bcs_cold, before
     - ss_bcs_cold, after
     - ss_bcs_hot, before
     - ss_bcs_hot, after
   * - Closed-loop INL, % of span (at most 0.5, the specification's)
     - 0.673, missed
     - 0.325, met
     - 1.301, missed
     - 0.365, met
   * - Open-loop INL of the same ring, % of span (printed)
     - 15.11
     - 15.21
     - 14.61
     - 14.83
   * - Frequency at 1.40 V, MHz (at most 43.6)
     - 38.97, met
     - 38.80, met
     - 38.45, met
     - 38.52, met
   * - INL from the release error alone, % (printed)
     - 0.345
     - 0.258
     - 1.218
     - 0.360
   * - INL from the mean of sum alone, % (printed)
     - 0.012
     - 0.013
     - 0.008
     - 0.006
   * - INL left by the three terms, % (printed)
     - 0.319
     - 0.070
     - 0.103
     - 0.032
   * - Smallest staircase rise, counts (at least 50)
     - 84, met
     - 83, met
     - 81, met
     - 80, met
   * - Most ring edges between two clock edges (at most 14)
     - 12, met
     - 12, met
     - 13, met
     - 12, met
   * - Ring edges lost by the counter (0)
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - Shortest ring edge spacing, ps (printed)
     - 623
     - 635
     - 740
     - 732
   * - Flag delay, clocks (printed, held at tt only)
     - 192
     - 192
     - 194
     - 193
   * - Staircase code against the datasheet line, mV (printed, held at tt only)
     - 95.7
     - 95.7
     - 88.0
     - 88.0

The 43.6 MHz bound is the range budget that keeps margin to the
specification's 45 MHz. The flag delay and the code error are held at the
typical corner only, and at both crossings the copies from 22 or 23 onwards
never raised the flag.

CPU time, closed loop and open ring of the inl bench and the staircase,
every attempt counted:

.. list-table::
   :header-rows: 1

   * - Run
     - ss_bcs_cold, before
     - ss_bcs_cold, after
     - ss_bcs_hot, before
     - ss_bcs_hot, after
   * - inl, s
     - 627 + 246
     - 684 + 261, and 59 for an open ring that stopped
     - 605 + 248
     - 632 + 271
   * - stair, s
     - 510 at trtol 1, after three stops at ibias (176, 126 and 46 s)
     - 368, no stop
     - 404 at trtol 5, after one stop at ibias (148 s)
     - 344, no stop

Where the INL came from
-----------------------

The inl bench splits the INL by mechanism (see "INL budget"). Before the mend
the release term led at both crossings, 1.22 % of the 1.30 % at ss_bcs_hot.
Each level below is compared with the straight line through the 0.90 V and
1.40 V levels, with sum against vcm at the release of the middle unit.

.. list-table::
   :header-rows: 1

   * - Rail (V)
     - ss_bcs_hot, before: f (MHz), off the line (%), sum at release (mV)
     - ss_bcs_hot, after
     - ss_bcs_cold, before
     - ss_bcs_cold, after
   * - 0.90
     - 8.112, 0, -3.39
     - 7.942, 0, -1.25
     - 7.938, 0, -1.49
     - 7.810, 0, 0.02
   * - 1.00
     - 14.364, +0.61, -2.34
     - 14.132, +0.25, 0.56
     - 14.259, +0.37, -0.81
     - 14.091, +0.26, 1.29
   * - 1.10
     - 20.589, +1.13, -1.46
     - 20.280, +0.35, 2.19
     - 20.547, +0.63, -0.08
     - 20.309, +0.33, 2.55
   * - 1.15
     - 23.674, +1.30, -0.74
     - 23.343, +0.37, 2.97
     - 23.663, +0.67, 0.35
     - 23.408, +0.33, 3.10
   * - 1.20
     - 26.702, +1.28, 0.49
     - 26.399, +0.36, 3.66
     - 26.767, +0.67, 0.85
     - 26.504, +0.31, 3.62
   * - 1.30
     - 32.626, +0.81, 4.23
     - 32.468, +0.21, 4.99
     - 32.916, +0.49, 1.99
     - 32.658, +0.17, 4.64
   * - 1.40
     - 38.447, 0, 8.16
     - 38.521, 0, 6.35
     - 38.971, 0, 3.18
     - 38.805, 0, 5.55

With bcs passives the ring runs at 38.5 MHz at 1.40 V against 26.6 MHz at
ss_hot, so the six packets of a period come 4.3 ns apart. The ramp error,
f C1 Vcm / (C2 2 pi UGF), grows in proportion to f. Before the mend sum at
release at ss_bcs_hot rose by 0.14 to 0.17 mV/MHz over the lower levels
and by 0.63 to 0.67 mV/MHz from 1.20 V up, so the top of the transfer held
more than the ramp error. The excess grows with the packet rate and goes
away with more damping in the OTA, so it is the residue of the OTA's
recovery from the previous packet, which the next unit meets when the
packets come close together. After the mend the rise is 0.22 to 0.29 mV/MHz over the whole
range, close to the 0.3 mV/MHz that the ramp error equation gives with the
loop unity-gain frequency of 62 MHz, C1 of 0.48 pF and C2 of 1.85 pF. What
is left bows the transfer by 0.36 %, and a further cut needs more OTA
bandwidth at the same damping, which takes power. At ss_bcs_cold the rest
of the split fell from 0.32 to 0.07 % with the same change.

The mended OTA at the four sign-off corners
-------------------------------------------

The OTA change trades bandwidth for damping, so it was run at the sign-off
corners from ``signoff/hushrail.toml`` before it was kept. The figures
before the mend are those of the whole CI run that the README names (commit
02a7c5e, the same circuit as 45cd873). The runs after it were made on
2026-12-22 with the netlists of 81ef712, the ota runs and inl at ss_cold and
ss_hot in a scratch copy before the commit, and the rest in a clone at
81ef712::

    signoff sim signoff/hushrail.toml ota --corner tt,ss_cold,ss_hot,ff_cold -j 1 --out /tmp/...
    signoff sim signoff/hushrail.toml inl --corner ss_hot -j 1 --out /tmp/...

and the same for the inl, stair, wake and offset benches at the corners
that the table gives.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - tt, before / after
     - ss_cold
     - ss_hot
     - ff_cold
   * - OTA phase margin, degrees (at least 60)
     - 71.6 / 101.0
     - 72.2 / 105.9
     - 75.6 / 99.5
     - 62.3 / 98.8
   * - OTA unity-gain frequency, MHz (printed)
     - 206 / 135
     - 242 / 190
     - 128 / 76
     - 331 / 278
   * - Loop unity-gain frequency, MHz (printed)
     - 157 / 92
     - 181 / 110
     - 101 / 57
     - 251 / 161
   * - Closed-loop INL, % of span (at most 0.5, 0.40 asked by the design review)
     - 0.242 / 0.308
     - 0.432 / 0.268
     - 0.376 / 0.259
     - 0.305 / 0.324
   * - INL from the release error alone, % (printed, after)
     - 0.289
     - 0.212
     - 0.272
     - 0.304
   * - Frequency at 1.40 V, MHz (at most 45)
     - 33.03 / 32.67
     - 27.00 / 26.82
     - 26.82 / 26.57
     - 41.00 / 40.62
   * - CPU time of the inl bench, closed loop + open ring, s
     - 780 + 360 / 627 + 250
     - 618 + 294, and 66 stopped / 499 + 222
     - 588 + 300 / 757 + 227, and 230 stopped
     - 1068 + 348 / 815 + 305
   * - Smallest staircase rise, counts (at least 50)
     - 68 / 68
     - 57 / 56
     - 54 / 52
     - 89 / 87
   * - Most ring edges between two clock edges (at most 14)
     - 11 / 10
     - 9 / 9
     - 9 / 8
     - 13 / 13
   * - Ring edges lost by the counter (0)
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Flag delay, clocks (at most 64, at tt)
     - 58 / 57
     -
     -
     -
   * - Staircase code against the datasheet line, mV (at most 40, at tt)
     - 19.89 / 25.67
     -
     -
     -
   * - Wake-up to 1 % of the final frequency, us (at most 2)
     - 0.276 / 0.281
     - 0.359 / not run
     - 0.336 / 0.346
     - 0.220 / not run
   * - Analog power with the rail at 1.40 V, uW (at most 250, at tt)
     - 235.5 / 235.1
     -
     -
     -
   * - Offset referred to the rail, mV, mean -3 sigma to mean +3 sigma of 30 samples (within +-40, at tt)
     - -15.7 to 8.0 / -19.2 to 4.2
     -
     -
     -
   * - CPU time of the staircase, s
     - 1164 in three attempts / 971 in five attempts
     - 324 / 397 in two attempts
     - 294 / 281
     - 846 in two attempts / 478
   * - CPU time of the wake-up, s
     - 720 in two attempts / 1488 in four attempts
     - 522 / not run
     - 474 / 354
     - 732 / not run

The OTA figures before the mend were run again on 45cd873 and match the CI
run. The mended OTA costs about 40 % of the loop bandwidth at every corner,
and it buys damping. At tt and ff_cold, where the OTA is fast and the packets
recover in time, the larger ramp error shows and the INL rises by 0.066 and
0.019 % of span. At ss_cold and ss_hot the damping wins, as at the
crossings. The worst corner falls from 0.432 % (ss_cold) to 0.324 %
(ff_cold), within the 0.40 % that the design review (finding 26) asks.

The closed loop at ss_hot stopped three times on a timestep too small at
vdda (at 1.44 to 1.65 us, in the 0.90 V level), with gmin at 1e-12 S and
with looser absolute tolerances as well, and read its figure at trtol = 1.
With the previous OTA it ran through at ss_hot in the CI run, so the mended
OTA moves the stop there, while the closed loop at ss_cold, which had
stopped once in the CI run, now runs through. Over the four corners the inl
bench took 65.5 CPU minutes against 73.7 in the CI run, counted with every
attempt. Both figures come from a machine shared with other runs. The
longest run, inl at ff_cold, took 18.7 minutes of wall time with one other
simulation beside it, and inl at ss_hot with its three stops 20.3 minutes.

The power, the wake-up and the counter's headroom hardly move. The
staircase rise falls by 1 to 2 counts, to 52 counts at ss_hot against 50.
The offset's mean moves by -3.6 mV with the same spread, and the staircase
code at tt moves 5.8 mV further from the datasheet line, to 25.67 mV against
40. The cause of that move was not isolated.

At tt the decks stopped on a timestep too small at ibias more often than in
the CI run. The wake-up stopped three times (at 2.00, 1.34 and 3.03 us) and
the staircase four times, and both read their figures at trtol = 1, after
862 and 357 s of stopped attempts. The staircase at ff_cold, which stopped
once in the CI run, ran through. These stops move with any change of the
circuit or the options (see "Design failures"), so single runs do not show
whether the OTA change makes them more frequent.

Smaller Miller capacitors with the same nulling resistor and second stage
were run on the ota bench alone, in scratch copies of the netlist. They keep
the phase margin with less loss of bandwidth, but their closed loops were
not run, so whether they hold the INL at ss_bcs_hot is not known.

.. list-table::
   :header-rows: 1

   * - Miller capacitor
     - Margin at ff_wcs_cold, degrees
     - Margin at ss_bcs_hot, degrees
     - Loop unity-gain frequency at ss_bcs_hot, MHz
     - Loop unity-gain frequency at tt, MHz
   * - 14 x 14 um
     - 75.8
     - 79.3
     - 87
     - 126
   * - 15 x 15 um
     - 79.7
     - 83.7
     - 78
     - 113
   * - 16 x 16 um
     - 82.9
     - 87.4
     - 70
     - 102
   * - 17 x 17 um (kept)
     - 85.4
     - 90.6
     - 62
     - 92

With the mended OTA the planted fault (nulling resistor bypassed, the
patch follows the new schematic) gives 60.4, 60.0, 63.6 and 56.2 degrees at
tt, ss_cold, ss_hot and ff_cold, so the phase-margin row still catches it at
ff_cold, by 3.8 degrees.

Closed loop at eleven levels
----------------------------

The sign-off inl bench reads the closed loop at seven levels. The dense bench
(``benches/inl_dense.sp``) reads it at eleven levels 50 mV apart, from 0.90
to 1.40 V, with the same measurements and output file and reltol 1e-4. Each
level is read after at least four of its own periods at the slowest corner.
It runs as the command bench inl_dense, closed loop only, at tt and ff_cold,
beside the sign-off inl bench at the same corners::

    make inl-dense

Both benches run from ``benches/crossings.toml``, so both hold the same
core and differ only in the number of levels. The record below was made
while that configuration still simulated the extracted core, and with the
OTA before commit 81ef712. It has not been run again on the core's SPICE
level or with the mended OTA.

The results come from the run of 2026-12-22 on commit 81b7e75, with the
configuration as committed in a7b9ceb. The core is the extraction of the
layout that ``make layout`` drew from that commit's script with two
uncommitted changes in it (empty tracks between the ring input, output and
bias rails). Bias and OTA are schematics.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - tt, 11 levels
     - tt, 7 levels
     - ff_cold, 11 levels
     - ff_cold, 7 levels
   * - Closed-loop INL, % of span (at most 0.5, the specification's)
     - 0.150, met
     - 0.140, met
     - 0.423, met
     - 0.439, met
   * - Frequency at 1.40 V, MHz (at most 45)
     - 33.00, met
     - 33.00, met
     - 41.32, met
     - 41.34, met
   * - INL from the release error alone, % of span (printed)
     - 0.300
     - 0.198
     - 0.396
     - 0.285
   * - CPU time of the closed loop, s
     - 1230
     - 642
     - 1605
     - 856

At tt the eleven levels find no larger bow between the sign-off levels. The
levels that both benches read agree within 0.02 % of span, and the largest
error of the dense run (0.150 % at 1.15 V) stands next to the largest of the
sign-off run (0.140 % at 1.10 V). The levels of the dense run at tt, against
the line through its end points, are:

.. list-table::
   :header-rows: 1

   * - Rail (V)
     - 0.90
     - 0.95
     - 1.00
     - 1.05
     - 1.10
     - 1.15
     - 1.20
     - 1.25
     - 1.30
     - 1.35
     - 1.40
   * - f (MHz)
     - 6.727
     - 9.371
     - 12.009
     - 14.648
     - 17.274
     - 19.905
     - 22.507
     - 25.113
     - 27.739
     - 30.395
     - 33.003
   * - Off the line (% of span)
     - 0
     - 0.064
     - 0.103
     - 0.144
     - 0.140
     - 0.150
     - 0.056
     - -0.028
     - -0.033
     - 0.074
     - 0

At ff_cold the dense run reads 0.423 % with its largest error at 1.25 V,
between the sign-off levels of 1.20 V (-0.235 %) and 1.30 V (-0.361 %). The
sign-off run reads 0.439 % at 1.30 V. The levels that both read agree within
0.05 % of span, and most of the difference in INL comes from the 1.40 V end
point (41.322 MHz against 41.339 MHz), which the dense run reads after four
periods where the sign-off run reads after three. Both figures meet the
specification's 0.5 %, and both stand above the 0.40 % that the design review
(finding 26) asks at the four sign-off corners. The dense levels at ff_cold
are:

.. list-table::
   :header-rows: 1

   * - Rail (V)
     - 0.90
     - 0.95
     - 1.00
     - 1.05
     - 1.10
     - 1.15
     - 1.20
     - 1.25
     - 1.30
     - 1.35
     - 1.40
   * - f (MHz)
     - 8.376
     - 11.677
     - 14.975
     - 18.258
     - 21.547
     - 24.839
     - 28.066
     - 31.299
     - 34.614
     - 37.994
     - 41.322
   * - Off the line (% of span)
     - 0
     - 0.019
     - 0.028
     - -0.005
     - -0.022
     - -0.032
     - -0.235
     - -0.423
     - -0.361
     - -0.102
     - 0

The eleven levels cost 1.9 times the CPU of the sign-off closed loop at tt
and ff_cold, so they stay a make target.

Open results
------------

After the mend every row with a limit is met at the crossings, on the
core's SPICE level with the estimated wire loads. These results stay open:

- The core bench gives no ring period at ss_bcs_cold and ss_high_cold,
  where vctrl held 0.38 V below vdda runs the ring too slowly for three
  periods in the bench's time, so ``make crossings`` exits with an error.
- The offset bench gives no reading at ss_high_cold, where vctrl stands at
  vdda at both reads.
- The crossings have not been run on the extracted core, whose wiring on
  nets that carry no estimate already takes the INL and the power past their
  limits at the sign-off corners.
- The closed loop at eleven levels has not been run again.
