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

The figures come from the schematic, in the whole sign-off run that the
README names (commit aec1051), as the inl bench prints them. Sum at release
and the mean of sum are given against vcm at 0.90 V and at 1.40 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Closed-loop INL (% of span)
     - 0.242
     - 0.432
     - 0.376
     - 0.305
   * - vcm term (%)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - mean term (%)
     - 0.018
     - 0.014
     - 0.007
     - 0.024
   * - release term (%)
     - 0.239
     - 0.241
     - 0.344
     - 0.369
   * - rest (%)
     - 0.042
     - 0.192
     - 0.035
     - 0.139

The release term is the ramp error and the settling residue together, and
it follows the loop bandwidth: largest at ff_cold and ss_hot. At ss_hot the OTA's loop
unity-gain frequency is 101 MHz against 157 MHz at tt, and at ff_cold the ring runs fastest (41 MHz at 1.40 V), so the packets come closest together. The rest is largest
at ss_cold, whose closed loop was run again with gmin at 1e-12 S after a
timestep stop; the same corner retried at trtol = 1 in an earlier run gave
0.37 % in all, which puts about 0.06 % of the rest in the numerics.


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
the schematic before, and its release term is 0.345 % at ss_hot
(``doc/runs.rst``).

The next step, if the INL must drop further, is more OTA bandwidth at
ss_hot, which the power row leaves little room for at a 1.40 V rail.
