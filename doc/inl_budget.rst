INL budget
==========

The closed loop balances the rail current against the packets, so its
frequency follows the node equation

::

    f = (Vrail - (1 + RA/RB) sum_mean) / (RA C1 sum_release)

where sum_mean is the mean of sum over a period, which RA and RB see, and
sum_release is sum at the moment a C1 unit opens. With both at Vcm the
transfer is the datasheet line. The inl bench reads, at every level, the
mean of vcm, the mean of sum and sum at the release of the middle unit's
phi2, and splits the end-point INL into the terms that each of them makes:

* vcm: the source of vcm away from 0.45 V. vcm is settled before every level,
  so this term is zero.
* mean: the mean of sum against vcm. The dips that each packet makes pull it
  2 to 4 mV below vcm, but the offset is nearly the same at every level and
  changes the slope rather than the shape.
* release: sum at release against vcm. This holds the OTA's ramp error,
  f C1 Vcm / (C2 2 pi UGF), which grows with f, and the residue of the last
  dip, which has a sixth of a period less the non-overlap to settle. It is
  the largest term at every corner.
* rest: what is left when the three terms are taken out of the measured
  frequencies: the switches' charge, the rppd voltage coefficient and the
  first-order approximation of the split.

Each term is the end-point INL of the transfer that the term alone would
make, so the terms do not add up to the total. They are printed by the inl
bench as ``inl.budget_vcm_pct``, ``inl.budget_mean_pct``,
``inl.budget_release_pct`` and ``inl.budget_rest_pct``.

Budget at the four corners
--------------------------

The figures come from the core's extraction (capacitance only, with bias
and the OTA as schematics), in the whole sign-off run that the README
names, as the inl bench prints them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Closed-loop INL (% of span)
     - 0.308
     - 0.332
     - 0.269
     - 0.342
   * - vcm term (%)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - mean term (%)
     - 0.002
     - 0.006
     - 0.008
     - 0.010
   * - release term (%)
     - 0.282
     - 0.203
     - 0.269
     - 0.290
   * - rest (%)
     - 0.036
     - 0.131
     - 0.022
     - 0.067

The release term is the ramp error and the settling residue together, and
it leads at every corner. It follows the ring's top frequency against the
loop bandwidth: at ff_cold the ring runs fastest (41.0 MHz at 1.40 V), and at
ss_hot the OTA's loop unity-gain frequency is lowest (57 MHz against 92 MHz
at tt). Against the schematic with estimated wire loads (0.291, 0.293, 0.258
and 0.326 % in the sign-off run of commit eed8e1c) the extraction reads
0.01 to 0.04 % higher, and every corner keeps 0.058 % or more of room to
the 0.40 % that leaves room for mismatch. The first level is now read
1.55 us after the enable, where it had been read before the loop settled
at ss_cold and ss_hot (Design failures). At ss_cold the rest holds
0.13 %, the most of any corner, which the three named terms don't explain.
Note that one run of the closed loop carries about 0.03 % of numerical
spread (Design failures).

The release error moves with the rail as the ramp error predicts. From 0.90
to 1.40 V the inl bench's ``sum_release_error_mv`` rises by the amounts
below, against f C1 Vcm / (C2 2 pi UGF) over the same change of f, with C1/C2
at 0.516/1.85 and the loop unity-gain frequency that the ota bench prints
at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Ring frequency, 0.90 to 1.40 V (MHz)
     - 6.71 to 32.87
     - 5.40 to 26.89
     - 5.48 to 26.66
     - 8.31 to 40.97
   * - Loop unity-gain frequency (MHz)
     - 91.7
     - 109.6
     - 57.1
     - 160.8
   * - Rise of the release error, measured (mV)
     - 5.48
     - 4.44
     - 5.89
     - 5.09
   * - Rise from the ramp error alone (mV)
     - 5.70
     - 3.91
     - 7.41
     - 4.06

The two agree within 4 % at tt and 14 % at ss_cold. At ss_hot the measured
rise is 21 % below the single-pole figure, and at ff_cold 25 % above it,
where a sixth of a 24 ns period less the non-overlap leaves the least time
for the residue of the last packet to settle.


Where it points
---------------

The release term leads, so we attacked it first. C2 went from 1.7 pF to
1.85 pF, as far as the loop gain at 105 C allows (g = 1.18 against the 1.14
that the ripple needs), and the OTA's nulling resistor from 3.5 kOhm to
4.4 kOhm, which moves its zero into the left half plane and gives 8 to 13 %
more loop bandwidth at 62 degrees or more of margin. Together they cut the
ramp error by about 17 % at ss_hot. C1 was split into three units clocked
five ring stages apart, which cuts each dip to a third but leaves a sixth of
a period less the non-overlap for it to settle. With the first drawn core
the non-overlap grew to 3 ns at tt and the release term reached 1.26 % at
ss_hot, so the nopg delay devices went to 0.5 um. On the compacted core the
wiring of the nopg's inner nodes still stretched the non-overlap to 0.91 to
0.95 ns at tt, and the release term read 0.44 % at ss_hot. With the nopg
regrouped in the layout and its delay devices at 0.2 um, the extraction's
non-overlap is 0.50 to 0.53 ns at tt and 0.33 to 0.35 ns at ff_cold, as on
the schematic before (the core bench now prints the shortest gap of both
edges in the three units, 0.47 ns at tt and 0.31 ns at ff_cold), and its
release term was 0.345 % at ss_hot with the earlier OTA (Runs outside CI).

The OTA was then given a 0.43 pF Miller capacitor for the crossings of ss
devices with bcs passives, where the packets come 4.3 ns apart and the
earlier OTA did not recover sum from one packet before the next (1.30 % INL
at ss_bcs_hot, Crossings of the specification's ranges). The next step, if
the INL must drop further, is more OTA bandwidth without that ringing, which
the power row leaves little room for at a 1.40 V rail.
