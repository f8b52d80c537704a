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
``signoff sim`` prints each figure as met or missed, and it repeats the
cells, options and benches of the sign-off configuration. As in the sign-off
run, the core is simulated as its capacitance-only extraction with a maximum
internal step of 0.25 ns in every transient, and the inl and stair benches
are the same command benches, which run a deck again when it stops on a
timestep too small. Bias and OTA are schematics. The ota and offset benches
hold no core, and the offset bench's nopg, phase buffers and switches are
schematics too.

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
mismatch samples. The target exits with an error when any run gives no
figure.

Two benches behave differently at the cold crossings than at the sign-off
corners. The core bench holds vctrl 0.38 V below vdda, which runs the ring
near 1 MHz with ss devices at -40 C, so the deck runs on past its first
pause at 0.34 us (0.22 us at 1.32 V) until it holds three whole periods. It
counts them from the second rise of ph0 after the enable, or from 0.1 us
where that comes later. With wcs passives
at -40 C the offset bench's packets outweigh the rail current far enough to
drive vctrl into vdda from its usual start, so the deck runs once more with
vctrl starting at 0.3 V. "Design failures" gives the reasons for both.

Results
-------

The figures below come from ``make crossings`` on commit cba6fb7, run on
2026-12-23 from 05:52 to 06:20 UTC, with the core as the extraction of the
layout that ``make layout`` drew from that commit. The same target ran on
commit 27fb40b from 04:44 to 05:14 UTC the same day, with the core and offset
benches as they were before commit cba6fb7. It gave the same figures for the
ota, inl and stair benches and for the core bench at ss_bcs_hot, ff_wcs_cold
and ff_low_hot. Where it differed, the table gives both. No run stopped on a
timestep too small in either, so none was retried.

Both runs came before commit 703497d, which reads the closed loop's first
level 1.55 us after the enable instead of 0.95 us, because at ss_cold and
ss_hot that level had been read about 0.15 % fast (Design failures). That
moved the INL by up to 0.06 % of span at the sign-off corners, so the INL at
the two crossings of ss devices with bcs passives may also move by that
much, which leaves both under the 0.5 % limit. They also came before
commit a2a3542, which gives the offset bench's clocks, phase lines and sum
the extraction's wiring (at tt that moved the offset by less than 0.1 mV).
The crossings were not run again after either commit.

Every row with a limit is met at every crossing.

Shortest benches at every crossing
----------------------------------

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_low_hot
     - ss_high_cold
   * - OTA phase margin, degrees (at least 60)
     - 96.0, met
     - 90.6, met
     - 85.4, met
     - 92.1, met
     - 98.2, met
   * - OTA unity-gain frequency, MHz (printed)
     - 144.5
     - 80.5
     - 389.9
     - 89.5
     - 335.3
   * - OTA DC gain, dB (printed)
     - 57.3
     - 52.3
     - 58.1
     - 50.8
     - 58.8
   * - Loop unity-gain frequency, MHz (printed)
     - 101.7
     - 62.4
     - 266.6
     - 68.4
     - 200.2
   * - Offset bench, samples 1 and 2, mV (printed)
     - 70.4, 74.0
     - 67.1, 69.5
     - -56.1, -54.5
     - 71.9, 74.0
     - -59.2, -57.3
   * - The same on commit 27fb40b
     - 71.2, 74.9
     - 67.1, 69.5
     - -53.0, -51.6
     - 71.9, 74.0
     - no reading
   * - Ring frequency at vctrl = vdda - 0.38 V, MHz (printed)
     - 0.984
     - 35.63
     - 66.07
     - 163.93
     - 1.243
   * - Switched capacitance, pF (printed)
     - 0.472
     - 0.475
     - 0.558
     - 0.474
     - 0.561
   * - nopg non-overlap at half the supply, ns (printed)
     - 0.742
     - 0.768
     - 0.309
     - 0.491
     - 0.441
   * - CPU time of the core bench, s
     - 182.0
     - 91.2
     - 130.0
     - 204.3
     - 142.4
   * - CPU time of the offset bench, samples 1 and 2, s
     - 28.0, 23.6
     - 22.4, 22.1
     - 26.7 + 23.6, 24.3 + 25.5
     - 22.2, 34.3
     - 33.7 + 26.6, 28.1 + 23.9

On commit 27fb40b the core bench gave no figure at ss_bcs_cold and
ss_high_cold, and took 17 s at each.

The OTA has not changed since the previous record, and its figures are the
same. The lowest margin, 85.4 degrees, is at ff_wcs_cold, where fast devices
at -40 C give the largest first-stage gm and wcs passives the longest nulling
resistor.

The offset bench clocks the switched capacitor at the datasheet frequency of
1.15 V (20.159 MHz), so away from the typical corner it reads the spread of
RA x C1 against that clock, and the offset only on top of it. With bcs
passives that is 67 to 74 mV, and with wcs passives at -40 C -54 to -59 mV.
The two samples differ by 1.7 to 3.6 mV. At ff_wcs_cold and ss_high_cold each
sample ran twice (CPU times with a plus), because vctrl rose into vdda from
its usual start. At ff_wcs_cold the earlier deck still printed a figure, but
vctrl had come within 21 mV of vdda in its second window, and the figure was
3.2 mV smaller than from the low start. At ss_bcs_cold the operating point
now converges, so vctrl starts 0.3 V below vdda instead of at vdda, and the
samples moved by -0.8 and -0.9 mV.

The core bench's ring frequency is that of a fixed vctrl and says nothing of
the loop. With ss devices at -40 C the ring runs at 1 MHz there, where the
closed loop at ss_bcs_cold settles 0.45 to 0.51 V below vdda and runs the
same ring from 7.8 to 39.0 MHz (below). The switched capacitance follows the
MIM corner, 0.47 pF with bcs and 0.56 pF with wcs passives, inside the band
of 0.45 to 0.59 pF that the core's own configuration holds at the sign-off
corners. The non-overlap at ff_wcs_cold, 0.31 ns, is the same as at ff_cold
(0.309 ns in the core bench at ff_cold on commit 27fb40b), under the 0.5 ns
that the architecture asks of the nopg at ff_cold.

Static transfer and staircase at ss with bcs passives
-----------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_bcs_cold
     - ss_bcs_hot
   * - Closed-loop INL, % of span (at most 0.5, the specification's)
     - 0.335, met
     - 0.385, met
   * - Open-loop INL of the same ring, % of span (printed)
     - 16.06
     - 15.48
   * - Frequency at 1.40 V, MHz (at most 43.6)
     - 38.97, met
     - 38.67, met
   * - INL from the release error alone, % (printed)
     - 0.244
     - 0.361
   * - INL from the mean of sum alone, % (printed)
     - 0.014
     - 0.004
   * - INL left by the three terms, % (printed)
     - 0.095
     - 0.034
   * - Smallest staircase rise, counts (at least 50)
     - 85, met
     - 80, met
   * - Most ring edges between two clock edges (at most 14)
     - 13, met
     - 12, met
   * - Ring edges lost by the counter (0)
     - 0, met
     - 0, met
   * - Shortest ring edge spacing, ps (printed)
     - 553
     - 687
   * - Flag delay, clocks (printed, held at tt only)
     - 192
     - 193
   * - Staircase code against the datasheet line, mV (printed, held at tt only)
     - 97.6
     - 91.8
   * - CPU time of the inl bench, closed loop + open ring, s
     - 642.1 + 185.1
     - 608.0 + 177.1
   * - CPU time of the staircase, s
     - 282.7
     - 277.2

On commit 27fb40b the inl bench took 617.9 + 199.6 and 589.9 + 186.1 s,
and the staircase 338.5 and 317.3 s. ``signoff sim`` reports these rows as
met "on the schematic" because bias and OTA are schematics, while the core
is its extraction.

The 43.6 MHz bound is the range budget that keeps margin to the
specification's 45 MHz. The flag delay and the code error are held at the
typical corner only. With bcs passives the codes sit above the datasheet
line, by up to 98 mV of rail. At ss_bcs_cold copy 0 reads 111 at 0.95 V
against 90 on the line, only 8 counts under the threshold at the 1.00 V code
(119), and the copies from 22 or 23 onwards never raised the flag.

Each level below is compared with the straight line through the 0.90 V and
1.40 V levels. Sum is taken against vcm, at the release of the middle unit
and as its mean over the level.

.. list-table::
   :header-rows: 1

   * - Rail (V)
     - ss_bcs_cold: f (MHz), off the line (%), sum at release (mV), vctrl (V)
     - ss_bcs_hot: f (MHz), off the line (%), sum at release (mV), vctrl (V)
   * - 0.90
     - 7.843, 0, 0.02, 0.632
     - 7.978, 0, -1.23, 0.792
   * - 1.00
     - 14.146, +0.25, 1.28, 0.610
     - 14.194, +0.26, 0.53, 0.760
   * - 1.10
     - 20.396, +0.33, 2.49, 0.596
     - 20.371, +0.38, 2.18, 0.739
   * - 1.15
     - 23.507, +0.32, 3.05, 0.590
     - 23.441, +0.38, 2.93, 0.731
   * - 1.20
     - 26.624, +0.34, 3.58, 0.585
     - 26.511, +0.39, 3.61, 0.723
   * - 1.30
     - 32.808, +0.20, 4.58, 0.576
     - 32.605, +0.24, 4.94, 0.709
   * - 1.40
     - 38.971, 0, 5.38, 0.568
     - 38.670, 0, 6.30, 0.697
   * - Mean of sum, every level (mV)
     - -0.64 to -0.69
     - -2.36 to -2.60

Both crossings meet the specification's 0.5 % with 0.17 and 0.11 % of span
to spare, and the 1.40 V frequency stays 4.6 MHz under the range budget.
The transfer bows upwards in the middle, as at the sign-off corners, and the
release term is again most of it. Sum at release rises by 0.17 mV/MHz over
the range at ss_bcs_cold and by 0.25 mV/MHz at ss_bcs_hot. The ramp error,
f C1 Vcm / (C2 2 pi UGF), gives 0.18 and 0.29 mV/MHz with the loop
unity-gain frequencies above, C1 from the core bench and C2 at 1.85 pF, so
at ss_bcs_cold the release error is the ramp error alone, and at ss_bcs_hot
it is 15 % below it. Against the previous record on the core's SPICE level
with estimated wire loads (0.325 and 0.365 %, 38.80 and 38.52 MHz), the
extracted core adds 0.010 and 0.020 % of span and 0.17 and 0.15 MHz.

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
core, its extraction, and differ only in the number of levels.

``make inl-dense`` ran on commit cba6fb7 on 2026-12-23 from 06:26 to
07:05 UTC. The inl bench gave its figures at both corners, and the dense
bench gave none, because its deck did not write the end of each level,
which the INL measurement checks since the seven-level deck began to write
it. Commit e2744e4 adds it. The dense bench then ran from that commit with
the target's own command line, from 07:00 to 07:40 UTC::

    signoff sim benches/crossings.toml inl_dense --corner tt -j 1 --out build/inl_dense/inl_dense_tt

and the same at ff_cold. No run stopped on a timestep too small.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - tt, 11 levels
     - tt, 7 levels
     - ff_cold, 11 levels
     - ff_cold, 7 levels
   * - Closed-loop INL, % of span (at most 0.5, the specification's)
     - 0.297, met
     - 0.284, met
     - 0.316, met
     - 0.346, met
   * - Frequency at 1.40 V, MHz (at most 45)
     - 32.88, met
     - 32.88, met
     - 40.98, met
     - 40.97, met
   * - INL from the release error alone, % of span (printed)
     - 0.290
     - 0.274
     - 0.289
     - 0.290
   * - CPU time of the closed loop, s
     - 1224.8
     - 665.9
     - 1551.4
     - 873.1

At tt the eleven levels find nothing between the sign-off levels that the
seven miss. The levels
that both benches read agree within 0.015 MHz (0.06 % of span), and the
largest error of the dense run (0.297 % at 1.15 V) stands next to the largest
of the sign-off run (0.284 % at 1.20 V). At ff_cold the levels that both read
agree within 0.002 MHz, except the 1.40 V end point (40.984 against
40.967 MHz), which the dense run reads after four periods where the sign-off
run reads after three. That end point alone takes the INL from 0.346 to
0.316 %. Both runs meet the specification's 0.5 % at both corners, and stay
under the 0.40 % that the design review (finding 26) asks at the sign-off
corners. The inl bench took 219.0 and 222.3 s more for its open ring at tt
and ff_cold. The eleven levels cost 1.8 times the CPU of the sign-off closed
loop, so they stay a make target.

The levels of the dense runs, against the line through their end points:

.. list-table::
   :header-rows: 1

   * - Rail (V)
     - tt: f (MHz), off the line (% of span)
     - ff_cold: f (MHz), off the line (% of span)
   * - 0.90
     - 6.706, 0
     - 8.315, 0
   * - 0.95
     - 9.353, +0.111
     - 11.617, +0.109
   * - 1.00
     - 11.993, +0.198
     - 14.912, +0.195
   * - 1.05
     - 14.622, +0.239
     - 18.198, +0.254
   * - 1.10
     - 17.253, +0.291
     - 21.478, +0.292
   * - 1.15
     - 19.873, +0.297
     - 24.753, +0.317
   * - 1.20
     - 22.487, +0.284
     - 28.019, +0.316
   * - 1.25
     - 25.100, +0.267
     - 31.279, +0.295
   * - 1.30
     - 27.701, +0.200
     - 34.542, +0.283
   * - 1.35
     - 30.285, +0.071
     - 37.764, +0.146
   * - 1.40
     - 32.884, 0
     - 40.984, 0

Both transfers bow upwards by about 0.3 % in the middle, which is the release
term of the INL budget. The previous record of this run (2026-12-22, commit
81b7e75, an earlier extraction and the OTA before commit 81ef712) read 0.150
and 0.423 % at tt and ff_cold with eleven levels.

History
-------

The previous record (2026-12-22, ``make crossings`` in a clone at commits
45cd873 and 81ef712) ran the core's SPICE level before its layout rework,
with estimated wire loads. It found the OTA's phase margin at 56.0 degrees
at ff_wcs_cold, and the closed-loop INL at 0.673 % at ss_bcs_cold and
1.301 % at ss_bcs_hot, where the slow OTA had not recovered sum from one
packet before the next unit released. The OTA's Miller capacitor then went
from 12 x 12 um to 17 x 17 um, with a nulling resistor of 16 squares and a
30/0.3 um second stage ("Design failures"). That gave 85.4 degrees and
0.325 and 0.365 % at the crossings, and 0.308, 0.268, 0.259 and 0.324 % at
tt, ss_cold, ss_hot and ff_cold on the SPICE level. Smaller Miller
capacitors of 14 to 16 um square kept 75.8 to 82.9 degrees at ff_wcs_cold
on the ota bench, but their closed loops were not run. The same record
already showed the core bench without a ring period at ss_bcs_cold and
ss_high_cold and the offset bench without a reading at ss_high_cold.

Open results
------------

Every bench gives its figures at every crossing, and every row of
``benches/crossings.toml`` with a limit is met. These runs were not made:

- the static transfer and the staircase at ff_wcs_cold, ff_low_hot and
  ss_high_cold, where only the shortest benches run;
- the wake-up bench at any crossing;
- more than two mismatch samples of the offset bench at a crossing.

The nopg non-overlap at ff_wcs_cold (0.31 ns) is under the 0.5 ns that the
architecture asks of the nopg at ff_cold, as at ff_cold itself. It is a
printed row here, and the pending list carries it as nopg_overlap.
