Runs outside CI
===============

Some runs take too long for CI and are made by hand through make targets.
Each section gives the command, the corner and the date of the last run, the
netlist it simulated and its figures. A run that misses its criterion is
recorded as it came out.

The extracted core is the capacitance-only extraction of the drawn core that
``signoff sim`` makes from ``build/layout/core.gds``, with the bias and the
OTA as schematics. The layout changed several times on 2026-12-22, so each
table names the layout that its runs used. Between commit 28cd240 and
commit 27fb40b the configurations ran the core's SPICE level with estimated
wire loads, and the sections on the extraction made then set it for their
runs by hand. Since commit 27fb40b every configuration simulates the
extraction, and ``make`` targets need no change for it.

Staircase at sub-clock offsets
------------------------------

The staircase bench puts its four steps 1 ns after a window boundary of
copy 0, so copies 0 and 16 each read every level from a window whose samples
lie wholly in it. In the product the steps come at any time, and a step late
in the first clock of a window leaves part of the previous level in it. The
deck parameter ``step_offset`` moves all four steps later, and the sweep
takes it from 0 to 8.75 ns in steps of 1.25 ns, which covers one clock. We
run it at ss_hot, where the rise is smallest::

    make stair-offsets

Each offset runs in its own folder under ``build/stair_offsets``, two at a
time. The smallest rise of each run is taken over copies 0 and 16 and over
the three steps, as in the staircase row of the specification (at least 50
counts). The sweep takes about 40 minutes, and every run reads the netlists
and the layout when it starts, so in a tree where the core is being changed
the sweep should be run from a clean clone.

The last sweep was made on 2026-12-22 from 04:10 to 04:46 UTC in a clean
clone at commit 2dff470, so all eight runs used the extracted core of the
layout of commit 5fbaeab. The codes are given as copy 0 / copy 16.

.. list-table::
   :header-rows: 1

   * - Offset (ns)
     - 0.95 V
     - 1.10 V
     - 1.25 V
     - 1.40 V
     - Smallest rise (counts)
     - Flag delay (clocks)
   * - 0.00
     - 84 / 74
     - 136 / 126
     - 191 / 198
     - 256 / 250
     - 52
     - 49
   * - 1.25
     - 84 / 74
     - 136 / 126
     - 191 / 198
     - 257 / 250
     - 52
     - 49
   * - 2.50
     - 84 / 74
     - 136 / 126
     - 191 / 198
     - 256 / 249
     - 51
     - 49
   * - 3.75
     - 85 / 73
     - 136 / 126
     - 190 / 198
     - 257 / 250
     - 51
     - 50
   * - 5.00
     - 85 / 74
     - 136 / 125
     - 190 / 198
     - 256 / 249
     - 51
     - 50
   * - 6.25
     - 85 / 74
     - 136 / 125
     - 190 / 198
     - 256 / 249
     - 51
     - 50
   * - 7.50
     - 85 / 73
     - 136 / 125
     - 190 / 198
     - 256 / 248
     - 50
     - 50
   * - 8.75
     - 85 / 74
     - 136 / 124
     - 190 / 198
     - 256 / 249
     - 50
     - 50

The smallest rise over all offsets is 50 counts, at 7.50 and 8.75 ns, which
just meets the specification's 50, so no margin is left at ss_hot. Moving
the steps through the clock moves each code by at most one count, and the
smallest rise by 2 counts against the placement of the staircase bench. The
runs took 481 to 577 s of ngspice analysis time each. Every run counted at
most 9 ring edges in one clock and lost none.

Rail collapse
-------------

The collapse bench holds the rail at 1.2 V while the 32 counter copies
qualify, drops it to 0 V for 1 us, returns it to 0.95 V for 160 clocks and
then steps it to 1.2 V for 96 clocks. Below V0 the integrator winds vctrl up
to vdda, and the ring has to get back through the dead zone of the V-to-I
once the rail is back. Two criteria are judged, each worst over the 32
window placements:

* the flag is high in every window that lies wholly inside the collapse;
* every window that lies wholly inside a level after the return, and begins
  32 or more clocks after that level's step, reads within 1 % of span of the
  level's settled code.

The span is 259.6 counts, the codes of the datasheet line from 0.90 to
1.40 V, so 1 % is 2.6 counts. The settled code of a level is the mean over
the copies of each copy's last window in it. The rule is applied from the
step to 1.2 V too, because the first windows after any step carry the loop's
ordinary step deficit. The run is made with::

    make collapse

It uses its own configuration (``benches/runs.toml``), because every bench
of the configurations in ``signoff/`` runs in CI.

The last runs were made on 2026-12-22 from 03:28 to 03:50 UTC with the
benches of commit e5bc0e7, on the extracted core of the layout as it was
built in the tree at 03:28, between commits c060df7 and 4573e93. An earlier
run at ss_hot, made at 02:58 on the schematic with the core's estimated wire
loads (before the layout replaced them), is listed beside them. Its figures
were computed by the measurement of commit e5bc0e7 from that run's files.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot, extracted
     - ff_cold, extracted
     - ss_hot, schematic
   * - Windows inside the collapse with the flag low (must be 0)
     - 0
     - 0
     - 0
   * - Worst window 32 clocks or more after its step, % of span (at most 1)
     - 25.25
     - 9.03
     - 14.11
   * - Clocks from the return to the end of the last window outside 1 %
     - 101
     - 75
     - 91
   * - Clocks from the step to 1.2 V until the flag falls
     - 53
     - 38
     - 50
   * - Settled code at 1.2 V before the collapse
     - 165.3
     - 256.4
     - 175.8
   * - Settled code at 0.95 V after the collapse
     - 69.6
     - 106.4
     - 73.6
   * - Settled code at 1.2 V after the collapse
     - 165.4
     - 256.8
     - 176.0
   * - Most ring edges in one clock
     - 6
     - 9
     - 7
   * - Ring edges lost by the counter
     - 0
     - 0
     - 0
   * - ngspice analysis time, s
     - 593
     - 1059
     - 741

The collapse fails its recovery criterion at both corners. The flag is held
through the collapse, but after the return the ring stays near its floor
while vctrl comes down from vdda. At ss_hot it restarts about 60 clocks after
the return, so the window that begins 32 clocks after the return reads 4
counts against 69.6. The loop then overshoots by up to 6 counts and is within
1 % of span 101 clocks after the return. At ff_cold the ring restarts about
40 clocks after the return, and the window at 32 clocks reads 83 against
106.4. The codes before and after the collapse agree within 0.4 counts, so
nothing is left once the loop has settled. This is the windup that the vctrl
clamp is meant to remove, and the clamp has to be built.

On the extraction with the largest step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since commit 27fb40b ``benches/runs.toml`` simulates the core's extraction
and the collapse deck gives tran a largest step of 0.25 ns. Without a clamp
the collapse at ss_hot was run on commit a36bff7 on 2026-12-23 (``signoff
sim benches/runs.toml collapse --corner ss_hot``, 474.1 s of analysis time,
first attempt): the flag is held through the collapse (0 windows low), the
worst window 32 clocks or more after its step is 20.05 % of span off, the
last window outside 1 % ends 96 clocks after the return, the flag falls 50
clocks after the step to 1.2 V, and at most 6 ring edges fall in one clock.
At ff_cold the same deck on commit 27fb40b stopped on a timestep too small
at 3.88 us; paused 1 ns before the stop and resumed by hand, it read 7.10 %
of span and 72 clocks. The two clamps tried on these decks and their
figures are in Design failures and in the vctrl_clamp row of the pending
list.

Sign-off benches on the compacted core's extraction
---------------------------------------------------

With the compacted layout the sign-off benches were run once on the core's
capacitance-only extraction, with the core's ``[[cell]]`` in
``signoff/hushrail.toml`` given ``layout = "build/layout/core.gds"`` and
``parasitics = "c"`` and its SPICE level without the ``cw_`` lines (an ideal
capacitor fails the match)::

    signoff sim signoff/hushrail.toml inl --corner tt --out /tmp/h_layout_inl_tt -j 1
    signoff sim signoff/hushrail.toml wake --corner tt --out /tmp/h_layout_wake_tt -j 1

the two at once, then inl at ss_hot and ss_cold the same way, on 2026-12-22
from 17:59 to 18:37 UTC on a shared 8-core machine, with the layout of
``layout/core.tcl`` as committed with this section. The configuration was
put back to the core's SPICE level with its estimated wire loads afterwards,
because the power and the INL at ss_hot miss their limits.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - tt
     - ss_hot
     - ss_cold
   * - Closed-loop INL, % of span (at most 0.5; 0.40 leaves room for mismatch)
     - 0.198
     - 0.537
     - 0.439
   * - Frequency at 1.40 V, MHz (at most 45)
     - 33.21
     - 26.80
     - 27.03
   * - Open-loop INL, % of span (printed)
     - not finished
     - 15.88
     - 16.40
   * - Analog power with the rail at 1.40 V, uW (at most 250, at tt)
     - 254.9
     -
     -
   * - Wake-up to 1 % of the final frequency, us (at most 2)
     - 0.268
     -
     -

At tt the closed loop stopped with "Timestep too small ... trouble with node
vdda" near 1 us on the first run and on the gmin and tolerance retries, and
ran through on the trtol = 1 retry; the open loop then stopped too, and its
retry had not finished when the bench's 25 minutes ran out, so ``signoff
sim`` gave no figure and the tt INL and frequency above were computed from
the closed loop's ``inl_closed.txt`` by ``scripts/inl.tcl``. The same deck
stops the same way on the core's SPICE level with no wire loads at all, and
runs through with the estimated loads. At ss_cold the closed loop ran on its
gmin retry. ngspice's analysis times (``rusage time``): inl at tt 53.7, 55.3
and 93.9 s stopped and 1215.4 s for the closed loop, 50.4 s stopped for the
open loop; wake at tt 1187.7 s; inl at ss_hot 504.0 + 301.9 s; inl at
ss_cold 37.0 s stopped, 500.6 + 308.8 s.

The release error takes most of the INL at ss_hot (0.44 of 0.54 %). The
power is 18 uW above the schematic's 236.9 uW: the nets with estimated wire
loads measure at or under their estimates, but the nopg, phase-buffer and
NAND inner nodes and the phase outputs, which carry no estimate, add about
0.65 pF of wiring that switches every ring period (the extraction of an
earlier version of the same layout, with these nets about 0.15 pF heavier,
read 264.9 uW).

Sign-off benches on the reworked core's extraction
--------------------------------------------------

The extraction in the previous section carried about 0.65 pF on nets with
no estimate. Summed over the ``Cw`` lines of each net of ``signoff extract
signoff/core.toml core`` (layout of commit 02a7c5e), the three nopg held
311 fF on their inner nodes (y1 and y2 15 to 19 fF, q1 and q2 12 fF, ckb,
d1 and d2 9 to 10 fF), the phase buffers 144 fF on mid1 and mid2, the phase
outputs 108 fF, the NAND inner nodes 65 fF and the clock buffers' inner
nodes 19 fF.

To see which blocks draw the power, a copy of the wake deck was run by hand
with ngspice at tt, with the core's vdda split by block through 0 V sources,
the rail held at 1.40 V from the start and the currents averaged from 0.9 to
1.4 us. That deck is not part of the project. Its totals agree with the wake
bench within 1 uW. Powers in uW:

.. list-table::
   :header-rows: 1

   * - Block
     - schematic, 02a7c5e
     - extraction, 02a7c5e
     - extraction, 1bfb05b
     - schematic, 6b562f5
   * - Ring (15 vco_cell)
     - 14.0
     - 13.2
     - 13.1
     - 14.0
   * - Phase buffers, with their 28 fF loads
     - 30.6
     - 42.8
     - 38.3
     - 37.6
   * - Clock buffers
     - 4.8
     - 5.4
     - 5.2
     - 5.3
   * - nopg (three units, with their phase lines)
     - 37.4
     - 45.0
     - 38.6
     - 38.9
   * - V-to-I
     - 6.1
     - 5.0
     - 5.1
     - 5.8
   * - bias
     - 12.1
     - 12.1
     - 12.1
     - 12.1
   * - OTA
     - 101.7
     - 101.6
     - 101.6
     - 101.7
   * - Reference current and the rest of vdda
     - 12.0
     - 12.0
     - 12.0
     - 12.0
   * - Rail through RA
     - 16.6
     - 16.6
     - 16.6
     - 16.6
   * - Total
     - 235.4
     - 253.9
     - 242.6
     - 244.0

The excess of the compacted core sat in the phase buffers (12.2 uW) and the
nopg (7.6 uW). Commit 1bfb05b cuts it in three ways:

* The nopg row places its gates in signal order as mirrored n and p groups
  (clock inverters, NAND1, the phi2 delay, the phi1 driver, the ports, the
  phi2 driver, the phi1 delay, NAND2) on six tracks instead of seventeen.
  Its inner nodes drop from 311 to 211 fF (y1 and y2 9.3 fF, q1 and q2
  7 fF, ckb 15 fF), and the phase lines rise from 172 to 198 fF (14.0 to
  19.3 fF each), because the ports now sit in the middle of the row.
* The phase buffer's second and output inverters face each other across an
  n-to-p boundary at the left end of the stage. mid1, mid2 and the phase
  outputs drop from 252 to 202 fF, and the ring nodes keep 8.1 to 11.6 fF.
* The nopg delay devices go from L = 0.5 um to 0.2 um, and the phase
  buffer's output inverter from 1/2 um to 0.6/1.2 um. On the extraction of
  commit 02a7c5e the non-overlap (phi1 falling to phi2 rising and back, at
  half the supply, unit 1) was 0.91 to 0.95 ns at tt against 0.53 ns on the
  schematic. On the extraction of commit 1bfb05b it is 0.50 to 0.53 ns at
  tt and 0.33 to 0.35 ns at ff_cold, against 0.53 and 0.35 ns on the
  schematic of commit 02a7c5e, from the same hand-run deck. ph0 rises and
  falls in 0.26 to 0.28 ns (10 to 90 %) at tt.

With commit 1bfb05b the block is 237.9 um by 83.6 um, and ``signoff run
signoff/core.toml -j 1`` ends SIGNOFF PASS (no DRC error, LVS match,
0.464 to 0.570 pF of switched capacitance, the layout fault caught).

The benches were then run on the extraction from a copy of
``signoff/hushrail.toml`` (here ``extracted.toml``) whose core ``[[cell]]``
reads ``schematic = "build/lvs/core.spice"``, ``layout =
"build/layout/core.gds"`` and ``parasitics = "c"``::

    signoff sim extracted.toml wake --corner tt --out /tmp/wake_tt -j 1
    signoff sim extracted.toml inl --corner ss_hot --out /tmp/inl_ss_hot -j 1

the two at once, then inl at ss_cold and tt the same way, on 2026-12-22 from
22:41 to 23:28 UTC on a shared 8-core machine, with the layout and leaves of
commit 1bfb05b.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - tt
     - ss_hot
     - ss_cold
   * - Closed-loop INL, % of span (at most 0.5; 0.40 leaves room for mismatch)
     - 0.239
     - 0.395
     - 0.405
   * - Release term of the INL, %
     - 0.232
     - 0.345
     - 0.252
   * - Frequency at 1.40 V, MHz (at most 45)
     - 33.24
     - 26.90
     - 27.09
   * - Open-loop INL, % of span (printed)
     - not finished
     - 15.87
     - 16.50
   * - Analog power with the rail at 1.40 V, uW (at most 250, at tt)
     - 243.1
     -
     -
   * - Wake-up to 1 % of the final frequency, us (at most 2)
     - 0.268
     -
     -

At tt the closed loop stopped with "Timestep too small ... trouble with node
vdda" on the first run and on the gmin and tolerance retries, as on the
extraction of commit 02a7c5e, and ran through on the trtol = 1 retry; the
open loop then had not finished when the bench's 25 minutes ran out, so the
tt INL, release term and frequency were computed from the closed loop's
``inl_closed.txt`` by ``scripts/inl.tcl``. The wake-up stopped once at
ibias and ran on its trtol = 5 retry, and the open loop at ss_hot stopped
once at vdda and ran on its gmin retry. ngspice's analysis times
(``rusage time``): wake at tt 67.6 s stopped and 531.4 s; inl at ss_hot
490.5 s for the closed loop, 30.4 s stopped and 200.5 s for the open loop;
inl at ss_cold 453.4 + 235.8 s; inl at tt 69.1, 88.2 and 148.0 s stopped and
1065.7 s for the closed loop, with the open loop cut off. inl at ff_cold was
run the same way from 00:05 UTC on 2026-12-23. Its closed loop stopped at
vdda on the first run and on the gmin and tolerance retries (68.8, 147.8 and
84.4 s), and the trtol = 1 retry had not finished when the bench's 25 minutes
ran out, so ff_cold has no figure on the extraction.

The core's SPICE level follows the extraction since commit 6b562f5. The
leaves carry estimates of their inner nodes (nopg: ck 6 fF, ckb 15 fF, y1
and y2 9.5 fF, q1, q2 and d2 7 fF, d1 8 fF; phase buffer: mid1 3.5 fF,
mid2 3.9 fF; vco_cell: vp 3 fF), ``spice/core.spice`` carries 7 fF on every
phase output, and the phase lines' estimate went from 30 fF to 20 fF, above the
14.0 to 19.3 fF of the extraction. With the phase lines still at 30 fF the
wake bench read 249.9 uW at tt, too close to the limit for a figure that
moves by 0.6 uW for every femtofarad of the phase lines' estimate. The SPICE
level was run with ``signoff/hushrail.toml`` as committed::

    signoff sim signoff/hushrail.toml wake --corner tt --out /tmp/sch_wake_tt -j 1

and inl the same way at ss_hot, ss_cold, ff_cold and tt, one or two at a
time, from 23:19 UTC on 2026-12-22 to 00:36 UTC on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Closed-loop INL, % of span (at most 0.5)
     - 0.254
     - 0.370
     - 0.416
     - 0.364
   * - Frequency at 1.40 V, MHz (at most 45)
     - 33.03
     - 26.82
     - 27.00
     - 40.98
   * - Analog power with the rail at 1.40 V, uW (at most 250, at tt)
     - 244.1
     -
     -
     -
   * - Wake-up to 1 % of the final frequency, us (at most 2)
     - 0.275
     -
     -
     -

The non-overlap on this SPICE level is 0.50 to 0.51 ns at tt, from the
hand-run deck above. ngspice's analysis times: wake at tt 442.1 s with the
phase lines at 30 fF and 459.2 s with 20 fF; inl at ss_hot 465.8 + 188.4 s;
inl at ss_cold 463.3 s for the closed loop, 64.3 s stopped at vdda and
197.4 s for the open loop; inl at ff_cold 739.8 + 269.9 s; inl at tt
574.5 + 243.1 s.

The staircase at ss_hot and tt and the offset bench at tt were run the same
way on the SPICE level from 00:32 to 00:51 UTC on 2026-12-23. They read as
in the whole CI run of commit 02a7c5e: the smallest staircase rise is 54
counts at ss_hot and 68 at tt, the flag delay 58 clocks and the staircase
code 19.89 mV off the datasheet line at tt, at most 9 and 11 ring edges in
one clock and none lost, and the offset from -15.6 to 8.1 mV (mean -3 sigma
to mean +3 sigma of 30 samples). Their analysis times: staircase 254.5 s at
ss_hot and 343.3 s at tt, each on its first run, and offset 613.8 s for the
30 samples.

The rows of ``signoff/hushrail.toml`` stay on the core's SPICE level,
because the inl bench at ff_cold did not finish on the extraction, its
closed loop at tt runs only on the trtol = 1 retry, and the staircase and
offset benches have not been run on it.

Extraction with the OTA of 0.43 pF Miller capacitance
-----------------------------------------------------

After the reworked core and the OTA with its 0.43 pF Miller capacitor were
both in (commit eed8e1c), the inl and wake benches were run once more on the
core's capacitance-only extraction, from the same kind of copy of
``signoff/hushrail.toml`` (``extracted.toml``, core ``[[cell]]`` with
``schematic = "build/lvs/core.spice"``, ``layout = "build/layout/core.gds"``
and ``parasitics = "c"``), in a clone of commit 683e226 on 2026-12-23 from
01:23 to 01:48 UTC::

    signoff sim extracted.toml inl --corner tt --out /tmp/xe_inl_tt -j 1
    signoff sim extracted.toml inl --corner ff_cold --out /tmp/xe_inl_ff_cold -j 1
    signoff sim extracted.toml inl --corner ss_cold --out /tmp/xe_inl_ss_cold -j 1
    signoff sim extracted.toml inl --corner ss_hot --out /tmp/xe_inl_ss_hot -j 1
    signoff sim extracted.toml wake --corner tt --out /tmp/xe_wake_tt -j 1

the first three at once, the last two after the ss_cold run ended.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Closed-loop INL, % of span (at most 0.5; 0.40 leaves room for mismatch)
     - 0.296 (trtol = 1)
     - 0.289
     - 0.281
     - no figure
   * - Frequency at 1.40 V, MHz (at most 45)
     - 32.88
     - 26.90
     - 26.67
     - no figure
   * - Open-loop INL, % of span (printed)
     - not finished
     - 16.77
     - 16.49
     - no figure
   * - Analog power with the rail at 1.40 V, uW (at most 250, at tt)
     - 241.7
     -
     -
     -
   * - Wake-up to 1 % of the final frequency, us (at most 2)
     - 0.274
     -
     -
     -

At tt the closed loop stopped with "Timestep too small ... trouble with
node vdda" at 1.03 us, again at 1.80 us after the pause and resume, and at
0.81 and 0.84 us on the gmin and tolerance retries, and ran through on the
trtol = 1 retry in 893.8 s; the open loop then had not finished when the
bench's 25 minutes ran out, so the tt figures above were computed from the
closed loop's ``inl_closed.txt`` by ``scripts/inl.tcl``. At ff_cold the
closed loop stopped at 0.60, 0.76, 1.18 and 1.13 us in the same way, and its
trtol = 1 retry did not finish within the 25 minutes. The ss corners ran
through on their first attempts: inl at ss_cold 425.0 + 159.2 s and at
ss_hot 410.5 + 148.7 s, wake at tt 410.5 s. The core's SPICE level stops far
less often (once at tt in the whole CI run of commit eed8e1c), so the rows
of ``signoff/hushrail.toml`` stayed on it until the largest step of 0.25 ns
removed these stops (Design failures, Timestep stops came from ngspice's
step growth).

Analog power by block
---------------------

The specification holds the analog power to 250 uW at typical, and the wake
bench measures it with the rail at 1.40 V, where the ring runs fastest. Its
``power_uw`` is the supply current from vdda (the 10 uA reference included)
times vdd, plus the rail source's current times 1.40 V, averaged from 2.3 to
3.3 us. The power bench splits that figure by block. Its deck
(``benches/power.sp``) repeats the wake deck's stimulus, loads and options,
but places bias, the integrator and the core apart at the top, each fed from
vdda through its own 0 V source, with the top level's estimated wire loads
of ``spice/hushrail.spice``.

The core is one flat subcircuit in its extraction, so ``scripts/power.tcl``
rewrites it before the run. Every transistor with its drain or source on
vdda has that end moved onto the supply of its block, and the block is
chosen from the net at the transistor's other end:

.. list-table::
   :header-rows: 1

   * - Block
     - Nets that name it (examples)
     - Transistors moved
   * - V-to-I (vco_bias)
     - ``xvi_*``, ``vbn``, ``vbp`` (``xvi_pf``)
     - 8
   * - Ring (15 vco_cell)
     - ``xstage*_*``, ``ring*`` (``xstage3_vp``)
     - 30
   * - Phase buffers (15)
     - ``xbuffer*_*``, ``ph*`` (``xbuffer7_mid2``, ``ph7``)
     - 45
   * - Feedback clock buffers (3)
     - ``xclock_buffer*_*``, ``fb_clk*`` (``xclock_buffer1_mid1``, ``fb_clk0``)
     - 9
   * - nopg (3)
     - ``xnopg*_*``, ``phi1_*``, ``phi1b_*``, ``phi2_*``, ``phi2b_*`` (``xnopg0_y1``, ``phi1_0``)
     - 54
   * - Switches (3 fc_switch)
     - ``xswitch*_*``, ``topa_*``, ``topb_*``
     - 0

A transistor on vdda whose other end fits no block, a net that fits two, or
a line of the core that the script can't read stops the run. Gates, wells
and capacitors to vdda stay on the core's own vdda pin, which has a 0 V
source of its own, because they carry no average current over whole
periods. The currents are averaged over whole ring periods, from the first
rising edge of ph0 after 2.3 us to the last before 3.3 us (32 periods), and
the bench fails when the parts miss the total by more than 0.5 %. The run is
made with::

    make power

which calls ``signoff sim benches/runs.toml power --corner tt -j 1 --out
build/power``. The tt corner of ``benches/runs.toml`` repeats the
specification's (tt devices, 1.2 V, 27 C).

The last run was made on 2026-12-23 from 05:12 to 05:19 UTC at commit
8bc0f36, with the core as its capacitance-only extraction and bias, the OTA
and the integrator as schematics. It ran through on its first attempt in
416.1 s of ngspice analysis time (419.2 s user and 0.8 s system CPU for the
whole target).

.. list-table::
   :header-rows: 1

   * - Part
     - Power (uW)
     - Share of the total (%)
   * - OTA, with the rest of the integrator
     - 101.58
     - 42.0
   * - bias
     - 12.14
     - 5.0
   * - V-to-I (vco_bias)
     - 5.04
     - 2.1
   * - Ring (15 vco_cell)
     - 12.94
     - 5.4
   * - Phase buffers (15), with their 28 fF loads
     - 37.77
     - 15.6
   * - Feedback clock buffers (3)
     - 5.15
     - 2.1
   * - nopg (3), with the phase lines and switch gates
     - 38.27
     - 15.8
   * - Switches (3 fc_switch)
     - 0.00
     - 0.0
   * - Core's own vdda pin (gates, wells, capacitors)
     - 0.06
     - 0.0
   * - Reference current, 10 uA at vdda
     - 12.04
     - 5.0
   * - Rail current through RA and RB, at 1.40 V
     - 16.60
     - 6.9
   * - Sum of the parts
     - 241.60
     -
   * - Total from vdda and the rail source
     - 241.60
     -

Each row is what its block draws from vdda, so a block's charging of the
next block's inputs and wiring is counted where the current leaves vdda.
The ring row carries the inputs of the 18 buffers on the ring nodes, the
phase buffers carry the phase outputs and the bench's 28 fF on each, and the
nopg carry the phase lines and the gates of the switches. The fc_switch
units have no transistor on vdda. The charge that C1 takes from sum comes
from the rail through RA and from the OTA through C2, so it is counted in
those rows. The ring ran at 32.88 MHz in the window, as in the inl bench on
the extraction at tt.

The wake bench was run at the same commit and corner, at the same time::

    signoff sim signoff/hushrail.toml wake --corner tt -j 1 --out build/sim/wake_tt_8bc0f36

It printed ``power_uw = 241.6`` (241.65 uW before rounding, 418.2 s of
analysis time), on the same netlists (the two runs' cell netlists differ in
their title line alone). Over the wake bench's own window the power bench's
total is 241.55 uW and over whole periods 241.60 uW, within 0.05 % of it,
and the parts add up to the total within 0.001 uW.
