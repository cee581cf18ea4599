Design notes
============

Each entry records a failure met while the converter was built, its cause and
its fix.

Logic and co-simulation
-----------------------

Co-simulation library without a name
   ``ngspice vlnggen`` on the SystemVerilog sources wrote a library called
   ``.so``. The script takes the library's name from the first argument that
   ends in ``.v`` and found none. The Makefile now copies the sources into
   ``build/logic`` under a ``.v`` suffix, wrapper first.

Outputs unknown after reset in Icarus
   The first reset test saw every output unknown. Reset and clks were high
   from time zero, so no rising edge ever reached the asynchronous reset. The
   testbench now starts both low and raises them, as a real power-on reset
   does.

Code captured on eoc lost its last bit
   In the first logic the tenth ready stored code[0] and raised eoc on the
   same edge, so a user registering the code on eoc had no setup time. The
   output register now loads on the rising tenth ready and eoc rises on its
   falling edge. The logic bench reads the code at the rising eoc of every
   conversion.

Comparator and clock generator
------------------------------

Clock generator bench stopped at slow
   At slow the clock generator bench failed its operating point and printed
   zeros. The deck lacked ``noopiter``, which the closed latch loops need, as
   the other decks do.

Comparator offset search too slow for CI
   The first offset search took about 160 CPU seconds a sample, so thirty
   samples at three corners came to four CPU hours. It stepped at most 10 ps
   over 1050 ns, and the whole clock generator as load cost seven times the
   comparator at every step. The search is now a coarse pass of 2 mV steps
   and a fine pass of 0.1 mV steps of 25 cycles each with a 1 ns step limit,
   and the load is ``clockgen_resolve``, the only part of the clock generator
   that outp and outn reach. A sample costs 9 to 10 CPU seconds, and the
   decision time at tt moved from 0.618 ns to 0.619 ns with the smaller load.

Fine search window missed the offset at fast
   One sample at fast fell outside the fine window. Input leakage of about
   10 pA through the 1 Gohm bias resistors lifted the top plates by about
   10 mV, and the offset moves by about 3% of that common-mode shift. The
   bias resistors are now 100 Mohm, the search retries once from the window
   edge, and the level of the decision-time pass is corrected by the measured
   shift.

Transient stopped 0.3 ns after a comparator clock edge
   One or two runs in thirty stopped with "timestep too small" on the
   bottom plate, 0.31 to 0.35 ns after a rising clock edge, where the step
   had grown to about 110 ps just as regeneration began. Moving the ramp's
   corners, wire capacitors, a 5 ohm route resistor and ``vntol`` did not
   cure it. A source with corners 0.15 to 0.45 ns after each clock edge now
   marks those instants as time points, at no extra cost, and 150 further
   runs finished.

Noise bandwidth cut short
   A decade sweep in ngspice stops on its last grid point, so the noise
   integral ended at 1 GHz instead of the integration window's bandwidth
   (1.07 GHz at tt). The sweep now starts four decades below that bandwidth,
   which raised the estimate from 0.095 to 0.098 LSB at tt.

Offset against the stretch row
   The offset sigma was 4.07 mV at tt against the 1.953 mV stretch row, and
   4.13 mV with the comparator's estimated wire loads (``signoff run`` on a
   clean clone of commit 42f514d). With
   mismatch switched off device by device (30 samples each at tt) the input
   pair alone gives 2.77 mV, the hold pair 1.56 mV and the latch 1.68 mV.
   The input pair would need about 3.4 times its gate area, about 32 fF on
   each top plate in reset, which takes Cp close to its 60 fF budget. A
   larger latch and hold pair brought the sigma to 3.23 mV but raised the
   decision time from 0.63 to 1.0 ns and the energy from 360 to 512 fJ, past
   the comparator's 4 uW budget. The sizes are unchanged. The offset shows
   only as the converter's offset error, and the foreground calibration of
   later work is the route to the stretch row.

Settle delay beside its upper limit
   The first clock generator gave a settle delay of 29.45 ns at slow, 0.55 ns
   inside the 30 ns limit, before the comparator, the clock generator and the
   drivers carried their wire loads. With those loads the timer resistor is
   now 250 um instead of 270 um, which gives 27.8 ns at slow, 20.7 ns at tt
   and 16.4 ns at fast (``signoff sim`` of ``clockgen``).

Balanced comparator with no ready at an input of 0 V
   After the wire loads went in, the metastability bench at tt stopped with
   an error in its second case. With an input of exactly 0 V the noiseless
   comparator stayed balanced through the whole conversion, so ready never
   rose, which is the intended reaction to an unresolved output, and the
   deck's figure for the ten bits had no tenth ready to measure from. The
   deck now prints that figure only where ready rose. Thermal noise resolves
   such a balance within a few nanoseconds in silicon. Were it to last until
   clks rises, eoc would stay low for that conversion, and the output
   register would keep the previous code.

Input range
-----------

Full scale below 2 Vpp
   With the input sampled on the top plates, the parasitic Cp attenuates
   every DAC step by a = Carray/(Carray + Cp) but leaves the held signal
   whole, so the full scale is a Vref. The gain deck of ``levels`` alone at
   tt, on the converter before C3 tracked the input (schematic, one run of
   that deck with a held input of 0.9 V differential), gave a = 0.98232 and
   a held-signal gain of 0.9985, a full scale of 0.984 V against the 1.0 V
   that a 2 Vpp differential input needs. The C3 bottom plates now track the
   input during sampling through ``track_select`` and return to Vcm once the
   sampling switches have opened, which scales the held signal by
   1 - a 8/256 and gives a full scale of a Vref/(1 - a 8/256), at least Vref
   for every a from 0.97 to 1. Row ``input_range`` holds it at 1.0 V or more,
   and the outer levels sit at codes 8 and 1016.
   The ``levels`` run at tt after the change (``signoff sim`` of ``levels``
   at tt, schematic) gave a held-signal gain of 0.9678, a full scale of
   1.015 V and a gain error of +1.50%, the eight codes at their mid-code
   targets from 8 to 1016, and the MSB settling at slow stayed at 0.013 LSB
   (``signoff sim`` of ``settle`` at slow).

Held-signal gain read on an unbootstrapped track
   The first held-signal measure gave 0.9828 and a full scale of 0.9995 V.
   The gain deck's only track came before any hold, so the samplers' boost
   capacitors had never charged and the side at 0.95 V did not track. The
   deck now holds once from 50 to 100 ns before the measured track.

C3 path sized without the driver's gate
   The input gate of ``track_select`` was sized from its own sweep, 11.1 kohm
   at worst at slow, and C3 was said to reach Vcm within 2.3 ns at slow. In
   the converter the C3 driver's Vcm gate is in series on both paths, and it
   is as weak at mid-range. The ``track_select`` bench now measures the whole
   path: 39.5 kohm at 0.55 V at slow (2.7 kohm at tt), and C3 at Vcm within
   1 mV 4.8 ns after clks falls at slow. Both stay inside their rows
   (``c3_path_ron`` at most 70 kohm from the lag budget at 490 kHz, and
   ``c3_vcm_settle`` at most 20 ns), so the sizes are unchanged; the
   comments now give the path's figures.

First comparison with C3 still moving
   The first comparison comes 0.8 to 1.7 ns after clks falls, while C3 is
   still on its way to Vcm (within 1 mV after 4.8 ns at slow, row
   ``c3_vcm_settle`` of the ``track_select`` bench). The delay was kept: the C3 step is proportional to the held signal
   and has its sign, so an unsettled C3 only scales the comparator's input
   and cannot change the first decision. The comparator offset shifts that
   decision's threshold by at most 8/256 of the offset, about 0.06 LSB at
   4 mV. C3 has settled long before the second comparison, at least 20 ns
   later.

One conversion at typical
-------------------------

The record of the typical ``levels`` run after C3 began to track the input
(schematic, ``signoff sim`` of ``levels`` at tt, fifth period, the level for
code 440, -141.8 mV differential) was read for one whole conversion. The plot
is ``doc/figures/conversion_tt.png``, made by ``make figure``.

The top plates hold -141.7 mV just before clks falls. As the C3 bottom plates
go from the input to Vcm the difference shrinks to -137.2 mV at the first
comparator clock, 1.25 ns after clks falls, the held-signal gain of 0.968.
Ready follows 1.8 ns later with decision low, since top_p sampled below top_n.
About 1 ns after ready the P side's C7 bottom plate leaves Vcm for Vref and
the N side's for ground, and the difference moves to +354.0 mV, one 491 mV
step (256 LSB at a gain of 0.982). Each later step halves it: the differences
at the comparator clocks are -137.2, 354.0, 108.4, -14.4, 47.0, 16.3, 1.0,
-6.7, -2.9 and -1.0 mV. Comparator clocks follow one another every 22.5 to
22.9 ns, ten in all, the last at 206 ns, and eoc rises at 211 ns on the
falling tenth ready, 539 ns before clks rises again. The decisions 0, 1, 1, 0,
1, 1, 1, 0, 0, 0 give code 440. The top plates show short kicks at the
comparator's reset and the bottom plates' switching, which have died out well
before the next compclk, and both plates end near 0.497 V, so the
comparator's input common mode stays at Vcm as tri-level switching intends.

Recorded one-off runs
---------------------

Each of these ran once on a patched copy of the tree, with ``signoff sim``
of one bench at one corner, on the schematic. None of them is part of CI.

.. list-table::
   :header-rows: 1

   * - Change in the copy
     - Bench and corner
     - Result
   * - none (reference)
     - ``settle`` at slow
     - msb_error 0.013 LSB up, 0.014 LSB down, settle delay 29.4 ns
   * - settle timer resistor at half length (135 um)
     - ``settle`` at slow, step held to 0.1 ns
     - msb_error 0.014 LSB, so the settling margin is large and a shorter
       delay line could never fail the row
   * - C7 drivers with the C0 width (the planted fault)
     - ``settle`` at slow
     - msb_error 5.5 LSB up, 5.4 LSB down
   * - C7 output PMOS at half width, both sides
     - ``settle`` at slow
     - msb_error 0.027 LSB up, 0.021 LSB down

Both directions rose with the half-width PMOS. Each MSB step drives one side
to Vref and the other to ground, so a weak Vref switch slows both directions,
and the figure cannot single out the Vref direction as the plan expected.

Run times
---------

On this machine's 8 cores, one ``levels`` run at slow alone took 19 min 38 s
of wall time (``signoff sim`` of ``levels`` at slow, gain deck and nine
conversions), against 18 min 26 s at tt and 17 min 58 s at fast. A ``ripple``
run takes 17 to 20 min and a ``power`` run about 18 min. The whole
``.ci/run`` on a clean clone, with ``signoff run`` of the whole configuration,
took 19 min 27 s of wall time and 120 CPU minutes: the spec check 947 s and
the two planted faults 206 s. With the wire loads, C3 tracking and the
``track_select`` bench the same run on a clean clone of commit 42f514d took
30 min 24 s of wall time and 189 CPU minutes: the spec check 1517 s and the
two planted faults 289 s.
Each long bench has ``minutes = 40``.

Simulation
----------

Operating point of the closed loop
   At slow every node of the settle deck came out as NaN and the operating
   point failed, while any one of the DAC, the samplers or the comparison loop
   alone converged. The direct Newton step starts the comparator, the clock
   generator and the drivers from a state that the loop cannot leave. The
   decks now set ``noopiter``, so the operating point goes straight to gmin
   stepping, which converges at every corner.

Floating top plates at time zero
   The first whole-converter deck started the sample clock low, so both top
   plates were held only by capacitors at the operating point and ngspice
   returned NaN. The sample clock now starts high, in track, and falls at
   250 ns as before.

Transient stopped on the reference line
   The settle deck at typical stopped with "timestep too small" at the
   reference line, about 20 ns after the MSB switched, in both directions.
   The stacked nodes inside each driver's NAND and NOR float while both of
   their devices are off. A shunt of 1 Tohm on every node (``rshunt=1e12``)
   lets the transient finish. It adds 1 pA per volt, which moves a held top
   plate by less than 1 uV over a conversion. A shunt of 100 Tohm was too
   weak.

Settle record too short
   The settle deck stopped at 1480 ns, but its second measure reads 200 ns
   after the second conversion's first comparator edge, at 1484 ns at slow.
   The deck now runs to 1500 ns.

Power figures lost after a finished run
   The first power run finished its 9 us transient and printed the three
   supply currents, but every power figure failed. Measures written as
   ``.meas`` lines in the deck are printed by ngspice but are not vectors
   that the ``.control`` section can use after ``run``. The measures are now
   ``meas`` commands inside the ``.control`` section.

Settle deck stopped again with a shorter settle delay
   With the settle timer's resistor at half length (a one-off run of the
   settle deck at slow) the transient stopped at the reference line once
   more, shunt and all. Holding the time step to at most 0.1 ns, a tighter
   truncation-error tolerance (``trtol=1``) and trapezoidal integration each
   let it finish. The settle deck now holds its step to 0.1 ns, which costs
   about twice the time of the free run.

Simulation time of the whole-converter decks
--------------------------------------------

Truncation tolerance lowered by the code model
   A whole-converter deck spent most of its time points inside the
   conversion, at a median step of 5 ps, and neither ``trtol`` (1 to 100) nor
   ``itl4=40`` moved a single time point. ngspice lowers ``trtol`` from 7 to 1
   in any circuit that holds an XSPICE code model (the bridges and the
   d_cosim logic here) and says so in the log ("Reducing trtol to 1 for
   xspice 'A' devices"). The decks generated by ``lentriadc/harness.py`` now
   ``set xtrtol=7`` before ``run``, which gives back ngspice's usual
   truncation tolerance while ``reltol`` stays at 1e-4.

Ripple at fast stopped with 1 ns steps
   With ``trtol`` back at 7 and the step limit still at 1 ns, a three-conversion
   ripple deck at fast stopped with "timestep too small" on ``ref_feed`` at
   2268 ns, where a comparator clock edge began at the end of a long step in
   the settle wait. ``itl4=40`` stopped at the same point. The decks now hold
   the step to 0.5 ns and that deck finishes. At tt the comparator clock
   edges then fall within 0.05 ns of the old deck's and the differential
   top-plate voltages at every comparison agree within 0.01 mV, where a
   1 ns limit had moved the edges by up to 0.3 ns.

Settings tried and not kept
   Trapezoidal integration gave the same codes with about half the
   iterations of the old deck, but it rang on the reference lines. vref
   alternated from point to point for runs of up to 520 steps, with jumps of
   up to 25 mV between neighbouring points while the DAC switched (16 mV
   under gear), so gear stays. A 10 ns step limit moved the comparator clocks
   of the first conversion up to 4 ns early and gave code 1018 for 1016
   under trapezoidal integration, and under either method the run stopped
   near 1.28 us. ``xtrtol=20`` gave the same codes at tt with 18% fewer
   iterations than ``xtrtol=7``, but the ripple deck at fast stopped with
   "timestep too small" at 2287 ns. ``dac_bridge`` edges of 300 ps cost 2%
   more iterations.

The figures below are ngspice's own counts (``rusage``) for the first three
levels of ``levels`` in one deck of 3 us, and the ripple deck cut to three
conversions, run on the schematic. The old deck is commit 9f6ba79. CPU
seconds come from a machine shared with other runs and scatter by about 20%
(the old tt deck took 272 s once and 327 s again), so the iterations are the
steadier measure.

.. list-table::
   :header-rows: 1

   * - Deck and corner
     - Settings
     - Accepted
     - Rejected
     - Newton iterations
     - CPU (s)
     - Codes
   * - levels, 3 conversions, tt
     - old
     - 22,691
     - 8,528
     - 99,706
     - 272
     - 1016, 8, 152
   * - levels, 3 conversions, tt
     - ``xtrtol=7``, 0.5 ns
     - 15,526
     - 4,770
     - 67,194
     - 199
     - 1016, 8, 152
   * - ripple, 3 conversions, fast
     - old
     - 27,781
     - 9,642
     - 112,112
     - 338
     - 512, 512, 512
   * - ripple, 3 conversions, fast
     - ``xtrtol=7``, 0.5 ns
     - 18,484
     - 5,768
     - 75,440
     - 240
     - 512, 512, 512

The same settings finished the three-conversion decks of bounce at slow and
fast and of levels at slow. ``signoff sim`` of ``levels`` at tt, gain deck and
eight conversions, took 854 CPU seconds before (61,283 time points, median
step 5.0 ps inside the conversions) and 656 CPU seconds after (41,836 points,
10.8 ps). Every code was the same (1016, 8, 152, 296, 440, 584, 728, 872),
as were the fit, gain and offset errors, and the eoc margin moved from
538.75 ns to 538.70 ns. ``signoff sim`` of ``power`` at tt took 1011 CPU
seconds before and 695 after, and its figures moved by less than 0.1%
(analog 12.108 against 12.101 uW, Vref and Vcm 1.086 against 1.084 uW).

The table gives the CPU minutes of one run of each whole-converter bench.
The figures marked (run) come from ``signoff sim`` of that bench and corner
on the schematic. ``ripple`` and ``bounce`` at fast both gave a code spread
of 0, and ``levels`` at slow and at fast put every one of the eight codes on
its target, with eoc margins of 463.1 ns and 582.8 ns. The others are estimates, scaled by conversions and by the
ratio of Newton iterations between corners in the three-conversion decks
(about 1.04 at slow for ``levels`` and 1.10 for the decks with a square wave,
1.12 at fast), with the same 20% scatter.

.. list-table::
   :header-rows: 1

   * - Bench
     - Conversions
     - tt
     - slow
     - fast
   * - ``levels`` (with its gain deck)
     - 8
     - 10.9 (run)
     - 10.6 (run)
     - 10.3 (run)
   * - ``ripple``
     - 9
     - 11.6
     - 12.7
     - 12.5 (run)
   * - ``bounce``
     - 9
     - 11.6
     - 12.7
     - 12.4 (run)
   * - ``power``
     - 9
     - 11.6 (run)
     - 12.1
     - 13.0

The twelve runs add up to about 142 CPU minutes, against about 205 with the
old decks scaled the same way, so the whole-converter benches alone still
exceed the 120 CPU minutes of CI.
