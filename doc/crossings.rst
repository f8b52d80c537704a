Crossings of the specification's ranges
=======================================

The four corners of the sign-off run move devices, passives, supply and
temperature together. Slow devices come with wcs passives at 1.08 V, and fast
devices with bcs passives at 1.32 V and -40 C. The specification's ranges also allow
every other pairing, and some of them stress the loop harder. With ss devices
and bcs passives the OTA is slow while RA x C1 is small, so the ring runs
fast at a given rail and the packets come close together. We run the
shortest bench of each block at five such crossings, and the static transfer
and the staircase at the two crossings of ss devices with bcs passives.

These runs are make targets outside CI. Their configuration
(``benches/crossings.toml``) repeats the cells, options and benches of the
sign-off configuration, simulates the core as its extraction, and holds its
own corners and rows, so ``signoff sim`` prints each figure as met or missed.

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

Every bench that holds the core (core, inl, stair, inl_dense) simulates the
capacitance-only extraction of the drawn core, with the schematic for the
rest. The ota and offset benches hold no core and run on the schematic.

Shortest benches at every crossing
----------------------------------

The ota, offset and core benches run at all five crossings, two simulations
at a time, and then the inl and stair benches at ss_bcs_cold and ss_bcs_hot::

    make crossings

Each run has its own folder under ``build/crossings``. The whole target takes
about 30 minutes of wall time. The offset bench needs a row with samples, and
``signoff`` draws at least two, so every crossing gets two fixed-seed
mismatch samples.

The results below come from the run of 2026-12-22 on commit 5bad3e0, with the
configuration as committed in 951f5b7. The core is the extraction of the
drawn core of that commit, whose wiring was later measured at about three
times the estimated wire loads. The ota and offset figures are on the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_low_hot
     - ss_high_cold
   * - OTA phase margin, degrees (at least 60)
     - 69.5, met
     - 70.1, met
     - 53.5, missed
     - 70.9, met
     - 61.4, met
   * - OTA unity-gain frequency, MHz (printed)
     - 236
     - 139
     - 410
     - 154
     - 369
   * - OTA DC gain, dB (printed)
     - 57.6
     - 52.5
     - 58.4
     - 50.8
     - 58.9
   * - Loop unity-gain frequency, MHz (printed)
     - 179
     - 111
     - 329
     - 121
     - 286
   * - Offset bench, samples 1 and 2, mV (printed)
     - 92.1, 95.4
     - 89.2, 91.3
     - -28.9, -27.3
     - 92.5, 94.3
     - no reading (vctrl at vdda)
   * - Ring frequency at vctrl = vdda - 0.42 V, MHz (printed)
     - no period
     - 18.75
     - 41.41
     - 58.96
     - no period
   * - Switched capacitance, pF (printed)
     - no period
     - 0.472
     - 0.556
     - 0.472
     - no period

The OTA misses its phase margin at ff_wcs_cold. Fast devices at -40 C give
the highest unity-gain frequency, and wcs passives add to the load, so the
loop crosses at 329 MHz with 53.5 degrees. At ss_high_cold it keeps only
1.4 degrees of margin.

The offset bench clocks the switched capacitor at the datasheet frequency of
1.15 V (20.159 MHz), so away from the typical corner it reads the spread of
RA x C1 as well as the offset. With bcs passives that adds about +90 mV, and
the two samples differ by only 1.5 to 3.2 mV. At ss_high_cold the packets
outweigh the rail current so far that vctrl stands at vdda (1.3198 V) at both
reads, and the printed -0.017 mV is no measurement. At ff_wcs_cold vctrl has
reached 1.19 V of 1.32 V by the second read.

The core bench holds vctrl 0.42 V below vdda and reads three ring periods
before 0.34 us (0.22 us when vdda is above 1.25 V). At both ss crossings at
-40 C the ring makes fewer than that, so the bench prints no figure. A longer
copy of the deck (4 us, on the previous layout) saw one rising edge of ph0
at ss_bcs_cold and at ss_high_cold and not four more, so at that bias the
V-to-I runs the ring below about 1 MHz there. The fixed bias point limits
these two readings. In the closed loop vctrl settles lower, and the inl bench
at ss_bcs_cold runs the same ring from 8 to 40 MHz.

Static transfer and staircase at ss with bcs passives
-----------------------------------------------------

These are the last four runs of ``make crossings``, from the same run and
commit as above, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_bcs_cold
     - ss_bcs_hot
   * - Closed-loop INL, % of span (at most 0.5, the specification's)
     - 1.862, missed
     - 4.747, missed
   * - Open-loop INL of the same ring, % of span (printed)
     - 12.29
     - 12.17
   * - Frequency at 1.40 V, MHz (at most 43.6)
     - 40.05, met
     - 41.39, met
   * - Smallest staircase rise, counts (at least 50)
     - not run
     - 82, met
   * - Most ring edges between two clock edges (at most 14)
     - not run
     - 13, met
   * - Ring edges lost by the counter (0)
     - not run
     - 0, met
   * - Shortest ring edge spacing, ps (printed)
     - not run
     - 614

The 43.6 MHz bound is the range budget that keeps margin to the
specification's 45 MHz. CPU time was 647 s for the closed loop and 196 s for
the open ring at ss_bcs_cold, 577 s and 184 s at ss_bcs_hot, and 608 s for
the staircase at ss_bcs_hot.

The closed-loop INL misses at both crossings, by factors of about 4 and 9.5.
The levels show where. Each frequency is compared with the straight line through
the 0.90 V and 1.40 V levels, and the last columns give sum against vcm at
the moment the middle feedback unit releases its packet.

.. list-table::
   :header-rows: 1

   * - Rail (V)
     - f, ss_bcs_cold (MHz)
     - Off the line (% of span)
     - Sum at release (mV)
     - f, ss_bcs_hot (MHz)
     - Off the line (% of span)
     - Sum at release (mV)
   * - 0.90
     - 7.97
     - 0
     - -1.3
     - 8.12
     - 0
     - -2.8
   * - 1.00
     - 14.39
     - 0.00
     - -0.6
     - 14.44
     - -1.01
     - -1.8
   * - 1.10
     - 20.73
     - -0.23
     - 0.5
     - 20.70
     - -2.18
     - 0.9
   * - 1.15
     - 23.87
     - -0.43
     - 1.0
     - 23.68
     - -3.23
     - 4.4
   * - 1.20
     - 26.96
     - -0.80
     - 2.3
     - 26.68
     - -4.21
     - 7.1
   * - 1.30
     - 33.04
     - -1.86
     - 9.9
     - 33.16
     - -4.75
     - -0.8
   * - 1.40
     - 40.05
     - 0
     - -3.8
     - 41.39
     - 0
     - -32.1

At ss_bcs_hot the 1.40 V level stands well above the line through the
others (82 MHz/V from 1.30 V against 62 MHz/V below), and there the middle
unit releases its packet with sum 32 mV below vcm. With six packets a period
at 41 MHz the packets come 4 ns apart, which leaves sum little time to
recover from the previous packet. At ss_bcs_cold sum is 10 mV high at the
1.30 V release. The bench prints the INL split by mechanism: the release
error alone accounts for 3.1 % at ss_bcs_cold and 6.4 % at ss_bcs_hot.

The staircase at ss_bcs_cold did not run. Its operating point fails (gmin
stepping, source stepping and the transient start all stop with "timestep
too small"). The INL deck carries a shunt of 1 TOhm on every node because
its operating point at ss_cold converges only with one, and the staircase
deck has no such shunt. A copy of the
generated deck with ``rshunt=1e12`` added converges and gives 84 counts of
rise, 13 edges at most, none lost and 556 ps. That copy is not part of the
make target and its figures are not a row.

The staircase bench also prints the flag delay and the code error, which the
specification holds at the typical corner only. At ss_bcs_hot they read
194 clocks and 143.8 mV, and several counter copies never raised the flag.

An earlier run of the same target on commit 3a51f6b, before the nopg delay
devices went to L = 0.5 um and the C1 units to 7.25 um, gave 2.374 % and
5.872 % closed-loop INL, 38.08 MHz and 36.76 MHz at 1.40 V, and at ss_bcs_hot
a rise of 65 counts with 12 edges and none lost. The phase margin at
ff_wcs_cold was 54.3 degrees.

Closed loop at eleven levels
----------------------------

The sign-off inl bench reads the closed loop at seven levels. The dense bench
(``benches/inl_dense.sp``) reads it at eleven levels 50 mV apart, from 0.90
to 1.40 V, with the same measurements and output file and reltol 1e-4. Each
level is read after at least four of its own periods at the slowest corner.
It runs as the command bench inl_dense, closed loop only, at tt and ff_cold,
beside the sign-off inl bench at the same corners::

    make inl-dense

The sign-off configuration now runs its rows on the core's SPICE level with
estimated wire loads. Both benches here run from ``benches/crossings.toml``,
so both hold the same extracted core and the difference between them is the
number of levels alone.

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

The crossings leave these results open. None of them is a row of the
sign-off run, and each stands here as it came out.

- The closed-loop INL misses the specification's 0.5 % at ss_bcs_cold
  (1.862 %) and ss_bcs_hot (4.747 %), on the first drawn core.
- The OTA phase margin misses 60 degrees at ff_wcs_cold (53.5 degrees).
- The staircase bench does not reach an operating point at ss_bcs_cold.
- The offset bench gives no reading at ss_high_cold, where vctrl stands at
  vdda.
- The core bench gives no ring period at ss_bcs_cold and ss_high_cold.
