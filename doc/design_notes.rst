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

Metastability rows without a ready edge
   ``clockgen_meta`` judged its decisions only at the ready edges that it
   counted, so a clock generator that never raised ready passed both
   metastability rows, and ``decision_hold_ns`` printed its starting value
   of 1 s. The deck now prints its decision figures only when at least one
   ready edge was judged, and the ready-edge count only when it is above
   zero, since a printed 0 would pass a row of at most 10. Rows hold the
   0.001 LSB input to exactly ten ready edges, its last ready within 400 ns
   of the falling sample clock, at every corner. With ready held at ground
   in a copy of the deck, every row of the bench failed as not measured. On
   commit 3e24c59 (schematic) the bench gave ten ready edges in 219.7, 314.5
   and 171.7 ns at tt, slow and fast, the decision held 20.7, 27.8 and
   16.4 ns and set up 1.07, 1.55 and 0.83 ns ahead of ready, with no
   unresolved ready and no decision error. An input of exactly zero gave no
   ready at tt and ten at slow and fast.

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

Noise estimate without the second stage
   The comparator noise estimate counted the linearised input stage only,
   while the first stage's gain is only 4.3 at fast. ``comparator_noise``
   now adds the reset noise that the precharge leaves on dip and din (kT/C,
   with C from an AC run in the same deck) and the hold pair and latch,
   linearised at their release with dip and din at their level at the end of
   the integration window and the outputs at 0.2 vdd, in a noise bandwidth of
   1/(4 tau) from the output's regeneration time constant in the transient.
   Each part is referred to the input through the first stage's gain from
   the same transient. The original comparator then gave 0.136, 0.119 and
   0.150 LSB at tt, slow and fast (bench of commit 8c966c4 on the comparator
   of bb66ad7), against 0.15. The input pair is now 10/0.3 um, the same gate
   area as the 6/0.5 um pair, which raises the first stage's gain from 4.6
   to 5.7 at tt, and the integration capacitors are 5.5 um wide instead of 4,
   which lowers the first stage's own noise. The total is 0.117, 0.098 and
   0.128 LSB at tt, slow and fast (commit c7db8d9, schematic). The offset
   sigma went from 4.12 to 4.07 mV (30 samples at tt), the decision time at
   slow from 0.90 to 0.84 ns, the comparator's energy at tt from 369 to
   390 fJ, and each top plate carries 3.5 fF more in reset (14.0 fF). The
   second stage's bandwidth errs high: 30 seeded transients at tt with noise
   currents sized from ``.noise`` on the outputs gave about 0.11 mV at the
   input for hold pair and latch, which points to about 2.7 GHz against the
   4.0 GHz that the bench takes. The kit's PMOS card puts 1.38 kT/C on the
   precharge devices in ``.noise`` (its thermal-noise factor), and the
   estimate takes kT/C; with the ``.noise`` figure fast would read 0.132 LSB.
   The device-by-device offset figures under the next heading were measured
   on the old input pair.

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

C3 gate order timed on a shorter clock path
   The ``track_select`` bench drove the samplers from clks through one
   inverter, while in ``adc_core`` they switch a NAND2 and an INV_4 after the
   clock buffer, so the sampling switch opened earlier in the bench than in
   the converter. The bench now has the converter's clock path, both
   samplers, both ``track_select`` blocks and the clock generator's gates on
   it. The input gate then opens 0.41 ns after the sampling switch at tt and
   0.37 ns at fast, against 0.45 and 0.40 ns before (``signoff sim`` of
   ``track_select``, commit 4f71cee).

Top-plate route left out of the full scale
   The route from the array's TopMetal2 spine to the samplers and the
   comparator carried only the samplers' 2 fF, and a 2 Vpp input at fast had
   4.6 mV of full scale to spare. Each top plate now carries 3 fF for about
   30 um of route with its via stack in ``adc_core``, and each comparator
   input 1 fF of gate wiring. ``levels`` at fast (commit bb66ad7, extracted
   array) gives a full scale of 1.003 V against 1.005 V before and a Cp of
   2.83% of the array against 2.62%, inside the 3% budget.

First comparison with C3 still moving
   The first comparison came 1.2 ns (tt) to 1.9 ns (slow) after clks fell,
   while C3 was still on its way to Vcm (within 1 mV after 4.8 ns at slow,
   row ``c3_vcm_settle``). It cannot change the first decision, since the C3
   step has the held signal's sign, but the model adds the whole return at
   once, so the top-plate comparison of ``levels`` against the model missed
   its 0.25 LSB at the first comparison of every conversion: 1.55 LSB at
   slow (``signoff sim`` of ``levels`` at slow, commit d87a8bf, extracted
   array) and 0.42 LSB at tt, while comparisons 2 to 10 agreed within
   0.063 LSB. The first-comparison delay of the clock generator now has a
   200 um resistor instead of 35 um, which puts the first comparator clock
   6.2 ns after clks at slow, 4.6 ns at tt and 3.7 ns at fast (``clockgen``
   at each corner), after C3 has settled. The ten bits take 4.5 ns more at
   slow (289.9 ns), and the same ``levels`` run at slow on commit 5dd916d
   gives 0.126 LSB, the eight codes on target and an eoc margin of 458.4 ns.

C1 tracking beside C3
   The full scale is Vref Carray/(Carray + Cp - Ct), about 0.54 mV a fF of
   Ct - Cp, and with C3 alone tracking (Ct 8 units) it was 1.0033, 1.0053
   and 1.0007 V at tt, slow and fast, 0.7 mV over 1.0 V at fast where the
   calibration allows a residual offset of 0.98 mV. C1's drivers now take
   their Vcm-gate level from ``track_select`` as C3's do, so Ct is 10 units,
   and the model's held gain, track capacitance and return of the tracked
   charge all read one list of tracked elements. The ``levels`` runs of the
   merged design (commit fd730bb, extracted array) gave a full scale of
   1.0113, 1.0133 and 1.0086 V, a Cp of 2.77, 2.55 and 3.06% as before,
   ``model_top_plate`` 0.076, 0.092 and 0.090 LSB, and the model's held gain
   within 0.024, 0.038 and 0.001% of the transistors'. Row ``input_range``
   is now at least 1.0039 V (1.0 V plus 2 LSB) and row ``model_held_gain``
   holds the model to within 0.1%, against the 0.75% that a model holding
   C3 alone would miss by.

   With the drawn array's leads C1's bottom plate carries about three times
   its two units, so it was the last plate back on Vcm: from a 1.0 V input
   its share on the top plate was still 0.69 LSB at the first comparison
   (6.3 ns at slow), and ``model_top_plate`` at slow came out at 0.425 LSB.
   The first-comparison resistor of the clock generator is now 420 um
   instead of 200 um, 13.4 ns at slow, after C3 (10.9 ns) and C1 (16.4 ns
   within 1 mV, 0.06 LSB on the top plate at 12 ns) have settled. The
   ``track_select`` bench now loads the block with one side's extracted
   array, so C3 and C1 carry their leads.

   With C3's lead counted (about 150 fF) and C1 beside it, the lag budget of
   -66 dBc at 490 kHz allows 27 kohm on the C3 path instead of 70 kohm, and
   the path gives 39.5 kohm at slow (about -63 dBc), 2.6 kohm at tt and
   1.1 kohm at fast. Row ``c3_path_ron`` holds the 27 kohm, and its miss at
   slow stands in ``signoff/pending`` with its route.

Sampler
-------

Differential pedestal growing with the input
   Measured on one side, the hold pedestal spread 0.73 to 0.83 LSB over the
   input range. With both sides at opposite inputs the differential spread
   was 1.70 LSB at tt (``signoff sim`` of ``sampler`` at tt on commit
   9f6ba79, schematic), almost all of it a straight line: a differential gain
   of -0.166% with 0.009 LSB left off the line. The switch's gate falls by
   vin plus the boost at turn-off, so its feedthrough onto the held top plate
   grows with vin. A capacitor from each side's gate to the opposite top
   plate, about the switch's own gate-to-top coupling, now couples the same
   swing onto the other side, which cancels it differentially.

On-resistance at slow raised by the compensation
   The compensation capacitor adds to the gate load that the boost
   capacitor shares its charge with, and the on-resistance at slow rose from
   191 to 202 ohm, over the 200 ohm of ``sampler_ron``. At ss with 1.08 V and
   85 C it was 207 ohm and at ss, -40 C with bcs passives 220 ohm. The main
   switch is now 9 um wide instead of 7.5 um, which the compensation allows
   since it scales with the switch, and the capacitor grew with it. The
   ``sampler`` figures after both changes are in the results table of the
   README and in the crossings table.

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

Reference ground and power-up
-----------------------------

Ground bounce reached the top plates
   Every driver's low level was the shared vss, and vref and vcm were
   decoupled to it, so a move d of the chip's ground against the board moved
   the top plates by a(G_P - G_N)/256 d, with G the units on ground on each
   side. At mid-scale that difference is one unit, so the supply-ripple
   bench could not see it. The ``bounce`` bench (30 mVpp at 8 MHz between
   the chip's vss and node 0, 1 ns edges, phase stepped by 1/8 of a period
   per conversion, eight conversions at the level for code 960) gave codes
   954 to 967, a spread of 13 LSB, on the design before the change
   (``signoff sim`` of ``bounce`` at tt on a copy of commit 799cfe6 with the
   deck minus its reference ground, schematic). The drivers' low level and
   the vref and vcm decoupling are now on a reference ground port of their
   own, fed like vref through 20 ohm and 1 nH. The same bench gives code 962
   in all eight conversions, a spread of 0 LSB (``signoff sim`` of ``bounce``
   at tt on commit d533010, schematic).

Unbootstrapped first conversion
   The boost capacitors charge only in hold, and the samplers tracked while
   reset was held with clks high, so the first track after power-up had a
   switch gate near vdd minus a PMOS threshold. Every whole-converter deck
   discarded its first conversion and never saw it. The samplers now hold
   while reset is asserted, so the boost capacitors charge before the first
   track. ``levels`` starts from a supply ramp with the boost capacitors
   empty and counts its first conversion, at the level for code 1016, which
   gave 1016 (``signoff sim`` of ``levels`` at tt on commit d533010,
   schematic).

Crossings of the specification's ranges
---------------------------------------

Each block's shortest bench and ``settle`` ran once at the four crossings
that the ranges allow (``make crossings`` on commit d533010, schematic, the
``clockgen_meta`` case at ff, 1.32 V, 85 C again after the fix below):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_low_hot
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_low_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs

The table is written by ``scripts/crossings_table.py`` from the logs of that
run. A row that binds at slow only is judged at every crossing as well.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - Limit
     - Binds at
     - ff_low_hot
     - ss_low_hot
     - ss_cold_bcs
     - ff_hot_wcs
   * - ``settle_delay_low``
     - ns
     - at least 20
     - slow
     - **16.91 missed**
     - 27.49
     - 20.63
     - 22.61
   * - ``settle_delay_high``
     - ns
     - at most 30
     - slow
     - 16.94
     - 27.5
     - 20.63
     - 22.63
   * - ``ten_bits``
     - ns
     - at most 400
     - every corner
     - 173.9
     - 281.6
     - 217.5
     - 224.8
   * - ``decision_setup``
     - ns
     - at least 0.3
     - every corner
     - 0.9354
     - 1.45
     - 1.232
     - 1.093
   * - ``clockgen_energy``
     - pJ
     - at most 1
     - every corner
     - 0.4491
     - 0.4161
     - 0.3802
     - 0.8618
   * - ``metastable_ready``
     - -
     - at most 0
     - every corner
     - 0
     - 0
     - 0
     - 0
   * - ``metastable_decision``
     - -
     - at most 0
     - every corner
     - 0
     - 0
     - 0
     - 0
   * - ``decision_hold``
     - ns
     - at least 1.5
     - every corner
     - 16.93
     - 27.49
     - 20.63
     - 22.62
   * - ``comparator_offset_stretch``
     - mV
     - at most 1.953
     - every corner
     - **5.28 missed**
     - **4.406 missed**
     - **3.804 missed**
     - **4.618 missed**
   * - ``comparator_decision``
     - ns
     - at most 3
     - every corner
     - 0.5814
     - 0.9399
     - 0.9048
     - 0.5592
   * - ``comparator_noise``
     - LSB
     - at most 0.15
     - every corner
     - 0.12
     - 0.1178
     - 0.08136
     - 0.111
   * - ``sampler_ron``
     - ohm
     - at most 200
     - slow
     - 144.5
     - 172.3
     - 183.7
     - 94.4
   * - ``sampler_settle``
     - LSB
     - at most 0.1
     - every corner
     - 0.0002233
     - 5.12e-05
     - 1.989e-05
     - 0.0002831
   * - ``sampler_pedestal``
     - LSB
     - at most 1
     - every corner
     - 0.1284
     - 0.283
     - 0.08393
     - 0.2513
   * - ``sampler_stress``
     - V
     - at most 1.6
     - every corner
     - 1.396
     - 1.499
     - 1.548
     - 1.491
   * - ``msb_settling``
     - LSB
     - at most 0.5
     - slow
     - 0.01044
     - 0.009779
     - 0.007578
     - 0.01055
   * - ``c3_path_ron``
     - ohm
     - at most 70000
     - every corner
     - 1967
     - 7101
     - 3.946e+04
     - 1150
   * - ``c3_open_after_sample``
     - ns
     - at least 0
     - every corner
     - 0.5283
     - 0.6807
     - 0.554
     - 0.3963
   * - ``c3_vcm_after_open``
     - ns
     - at least 0
     - every corner
     - 0.117
     - 0.183
     - 0.187
     - 0.0786
   * - ``c3_input_after_vcm``
     - ns
     - at least 0
     - every corner
     - 0.1197
     - 0.1467
     - 0.0594
     - 0.0966
   * - ``c3_vcm_settle``
     - ns
     - at most 20
     - every corner
     - 1.228
     - 2.562
     - 4.308
     - 0.83

Every binding row holds at every crossing. The settle delay window binds at
slow only; at ff with 1.08 V it is 16.9 ns, as at the fast corner, and the
MSB still settles to 0.010 LSB there. At ss, -40 C with bcs passives the
timer's RC shrinks, as expected, but the delay stays at 20.6 ns, inside the
window, and the MSB settles to 0.0076 LSB, so the timer is unchanged. The
sampler's on-resistance is worst at ss, -40 C with bcs passives (184 ohm),
not hot (172 ohm at ss, 1.08 V, 85 C). The comparator offset misses its
stretch row at every crossing, as at every corner.

Clock generator bench stopped at ff, 1.32 V, 85 C
   ``clockgen_meta`` stopped with a time step too small at clks, 223 ns into
   its first conversion. A shunt of 1 Tohm on every node, a tighter
   truncation-error tolerance and a step held to 0.1 ns each let it finish
   with the same figures (decision hold 22.6 ns). The bench now takes the
   shunt that the converter decks already use, and
   ``signoff/crossing_cases.toml`` keeps this case in CI: ``clockgen_meta``
   and its three rows at ff, 1.32 V, 85 C with wcs passives.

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

With the drawn array, the ground-bounce bench, the DAC ratio bench of 30
mismatch samples and the deck settings below, ``.ci/run`` on a clean clone
of commit b0464fd took 28 min 4 s of wall time on 8 cores and printed
156.9 CPU minutes, which ``/usr/bin/time`` around the same run confirmed
(9,386 s user and 26 s system). The same run on a clean clone of commit
a69a9a9, which adds the 40 s crossing case, took 30 min 21 s and printed
171.4 CPU minutes, and one of commit 4ae4fb7 took 31 min 6 s and printed
179.1, with every figure equal to the first run's, so the CPU time of one
run scatters by about 15% on this machine. All are over the 120
CPU minutes that CI allows on a 2-core machine, so the figure stands in
``signoff/pending``.
By the per-run figures under the next heading, about 110 of those minutes are
the ten whole-converter transients (``levels``,
``ripple`` and ``bounce`` at three corners, ``power`` at tt), about 20 the
30 samples of ``dac_ratio`` and the rest the block benches, the two planted
faults and the builds. The settings that cut the transients by about 30%,
and those tried and not kept, are under the next heading. A further cut
needs fewer time points inside each conversion, where most of them fall,
with the codes unchanged.

With the model, its planted fault and the flow, ``.ci/run`` on a clean clone
of commit f0fdc07 took 50 min 10 s of wall time on 8 cores and printed
282.2 CPU minutes: the spec check 2374 s and the three planted faults 484 s.
That run shared the machine with two other ngspice runs and a model run for
most of its time. The same run on a clean clone of commit 097b3fe, with the
machine otherwise idle and the long benches ahead of the model in the
configuration, took 38 min 40 s and printed 213.1 CPU minutes (spec check
1724 s, faults 435 s), with every figure equal to the first run's.
The model runs 30 times in the spec check, 10 times under the boost
capacitor fault and once inside each of the three ``levels`` runs, at about
95 CPU seconds each on an idle machine (about 70 CPU minutes in all, more
under a full load), and the flow runs twice (``flow`` and ``power``), about
70 CPU seconds each. The model's cost is fixed by its rows: ten samples at
each of three corners and ten under the fault, each simulating the DAC
deck (about 40 s), the sampler (12 s), the comparator's offset (9 s) and
noise (3 s) before the model itself (16 s in Icarus).

With the control clocked by its steps, the model's hold leakage, the
comparator's second-stage noise and the cuts of this round,
``.ci/run`` on a clean clone of commit cb1d610 took 36 min 11 s on 8 cores
and printed 202.4 CPU minutes, and failed on two runs that were then mended
(the paced ``levels`` deck at fast and the noise bench of fast sample 10,
below). The same run of commit edc22b3 passed whole in 35 min 37 s and
printed 206.5 CPU minutes (spec check 1685 s, faults 387 s). Both are over
the 120 CPU minutes of CI (``signoff/pending``). Of the decks that are new
or grew in this round, the model's hold-leakage deck takes 0.2 CPU seconds a
model run, ``comparator_noise`` with its second stage and its second
transient 6.0 s (fast sample 10, against 2.8 s for the first stage alone),
``track_select`` with the converter's clock path 52 s at tt, and
``flow/driver_load.sp``, which runs outside CI, 6.7 s.

The same run of edc22b3 gives the model's 2 Vpp figures before any
calibration, worst of ten samples at tt, slow and fast: a 1.0 V peak sine at
490 kHz converts at 53.41, 55.66 and 51.04 dB (against 58.99, 59.13 and
58.50 dB at -0.5 dBFS), and the full scale less the input-referred
comparator offset is 0.9919, 0.9942 and 0.9892 V. The offsets of the samples
run from -11.4 to 6.5 mV. Under mismatch the noise bench's estimate reaches
0.151 LSB of the model's LSB in fast sample 10, against 0.128 LSB on the
plain fast corner.

CI on two cores
   ``.ci/run`` of commit 32f4d49 on a clean clone in a scratch folder, pinned
   to two cores (``taskset -c 0,1 bash .ci/run`` with CI=true and a copy of
   the shared folder beside it), took 1 h 43 min of wall time and printed
   200.7 CPU minutes. It failed on one run, ``bounce`` at tt, which stopped
   after 2 of its 13 minutes (above, under Simulation time of the
   whole-converter decks), so a whole run of that commit would print about
   215 CPU minutes on this machine, against the targets of 150 CPU minutes
   and 90 minutes. The same run of 69fb856 took 1 h 52 min 34 s and printed
   213.6 CPU minutes on an earlier day, on a machine that ran faster: on this
   one the old ripple deck at tt took 967 CPU seconds (one run of 69fb856 on
   a third core beside the run above) against 747 for the present deck in
   the run above, and the block runs under Shared steering cells came out 27
   to 39% shorter than the old decks on the same machine. The targets are
   missed, and the figures stand in ``signoff/pending``. With the bounce
   deck's plain step, ``.ci/run`` of commit 7c335a0 on a clean clone on all
   eight cores passed whole with SIGNOFF PASS on every configuration in
   48 min 25 s and printed 282.2 CPU minutes, with every figure of the
   two-core run the same and ground bounce at tt 0 LSB. That run shared the
   machine with a ``make figures`` run for about 25 minutes, and eight jobs
   at once lengthen each run, so its CPU total is not the two-core figure.

   The table gives the CPU minutes of each bench. Before are the run folders
   of the clean-clone run of 69fb856 as the design review read them (with
   post-processing). After are the spans of the run folders of the two-core
   run above, from the first to the last file of each
   (``scripts/bench_times.py``, which ``.ci/run`` prints), each a run's CPU
   time while it has a core to itself.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - Before (min)
        - First round (min)
        - Second round (min)
      * - ``levels``, three corners, each with a model run
        - 3
        - about 37
        - 38.4
        - 43.0
      * - ``ripple``
        - 3
        - about 37
        - 38.4
        - 37.0
      * - ``bounce``
        - 3
        - about 37
        - 29.2, tt stopped after 2.1
        - 36.4
      * - ``power``, with the flow and the logic's power
        - 1
        - 8
        - 7.9
        - 8.3
      * - ``model``, 30 samples and the plain slow corner
        - 31
        - 38 (30 runs)
        - 39.8
        - 35.8
      * - ``dac_ratio``, 30 samples and the plain tt corner
        - 31
        - 24 (30 runs)
        - 18.9
        - 11.3
      * - planted faults (``settle`` at slow, the model, the logic bench)
        - 3
        - 27, the bootstrap fault 20 of it
        - 6.0
        - 8.8
      * - block benches, ``settle``, ``flow`` and the logic bench
        - 57
        - 15
        - 20.0
        - 23.0
      * - all run folders
        - 132
        - 224
        - 198.7
        - 203.8

   The second round is the two-core clean-clone run of a56567f (the cuts
   under Second round of cuts, levels still on the plain step). It passed
   with SIGNOFF PASS on every configuration in 1 h 46 min 33 s and printed
   205.9 CPU minutes. Three to five other simulations ran on the machine's
   other cores for most of it, and runs beside one another lengthen each
   other: ``levels``, whose deck lost its code buffers and two thirds of its
   gain deck, took 14.3 CPU minutes a run against 12.8 in the first round,
   and the pre-check runs of the same decks took 9.5 to 10.9 minutes with
   fewer neighbours. The DAC step deck and the shared runs show plainly
   (``dac_ratio`` 11.3 against 18.9, eleven of its runs taken from the
   model's), the whole-converter decks do not. The run is the second
   attempt at the targets of 150 CPU minutes and 90 minutes, and missed
   both.

   ``.ci/run`` of commit 2519659 (the repairs before the calibration and
   ``levels`` on the paced step) on a clean clone pinned to six cores, with
   two to three other simulations on the remaining cores, exited 0 in
   53 min 37 s and printed 233.6 CPU minutes. crossing_cases and
   dac_unit_array gave SIGNOFF PASS; lentriadc gave SIGNOFF OPEN, 47 of 48
   spec items and the three planted faults passing, the open item being
   ``c3_path_ron`` at slow (``signoff/pending``). Six jobs at once lengthen
   each run as the eight-core run of 7c335a0 did, so its CPU total is not a
   two-core figure. The new figures of that run add no run to CI: the
   ``clockgen_meta`` and ``levels`` rows read figures already printed, and
   the routed logic bench runs inside ``flow`` (1.8 CPU minutes there).

   A ``levels`` run at tt spent 75 s in its gain deck, 10.4 min in its eight
   conversions and 57 s in its model run. A model run took 66 to 90 s, of
   which the DAC step deck about 32 s, and a ``dac_ratio`` run about 37 s.
   The whole-converter transients are still 60% of the run, and at the
   present device count and tolerance the run cannot reach 150 CPU minutes
   on this machine by these cuts alone.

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

Power over four conversions
   The power row needs an average over codes, not eight of them. The
   ``power`` deck now converts four levels after its first conversion, at
   codes 64, 448, 576 and 960, two pairs placed evenly about mid-scale,
   which takes five periods instead of nine. ``signoff sim`` of ``power`` at
   tt on the extracted array gave 12.06 uW of analog supply and 1.82 uW from
   Vref and Vcm. The same deck on the schematic (``--schematic``) gave
   12.13 uW and 1.03 uW, so the extracted array draws 0.79 uW more from
   Vref. Its extraction holds 1.30 pF of wiring per side (the array's own
   sign-off run), against 0.5 fF per unit plus 2 fF per bit of estimates in
   the schematic.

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

A looser ``reltol`` of 1e-3, ngspice's default, was tried on the
three-conversion levels deck at tt (extracted array, commit 077ac36, run
beside a CI run on the same machine). It took 39,874 Newton iterations and
9,022 time points against 63,810 and 14,827 at 1e-4 (198 s against 313 s)
and gave the same codes, but the differential top-plate voltage at the first
comparison of a conversion, the held input, moved by up to 0.54 mV
(0.28 LSB), and the comparator clocks by up to 1.4 ns. That spends half of
the half-LSB margin that the levels sit at, so ``reltol`` stays at 1e-4.

Step limit only while converting
   A whole-converter period at tt spent 871 time points in track and 903 in
   the idle time after eoc, both held to 0.5 ns by the one step limit of the
   run, against about 2,900 in the conversion. ngspice 45 has no step limit
   that changes during a run, and its code models that could set temporary
   breakpoints (triangle, square, slew) crash gmin stepping under
   ``noopiter`` even on a plain RC deck. The decks generated by
   ``lentriadc/harness.py`` now set the limit to 5 ns and hold the step under
   0.5 ns while clks and eoc are both low with three B-source sines 120
   degrees apart at 75 MHz, each on 1 pF, whose truncation error keeps every
   step below 0.5 ns (median 0.33 ns). On a three-conversion levels deck at tt
   (commit 1529635 against 3669dd7) the track fell to 444 points and 1,450
   iterations a period, the idle time to 93 points and 194 iterations, and
   the whole deck from 190.3 to 171.5 CPU seconds, with the same codes, eoc
   margins within 0.07 ns and the held input within 0.4 uV. ``ripple`` at
   fast took 602 CPU seconds against 681 (spread 0, all nine eoc margins
   within 0.08 ns) and ``levels`` at slow 666 against 698 (every figure the
   same but the eoc margin, 462.86 against 462.88 ns). ``bounce`` at any
   corner and ``ripple`` at tt and slow were not run before and after.

Power and levels decks kept their 0.5 ns steps
   With 5 ns steps in track and idle the power deck's analog supply read
   12.007 uW instead of 12.062 uW (-0.46%), since its averages follow the
   sampled currents, so ``power`` keeps the 0.5 ns limit throughout. In the
   clean-clone run of cb1d610, with the first comparison 3.7 ns after clks
   and the present comparator, the paced ``levels`` deck at fast stopped
   with "timestep too small" on ``ref_feed`` at 7.253 us, the first
   comparison of its eighth conversion. The same deck finished with the
   plain 0.5 ns limit and also with the pacing sines at 150 MHz (one run of
   each on that run's netlist), so ``levels`` keeps the plain limit, which
   every earlier clean-clone run used. ``ripple`` and ``bounce`` finished
   paced at every corner in that run.

Bounce deck stopped paced at tt with the shared steering
   In the two-core clean-clone run of 32f4d49, with the shared steering
   cells, the paced ``bounce`` deck at tt stopped with "timestep too small" on
   ``ref_feed`` at 1.321 us, inside the second conversion, while ``ripple``
   finished paced at every corner. ``bounce`` now keeps the plain 0.5 ns
   limit, as ``levels`` does. On that netlist it finished at tt, slow and
   fast with spreads of 0, 1 and 1 LSB (codes 965, 964 to 965 and 966 to
   967), in 901, 925 and 878 CPU seconds against about 780 paced at slow and
   fast, and the pacing sines at 150 MHz also finished at tt (926 s, spread
   0). The plain limit keeps ``ripple``'s decks as they were.

Model run cut where its records stayed the same
   The model's DAC summed its steps on every control edge, about 26 times a
   conversion, and now takes its inputs once, 0.5 ns before each comparison.
   Its codes are the same, and the sine and ramp took 7.1 instead of 9.4 CPU
   seconds at slow. The sampler deck of the model stops after its last
   pedestal (5.5 instead of 9.2 s), with the same figures. ``signoff sim`` of
   ``model`` at slow with two samples took 139.4 CPU seconds at commit
   149462e against 157.6 at 3669dd7, with every figure the same for both
   seeds.

Settings tried and not kept, this round
   The DAC step deck (5,319 time points, 42 of its 48 s in device
   evaluation, ``dac_ratio`` and every model run) printed other step and
   residue values in the fourth to sixth digit under any change of its time
   points: a 12 ns step limit saved nothing, and ``trtol=10`` saved 8%. It
   is unchanged. On the paced three-conversion levels deck at tt (the
   netlist of 1529635), ``maxord`` 3 and 4 left the time points within 0.3%
   (15,865 and 15,833 against 15,888) and saved nothing, ``itl4=25`` gave
   exactly the same counts, so the 4,813 rejected points (30%) are
   truncation-error rejections, and ``chgtol=1e-13`` stopped with "timestep
   too small" at 298 ns.

With every cut kept, the whole-converter transients are still about 85% of
their former time, and the conversions themselves, where the step follows
the comparator, logic and driver edges at reltol 1e-4, are most of it. The
ten runs stay near 95 CPU minutes and the 43 model runs near 60, so CI
remains over 120 CPU minutes with every figure kept (``signoff/pending``).

Shared steering cells
   The 18 drivers and the interface cells held 378 of the converter's 619 PSP
   transistors. With the steering shared by both sides of a bit (below, under
   Bottom-plate drivers) they hold 228, and the converter 469. ``signoff
   sim`` of one bench at one corner on the extracted array, one job each, on
   a machine running other simulations beside it, before at commit 69fb856
   and after at commit 653130c (the array of 69fb856 in both):

   .. list-table::
      :header-rows: 1

      * - Bench, corner
        - CPU s before
        - CPU s after
        - Figures before and after
      * - ``levels``, tt
        - 1228
        - 891
        - every code on target, model_error 0, model_top_plate 0.0789 and
          0.0779 LSB, full scale 1.00342 V, eoc margin 536.07 and 536.06 ns
      * - ``power``, tt
        - 712
        - 518
        - analog 12.34 and 11.50 uW, Vref 1.76 and 1.88 uW, Vcm net -0.05
          and -0.11 uW, logic 7.59 and 7.10 uW
      * - ``bounce``, slow
        - 1300
        - 857
        - spread 1 LSB, codes 964 and 965, in both
      * - ``ripple``, fast
        - 926
        - 737
        - spread 0 in both
      * - ``settle``, slow
        - 383
        - 343
        - msb_error 0.0068 and 0.0078 LSB
      * - ``dac_ratio``, tt
        - 87
        - 53
        - DNL 0.2593 and 0.2592 LSB, weights equal to four digits
      * - ``model``, slow
        - 145
        - 111
        - every figure the same (SNDR 60.373 dB)

DAC step deck without the clock generator
   The DAC step deck runs in ``dac_ratio`` and in every model run, and with
   ``adc_core`` it carried the clock generator, whose only part there was to
   hold the comparator in reset through eoc. The deck now holds the arrays
   first, ``dac_drive``, the samplers with ``adc_core``'s clock path, both
   ``track_select`` blocks, the top-plate route, the comparator with its
   clock tied low (its reset state) and the reference decoupling. At tt on
   the array of 69fb856 it took 39.7 CPU seconds against 52.7 with
   ``adc_core`` (commit f298f12), and every printed step agreed within
   0.1 uV and every residue within 0.08 uV, against an LSB of 1.9 mV.

Model records in Icarus
   In Icarus the cost of the model's records follows the number of variables
   that the executed code reads (each load costs several hundred machine
   instructions) far more than its arithmetic. The DAC now sums its plates in
   one pass over the elements that also finds the element that moved last,
   with its loop index four bits wide, the sampler interpolates its tables
   in one function, and the clock generator's delays are constants. Sums keep
   their order, so the sine, 2 Vpp sine and ramp records of the slow run's
   parameter files, a levels record with its plate record and six short
   sines with each error source off came out byte-identical. The three
   records took 3.7, 3.7 and 8.0 CPU seconds against 5.0, 5.0 and 11.0
   (cachegrind: 990 against 1390 million instructions for a ramp of 300).
   The conversion control is about 40% of a ramp run and stays as it is
   taken through the flow.

Planted faults on short runs
   A planted fault reruns its row at every corner and sample of that row, so
   the sampler fault on ``sndr_slow`` reran the model ten times (about 20 CPU
   minutes). It now fails the project's row ``sndr_slow_plain``, the same
   56 dB limit on the model at the plain slow corner, which runs once. With
   the fault the plain slow model gave 29.16 dB (148 CPU seconds, commit
   69fb856 with the patch applied), against 28.4 to 29.6 dB over the ten
   samples before. The row costs one model run of the spec check, 90 CPU
   seconds in the two-core run of 32f4d49, and the row ``dac_ratio_plain``
   one ``dac_ratio`` run at tt, 37 CPU seconds in the same run.

Second round of cuts
   The cuts below were each measured on one bench at one corner with
   ``signoff sim`` on the extracted array, on a machine running up to eight
   simulations at once, which lengthens each run by about a third against
   the two-core CI run. The CI run that judges them is under CI on two
   cores.

   - The code and eoc pins are now the logic's own outputs. Their ten code
     buffers and the eoc pin buffer (44 transistors) stood for the routed
     logic's output cells, whose drive and power the flow already counts,
     and no bench read them. The converter holds 425 PSP transistors. The
     analog supply of ``power`` at tt went from 11.50 to 11.41 uW and the
     total from 20.38 to 20.29 uW.
   - ``ripple`` and ``bounce`` convert eight periods and count the first
     conversion after power-up, as ``levels`` does since the samplers hold
     in reset (above, under Unbootstrapped first conversion). They ran nine
     and discarded the first. The ripple's phase still steps by an eighth
     of its period each conversion, so the eight conversions cover every
     phase.
   - ``bounce`` took the paced step again in the run of a56567f, with at
     most 2 ns outside the conversions, and gave spreads of 0, 1 and 1 LSB
     at tt, slow and fast. With the logic's ``armed`` flop and C1 tracking
     (commit fd730bb) the same deck stopped at tt with "timestep too small"
     at 2.350 us, in the settle wait before a comparator clock edge, cause
     unrecorded. The plain 0.5 ns limit and a 1 ns limit outside the
     conversions both finished at tt with spread 0 in 13.7 and 13.8 CPU
     minutes, so ``bounce`` is back on the plain step.
   - The gain deck of ``levels`` lets its step grow to 0.5 ns instead of
     0.1 ns. Its four plate readings at 295 and 445 ns moved by at most
     1.7 uV at tt and the full scale by 2 uV, and the deck took 35 CPU
     seconds against 91.
   - The DAC step deck keeps of the samplers and ``track_select`` only the
     switches that load the plates in conversion: each sampler's switch,
     its cross capacitor and top wire, with a source on the switch gate at
     vcm + 0.9 vdd (what the boost gives at tt) that falls at 250.19 ns like
     the sampler's own gate, and each ``track_select``'s four switches at
     their conversion gate levels. The sample clock path goes. The deck
     holds 254 transistors against 314 and takes 28.5 CPU seconds against
     42.5 at tt. At plain tt every step moved by at most 0.2 uV and every
     residue by 0.09 uV, and the DNL stayed at 0.0378 LSB. The comparator,
     the decoupling and the kept switches now come after fewer devices, so
     their mismatch is a new draw (the arrays and ``dac_drive`` draw as
     before): samples 1 and 2 moved by at most 25 uV on C7's step, a gain
     of about 3e-5, and with the removed devices left in the deck with
     grounded terminals the samples agreed within 0.1 uV. A pytest case
     holds the kept switches to their blocks' sizes.
   - ``levels`` takes the paced step, with at most 2 ns outside the
     conversions, now that each source's inductance sits next to the source
     (below, under Levels stopped on the reference feed). The paced deck had
     stopped at fast before that. At tt, slow and fast every code and eoc
     stayed as it was, the eoc margins moved by at most 0.07 ns, and
     ``model_top_plate`` gave 0.0775, 0.1581 and 0.0865 LSB against 0.0774,
     0.1576 and 0.0865, with 32,580, 34,738 and 32,380 time points against
     40,726, 41,483 and 41,450.
   - ``dac_ratio`` is now a command bench with the model's cells, and the
     model's block decks and ``dac_ratio`` take the log of a deck already
     run by another bench when the deck and every file that it includes are
     the same, comments aside (``lentriadc/run.py``, hashed into
     ``build/shared_runs``, and the run folder names the one that ran it).
     A signoff run reaches the model's tt samples 1 to 10 before the same
     ``dac_ratio`` samples, ``levels`` at tt before the plain ``dac_ratio``
     run and ``levels`` at slow before the plain slow model run, so twelve
     DAC step decks and one set of block decks are run once instead of
     twice. The logs of ``dac_ratio`` and the model at tt sample 3 of the
     clean-clone run of 7c335a0 were identical line for line.

   Not kept: ``settle`` at slow with its 0.1 ns limit held only from the
   sampling edge to past each late reading and 0.5 ns elsewhere made 16,070
   time points against 20,811 but took the same 6.0 CPU minutes beside the
   unchanged deck, and moved ``msb_error`` from 0.0073 to 0.0081 LSB.

Bottom-plate drivers
--------------------

The logic's cm[k] and dir[k] drive kit cells in ``dac_drive`` directly, and
both sides of a bit share them. Two inverters give cmb and cmt, an inverter
gives dirb, two nor2 give the output stages' NMOS gates, ngate_n =
nor(dir, cmt) and ngate_p = nor(dirb, cmt), and an inverter on each gives the
other side's PMOS gate. This works because the P side's direction is the
inverse of the N side's. Each ``dac_driver`` holds its output stage (PMOS to
vref in its own well, NMOS to the reference ground) and its Vcm transmission
gate, sized per unit as before. The steering cells are sized for a fanout of
about 4, except C7's cmt, which drives 205 um of Vcm NMOS at a fanout of 7
(about 0.1 ns more at slow).

The nors take cmt, so when cm falls the Vcm gates open before either output
device turns on. When cm rises at the start of track, the output PMOS turns
off about two gate delays after the Vcm gate turns on. That lets about
0.12 pC of Vref charge reach Vcm each conversion (Vref 1.88 against 1.76 uW
at tt), which costs power only. The Vcm gate keeps its PMOS in every driver.
It adds 1% of conductance at vcm at slow, but a plate kicked to 0.7 V meets
96 kohm with it and 432 kohm without it in a gate of one unit, where the
NMOS saturates (a DC sweep at slow). The N side's CL is wired to vcm, since
it never leaves it.

.. list-table:: PSP transistors
   :header-rows: 1

   * - Part
     - before (69fb856)
     - after
   * - drivers and interface cells
     - 288 + 90
     - 68 + 160
   * - per bit, both sides
     - 42
     - 26
   * - whole converter
     - 619
     - 469
   * - DAC step deck
     - 555
     - 314, without the clock generator

The flow's cm and dir loads are now the steering cells' own input charge
with 3 fF of wire (``flow/driver_load.sp`` at tt, 6.7 to 51.1 fF on cm, 10.3
to 13.2 fF on dir), each counted once, and the 1.5 ns budget from ready
reaches the steering inputs directly. The flow gave a setup slack of
0.235 ns at slow (0.055 ns before), a hold slack of 0.152 ns at fast, no
routing violation and 87 cells of 1981 um2.

The two unit arrays are the first instances of ``adc_core`` and of every
deck that holds them, because mismatch is drawn device by device in netlist
order, so that a change to any other block leaves the arrays' draws as they
are. ``tests/test_netlist_order.py`` checks that the first kit devices of
each such deck are the arrays' 512 units.

DAC unit array layout
---------------------

One side's array is drawn by ``layout/dac_unit_array.py``. The 256 units of
2.2 x 2.2 um sit on a pitch of 4.34 x 4.5 um inside a ring of 68 dummies, in
a common-centroid order: an 8 x 8 ordered-dither matrix fills one quadrant and
is mirrored about both axes, so every bit of four or more units has the same
share in each quadrant, C1 takes one diagonal of the four centre units and C0
and CL the other. The 15 cells of a quadrant on the outer ring of the field,
beside the dummies, go to C7, C6, C5, C4 and C3 as 7, 4, 2, 1 and 1, with C7
on the corner, and the dither order fills the rest of the quadrant. Each unit's Metal5 plate drops through two Via4 in a tab,
0.81 um clear of the MIM, onto a Metal4 bar and through one Via3 onto the
Metal3 strip of its bit. A column carries only the strips of the bits that it
holds, spread across the plate width, and every gap between plates has a vss
Metal4 shield above the strips. The top plate is a TopMetal1 pad inside each
MIM, a TopVia2 and a TopMetal2 strip along each row, joined by one TopMetal2
spine over the centre column that is also the ``top`` port. The bit buses are
Metal2 below the array, and a p+ ring under the vss ring ties the substrate.

.. figure:: figures/dac_unit_array.png

   The drawn array of commit bb2d618 (``make layout-figure``), buses at the
   bottom left and the TopMetal2 spine to the ``top`` port at the top.

The figures below come from the extracted layout (Magic, capacitance only),
``signoff run signoff/dac_unit_array.toml`` at commit bb2d618, bench
``dac_array``. The array's own top-plate capacitance to vss scales the DAC
full scale by a = Ctotal/(Ctotal + Cpar). The input full scale follows from a
as in the architecture, with C3 tracking the input, and leaves out the
comparator and sampler, which the whole-converter benches add.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - top-plate capacitance to vss (fF)
     - 26.0
     - 26.0
     - 26.0
   * - the same, share of the array (%), limit 1.5
     - 1.27
     - 1.17
     - 1.40
   * - array, sum of the nine bits (fF)
     - 2044
     - 2229
     - 1858
   * - a, from the array alone
     - 0.9874
     - 0.9885
     - 0.9862
   * - input full scale, a·Vref/(1 - a·8/256) (V)
     - 1.019
     - 1.020
     - 1.018
   * - C7/C0
     - 127.61
     - 127.64
     - 127.57
   * - C6/C0, C5/C0, C4/C0
     - 63.82, 31.90, 15.95
     - 63.83, 31.91, 15.96
     - 63.80, 31.89, 15.95
   * - C3/C0, C2/C0, C1/C0, CL/C0
     - 7.968, 3.989, 1.999, 0.9994
     - 7.971, 3.990, 1.999, 0.9995
     - 7.965, 3.988, 1.999, 0.9994
   * - worst bit off its share of the array (%)
     - 0.30
     - 0.27
     - 0.33

The 3% budget of the architecture covers everything on a top plate besides
the array, so the array's own row is held to half of it, and the comparator,
the samplers and the route to the comparator share the rest. C7 lies on its
share of the array to 0.01%. The single centre units C0 and CL carry about
0.3% more fringe than the mean unit, which is 0.006 LSB of a 2 LSB step.
Each unit takes 0.37 to 0.40 fF of fringe from the TopMetal1 pad and
TopMetal2 strip above its own plate, so it is 7.98 fF at tt, of which the
kit's cap_cmim model gives 7.61 fF. DRC in the kit's KLayout deck finds no violation, LVS matches 256
devices and 11 ports, and the planted fault ``c5_unit_on_c4`` fails LVS.
``layout/rules.py`` passes: there is no N+ active in the array (LU.b has no
shapes to examine and one substrate tie), and Metal2 to Metal5 have 137, 128,
257 and 325 shapes wider than 0.39 um with no space under 0.24 um. Nothing is
wider than 10 um on Metal1 to Metal5 or wider than 5 um on TopMetal2.

The kit's density deck, run once alone on the array of commit 46cb1ea,
reports Metal5 at 65.8% against the global maximum of 60%, and Activ, GatPoly,
Metal1 to Metal4, TopMetal1 and TopMetal2 below their minimum. These are global and 800 um window rules, so they are
judged on the chip with its fill. The array alone is not a finished tile and
its configuration does not ask for density. Antenna rules are not run.
Wire resistance is not extracted. The longest bottom-plate path, a C7 strip
(about 35 ohm over 64 fF) and the C7 bus (about 12 ohm over 1 pF), gives time
constants near 12 ps against the 20 ns settle delay.

MSB settling with the extracted array, ``signoff sim signoff/lentriadc.toml
settle --corner slow``:

.. list-table::
   :header-rows: 1

   * - Array in the run
     - msb_error (LSB)
     - settle time up, down (ns)
   * - schematic with wire estimates, commit 152542d (``--schematic``)
     - 0.012
     - 2.27, 2.25
   * - extracted, layout of commit 3b23a98, nine strips at minimum space
     - 0.131
     - 9.05, 8.91
   * - extracted, commit 46cb1ea, strips spread
     - 0.0066
     - 4.45, 4.48

Top corner dummies broke TM1.b
   The first layout had two TM1.b errors at the top corners. A corner dummy's
   TopMetal1 stub ran sideways to the vss ring and passed 1.05 um under the
   ring's top side. A corner dummy's TopMetal1 now fills the corner of the
   ring.

Top-plate capacitance of a TopMetal1 grid
   The first layout joined the top plates with a grid of 1.64 um TopMetal1
   arms over 1.0 and 0.8 um gaps between plates. The extraction gave 76.7 fF
   of top plate to vss and substrate, 3.9% of the array, because each arm
   crossing a gap sees the Metal4 shield and its fringe, and the outer strips
   were exposed beside the plates. Gaps of 0.3 um over a full shield gave
   42.8 fF. Replacing the column arms with a TopMetal2 spine gave 31.0 fF, and
   moving the row arms to TopMetal2 as well, with TopMetal1 only as a pad
   inside each MIM, gave 26.0 fF (1.27%).

Bottom-plate strips coupled the small bits
   With the extracted array the MSB settled in 9 ns instead of 2.3 ns, and
   msb_error rose from 0.012 to 0.131 LSB at slow. Nine Metal3 strips ran at
   minimum space under every column, so neighbouring bits were coupled by
   300 to 460 fF, and C0, sized for one unit, drove 630 fF of strips. Each
   column now carries only its own bits' strips, spread across the plate, and
   each strip ends at the highest unit of its bit. C0 sees 18 fF of wiring and
   msb_error is 0.0066 LSB. About 200 fF remains between C6 and C7, from the
   sides of neighbouring plates 0.3 um apart, which a wider pitch would trade
   for top-plate capacitance.

Strips off the 5 nm grid
   Spreading the strips evenly put some Metal3, Via2 and Via3 off the 5 nm
   drawing grid. Strip centres are now rounded to 10 nm.

Outer ring held by C6 and C7 alone
   Without mismatch the extracted array gave a DNL of 0.26 LSB at code 255
   (C6 127.87 and C5 64.07 against C7 at 256), where the schematic array gives
   0.003 LSB. A unit on the outer ring of the 16 x 16 field sits beside dummies
   whose top plates are on vss and couples about 0.03 fF less to the top plate
   than an inner unit, a corner unit about twice that. The dither order had put
   28 of C6's 64 units and 32 of C7's 128 on the ring and none of the smaller
   bits', so a C6 unit coupled 0.363 fF against 0.379 fF for a C5 unit. Each
   quadrant's ring cells are now shared as above, which gives C7 to C4 exactly
   their share of the dummy edges, and C7 to C4 couple 0.370 to 0.372 fF a
   unit. The top-plate capacitance to vss stays at 26.0 fF. ``signoff sim
   signoff/lentriadc.toml dac_ratio --corner tt --samples 0`` on the
   extraction gives these weights and DNL (C7 at 256 in the first run):

   .. list-table::
      :header-rows: 1

      * - Placement
        - C7, C6, C5, C4, C3
        - DNL (LSB), at code
      * - ring held by C7 and C6, commit 69fb856
        - 256, 127.87, 64.07, 32.02, 16.02
        - 0.259, 255
      * - ring shared 7, 4, 2, 1, 1, C7 on the corner, commit ed2b1b0
        - 255.99, 128.02, 63.99, 32.00, 15.98
        - 0.038, 31
      * - ring shared 8, 4, 2, 1, 0, C7 on the corner
        - 255.97 for C7, the largest error
        - 0.072, 511
      * - ring shared 7, 4, 2, 1, 1, C3 on the corner
        - 15.95 for C3, the largest error
        - 0.072, 287

   The row ``dac_ratio_plain`` holds this DNL to 0.05 LSB at tt. A shield
   between the ring and the dummies was not used, because it would turn the
   difference into top-plate capacitance, which the full scale cannot spare.

DAC ratios under mismatch
-------------------------

The ``dac_ratio`` bench measures the weight of every bit pair with the kit's
mismatch on every ``cap_cmim`` unit and MOS. It holds the parts of
``adc_core`` that a step moves, in the same order with the arrays first, so
the arrays draw the same mismatch as in every other deck: the arrays,
``dac_drive``, the samplers with their clock path, ``track_select``, the
top-plate route, the comparator held in reset with its clock tied low and
the reference decoupling, so Cp is the converter's own. After a bootstrapped track of both inputs at Vcm, each
pair leaves Vcm alone, C7 first and CL last, for 30 ns with dir low (P side
to Vref, N side to ground), 30 ns with dir high and 30 ns back at Vcm. Both
top plates are read 1 ns before each change. The differential step of an
element in each direction is its up or down weight. The LSB is the sum of
all up and down weights over 1022, which is the mean code width between
codes 1 and 1022, so the weights add up to 511 and the top-plate gain drops
out. The weight of an element is the mean of its two directions, and the
weight of one side is half of that plate's swing from dir low to dir high.

The DNL follows from the weights alone. Decision j compares the held input
less the steps of decisions 1 to j-1 with zero, a decision of one (P side
higher) moving the next pair down. The transition into code c is made by
the decision of c's lowest set bit, so each of the 1023 transitions is a sum
of up and down weights. The figure is the worst magnitude over codes 1 to
1022 against their mean width. Comparator offset and noise are not in it.

The table gives the weights over the 30 samples of the ``dac_ratio_dnl`` row
(``signoff sim`` of ``dac_ratio`` at tt with ``--samples 30``, seeds 1 to 30,
schematic, commit fa3b232), in LSB, with the standard deviation over the
samples. ``scripts/ratio_table.py`` prints it from that run's folder.

.. csv-table::
   :header: element, ideal, weight, weight_sigma, p_side, p_sigma, n_side, n_sigma

   c7, 256, 256.0054, 0.0622, 127.9969, 0.0348, 128.0085, 0.0404
   c6, 128, 127.9898, 0.0534, 63.9981, 0.0317, 63.9917, 0.0322
   c5, 64, 64.0036, 0.0330, 32.0015, 0.0178, 32.0021, 0.0294
   c4, 32, 31.9959, 0.0276, 15.9985, 0.0192, 15.9973, 0.0175
   c3, 16, 16.0003, 0.0190, 7.9992, 0.0133, 8.0011, 0.0121
   c2, 8, 8.0030, 0.0136, 4.0004, 0.0101, 4.0026, 0.0067
   c1, 4, 4.0020, 0.0111, 2.0018, 0.0070, 2.0003, 0.0073
   c0, 2, 1.9995, 0.0066, 0.9989, 0.0041, 1.0006, 0.0040
   cl, 1, 1.0005, 0.0043, 1.0015, 0.0043, ,

The single units (C0 and CL on one side) spread by 0.40 to 0.43% of their
weight, near the 0.45% that the kit gives a 2.2 x 2.2 um unit.

.. list-table::
   :header-rows: 1

   * - Figure (30 samples at tt, schematic)
     - Mean
     - Sigma
     - Worst
   * - DNL, codes 1 to 1022 (``dnl_lsb``)
     - 0.116 LSB
     - 0.068 LSB
     - 0.359 LSB (sample 29, code 512)
   * - DNL at codes 511 and 512 (``dnl_msb_lsb``)
     - 0.097 LSB
     - 0.078 LSB
     - 0.359 LSB
   * - Worst weight error against the ideal weight
     - 0.064 LSB
     - 0.033 LSB
     - 0.179 LSB (C7 in sample 29)
   * - Difference between the up and down weight of one element
     - 0.0019 LSB
     - 0.0004 LSB
     - 0.0031 LSB
   * - Differential LSB at the top plates (``lsb_mv``)
     - 1.9185 mV
     - 0.00002 mV
     -

The row holds the DNL to the specification's 0.9 LSB, and every sample
passes. The worst code is 511 or 512 in 17 samples, 255, 256 or 768 in 7,
and 64, 127, 128 or 447 in the others. Sample 29 has C7 at 256.18 LSB and C6 at
127.87 LSB, a draw of about 3.5 sigma at the MSB carry. Without mismatch
(one plain run at each corner, same commit) the DNL is 0.0036 LSB at tt,
0.0025 LSB at slow and 0.0047 LSB at fast, and the top plates come back to
within 0.00004 LSB of their level before each pair at every corner, so the
30 ns phases are long enough. A sample costs about 39 CPU seconds, so the
row adds about 20 CPU minutes to a whole ``signoff run``.

Both top plates rise together by about 0.17 mV at the first move of C7 and
keep that level, and both then drift by about -80 uV per microsecond. Both
are common-mode and cancel in the differential weights, and the side weights
are taken from the up-to-down swing so that the jump does not enter them.

Note that ngspice draws the kit's mismatch instance by instance in netlist
order. One extra ``cap_cmim`` placed before ``xcore`` in sample 1 of this
deck drew every weight afresh (the differential up step of CL went from
1.919 to 1.898 mV, that of C6 from 245.51 to 245.56 mV), while the same
device placed after it left every step within 0.1 uV.
A block deck and the whole-converter deck with the same seed therefore do
not share a draw, so the model's sample k cannot take this bench's sample k
as the DAC of the converter's sample k.

Top-plate levels printed with six digits
   The first ``dac_ratio`` deck echoed both top-plate voltages at every
   instant, and echo keeps six digits, which leaves 1 uV or 0.0005 LSB of
   resolution. The deck now echoes each plate's move from the level before
   the pair switched, which keeps six digits of the step itself.

Ratio deck twice as slow as it needed to be
   The first ``dac_ratio`` deck ran ``.tran 0.1n`` so that the top plates
   could be read on a 0.1 ns grid, and ngspice also takes the print step as
   the largest internal step, so a sample made 13,500 time points and cost
   about 90 CPU seconds. With a 1 ns step and a 1 ns grid it makes 4,200
   points in about 50 CPU seconds, and every step moved by at most 2 uV
   (0.001 LSB, C7).
   Between moves the plates are flat, so the internal step may now grow to
   10 ns while the plates are still read on the 1 ns grid. One sample at tt
   (seed 1, extracted array) then made 3,485 points in 39 CPU seconds
   instead of 4,193 in 50, and every step moved by at most 1 uV.


Mismatch redrawn with the arrays first
   Once the arrays came first in every netlist that holds them, every
   mismatch draw of the arrays, the drivers and the blocks after them
   changed, and the ring placement changed the arrays' own coupling in the
   same commit range, so the two effects are not told apart here. The
   comparator's own decks do not hold the arrays, and its 30 samples kept
   their sigma of 4.07 mV. Before are the clean-clone run of edc22b3, after
   the two-core clean-clone run of 32f4d49 (model figures worst of ten
   samples at tt, slow and fast):

   .. list-table::
      :header-rows: 1

      * - Figure
        - before
        - after
      * - ``dac_ratio`` DNL without mismatch at tt (LSB)
        - 0.259
        - 0.038
      * - ``dac_ratio`` DNL, worst of 30 samples (LSB)
        - 0.41
        - 0.24 (sample 23)
      * - model DNL (LSB)
        - 0.83, 0.42, 0.58
        - 0.42, 0.42, 0.42
      * - model SNDR at -0.5 dBFS (dB)
        - 58.99, 59.13, 58.50
        - 60.31, 60.57, 59.82
      * - model INL (LSB)
        - 0.71, 0.67, 0.92
        - 0.48, 0.54, 0.86

   The model's DNL of 0.42 LSB is the ramp histogram's count of 5 hits
   against 12 at its widest code, and 0.33 LSB (4 hits) in most samples.

Mismatch run of the whole converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mismatch`` runs ``levels`` at slow with ``signoff sim --samples 2``.
signoff draws no fewer than two samples and also runs the plain corner for
the levels rows, so the target makes three runs one after the other, about
16 min of wall time each. The record below is from commit e444581
(schematic), before trim.

.. list-table::
   :header-rows: 1

   * - Run at slow
     - fit_error_lsb
     - offset_error_lsb
     - gain_error_pct
     - eoc_margin_ns
   * - no mismatch
     - 0.0000
     - 0.0
     - 1.654
     - 463.0
   * - seed 1
     - 0.0000
     - 5.0
     - 1.651
     - 460.1
   * - seed 2
     - 0.0000
     - 0.0
     - 1.648
     - 458.1

Every level converts to its own mid-code with seed 2 and to its mid-code
plus 5 with seed 1, so the fit error stays below 1e-6 LSB. The 5 LSB offset
of seed 1, about 10 mV at the input, is 2.4 times the comparator's offset
sigma of 4.13 mV. The gain deck of ``levels`` and its conversion deck are
two netlists and so two draws, but the full scale that places the levels
moved by only 0.03 mV between the three runs.
The target exits non-zero because the ``model_agreement`` row has no figure
until the model prints ``model_error_lsb``. Its other rows are met.

Real-number model
~~~~~~~~~~~~~~~~~

``model/`` holds one SystemVerilog file per block: ``sampler_model``,
``dac_model``, ``comparator_model`` and ``clock_model``, joined in
``adc_model`` around the conversion control of ``rtl/sar_logic.sv``, and the
testbench ``tb_model``. Icarus runs it. The command bench ``model``
(``lentriadc/model.py``) runs the block decks through the corner's header and
netlist, writes their figures into a parameter file, and runs the model on a
coherent sine and a slow ramp. ``levels`` runs the same code on its own eight
inputs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - Used as
   * - top-plate step of each element, each side, each direction
     - ``dac_ratio.sp`` on both extracted arrays with drivers, the samplers'
       and ``track_select`` switches in hold, and the comparator
     - bit weights, top-plate gain and the C3 return
   * - residue 14 ns after each move
     - ``dac_ratio.sp``
     - settling error at the next comparison
   * - top-plate capacitance of one array
     - own AC deck on the extracted array
     - kT/C and the track time constant, with Cp from the gain
   * - on-resistance and pedestal at 0, 0.25, 0.5, 0.75 and 1.0 V
     - ``sampler.sp``
     - track lag against input, hold pedestal
   * - comparator offset
     - ``comparator.sp``
     - decision threshold
   * - comparator input-referred noise, estimate from .noise
     - ``comparator_noise.sp``
     - seeded Gaussian noise on every decision

The settle delay less the 1.5 ns budget from ready to the drivers is at least
14.9 ns at every corner (16.4 ns at fast), so the residue read 14 ns after
the control edge is at least what the next comparison sees. The DAC deck
moves each pair from Vcm up and back, so the residue of a move down on one
side is taken from the move up of the other side, whose bottom plate takes
the same path to ground. The C3 bottom plate returns to Vcm from the sampled
input, a move scaled as its Vref step is. Its own track lag (39.5 kohm at
slow on about 61 fF, 2.4 ns) shifts the top plate by at most 0.06 LSB at
490 kHz, most of it a phase, and is left out.

One model sample costs about 95 CPU seconds: the DAC deck 39 to 58 s, the
sampler 12 to 15 s, the comparator offset 9 to 10 s, its noise 3 s, and the
model's sine (4096 conversions) and ramp (12,660 conversions, 12 hits a code)
about 16 s in Icarus.

First runs (``signoff sim`` of ``model``, commit 719dc90, extracted array,
other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Run
     - SNDR (dB)
     - SFDR (dB)
     - worst DNL (LSB)
     - worst INL (LSB)
     - missing codes
   * - tt, 10 samples
     - 59.08 to 60.71
     - 67.4 to 80.4
     - 0.33 to 0.58
     - 0.37 to 0.78
     - 0
   * - slow, 2 samples
     - 60.31 to 60.65
     - 71.5 to 75.3
     - 0.25 to 0.33
     - 0.38 to 0.46
     - 0
   * - slow, 2 samples, boost capacitor at a tenth
     - 29.55 to 30.33
     - 31.4 to 32.4
     - 1.0
     - 31.8 to 34.5
     - 32 to 35

With the boost capacitor at a tenth the switch gate stops well short of a
full boost, and the sampler bench at slow reads 354 ohm at 0 V and
about 35.7 kohm from 0.75 V up (the probe saturates there), so the top
plate no longer settles in track and the SNDR falls by 30 dB.

Hold leakage left out of the model
   With the first comparison after C3's return, ``levels`` at fast (commit
   c7db8d9 with the merged comparator, extracted array) still missed the
   top-plate row with 0.41 LSB. The difference grew by about 0.1 mV at every
   comparison of the two outer levels only, in opposite directions, and the
   same record of commit bb66ad7 showed it too. The side whose input is near
   0 V holds its plate through a switch whose gate is at 0 V in hold, so it
   conducts in subthreshold, 12.7 nA at fast against 0.2 nA at tt (a DC run
   of one sampler in hold with its plate at vcm), which moves the plate by
   6 mV a microsecond. The model now takes that current at the sampler's
   five levels from the same DC deck, interpolated on a log scale, and each
   plate loses it from the sampling edge on. Its clock model takes the
   clock generator's timing at fast (first comparison 3.7 ns, 18.2 ns
   between comparisons), where the leakage makes the time count. On the
   transistor record of that run the model then agrees within about
   0.09 LSB at every comparison and gives the same eight codes, while
   with its former 21 ns between comparisons it gave 1017 for 1016.
   ``comparator_noise`` measured its first stage's gain as the ratio of one
   run, which a mismatch sample's offset turned negative at fast; it now
   takes the change over a second run with the input reversed, and gives
   the same figures at tt and fast without mismatch. In the clean-clone run
   of cb1d610 fast sample 10 still stopped the bench: its offset held the
   comparator's outputs together at the end of the window, so their
   difference was falling there and the latch's time constant came out
   negative. Where the difference is not growing at the window's end, the
   time constant is now read where it has grown again to 15 mV (32.6 ps
   in that sample, 0.147 LSB of noise), and every run whose difference grows
   there gives the same figures as before.

levels stopped on the model's record
   In the clean-clone run of commit f35ccee every ``levels`` run stopped
   after its transient with "The truth value of an array with more than one
   element is ambiguous", so the levels rows had no value. The code
   difference had moved into ``model.worst_difference``, which tested the
   model's codes for emptiness by their truth value, and the record reader
   returns them as an array. It now tests their length, and a pytest case
   passes it an array.

Track started as if the sampler had tracked through the hold
   The first input update of a track took its ramp from the last update of
   the previous track, 750 ns earlier, so with a slow switch the plate had
   that whole hold time to follow the input. The plate was also only moved
   when the input changed while clks was high, so the last update, made as
   clks fell, was lost and the hold kept the plate of the update before it.
   Each track now starts from the held plate at the rising clks, and the
   plate is brought up to the falling clks. A first version of the fix left
   out the second part, and every DC level of ``levels`` then held a stale
   plate (model_agreement 520 LSB in the clean-clone run of 3e0837f). With
   the parameters of the clean-clone run of f0fdc07 the mended model gives
   59.02 dB for the sine of tt sample 3 (59.08 before), 60.23 dB for slow
   sample 1 (60.31), 28.34 dB for slow sample 7 under the boost capacitor
   fault (29.27), and the eight levels at tt, slow and fast on their
   targets. The figures of the README and the datasheet are those of
   f0fdc07, before this change.

Switching energy against the power bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``lentriadc/energy.py`` counts the charge that Vref and Vcm deliver to the
bottom plates of both sides in each switching event, with the top plates
floating on 256 units and no parasitic. Over all 1024 codes it gives
85.08 C Vref\ :sup:`2` a conversion, as design review finding 9 says, all of it
from Vref (Vcm delivers and takes back equal charge on average). The four
codes of ``power`` (64, 448, 576 and 960) average 81.42 C Vref\ :sup:`2`, which
with the extracted unit of 7.98 fF is 0.65 uW at 1 MS/s. ``power`` at tt in
the clean-clone run of f0fdc07 drew 1.81 uW from Vref and 0.01 uW from Vcm.
The same deck on the schematic drew 1.03 uW from both (see the simulation
time notes). About 0.4 uW of the schematic's figure is therefore drawn by
what the count omits: the crossover current of the drivers' inverters, which
are supplied from Vref, the estimated wire loads of the bottom plates and
the top-plate parasitic. These runs do not split it. The 0.79 uW that the
extraction adds goes with its 1.30 pF of bottom-plate wiring per side, which
every plate moving to Vref charges as well. The sum is well inside the 1 uW budgeted for the DAC
plus the 4 uW of the drivers.

Reference power counted as delivered
   The power total took Vcm's net current, a credit of 0.11 uW, but an
   outside source pays for the charge that it delivers and gets nothing back
   for what it takes in. In a conversion Vcm delivers 0.548 pC and takes
   back 0.770 pC, and Vref delivers 2.170 pC and takes back 0.283 pC.
   ``power`` now prints each reference's net and delivered power and builds
   the total from the delivered figures: Vref 2.17 uW (1.89 net), Vcm
   0.27 uW (-0.11 net), analog 11.41 uW and logic 7.10 uW, a total of
   20.96 uW against 20.29 uW (``signoff sim`` of ``power`` at tt on commit
   9fa2bb9, extracted array). The reference ground moves 0.34 pC out and
   2.01 pC back at 0 V, which costs no energy. The supply is still counted
   net, and the 0.037 pC of its 9.54 pC that comes back would add 0.045 uW.

Noise budget
~~~~~~~~~~~~

``make budget`` runs the model at tt with mismatch and then reruns the sine
of sample 1 with one error source removed at a time
(``scripts/noise_budget.py``). The table below comes from sample 3 of the tt
run above, the worst of the ten. Capacitor mismatch off spreads each side's
measured total over its elements in proportion to their units.

.. list-table::
   :header-rows: 1

   * - Case
     - SNDR (dB)
     - noise and distortion (LSB²)
     - share (LSB²)
     - budget (LSB²)
   * - every source
     - 59.08
     - 0.144
     -
     - 0.118
   * - comparator noise off
     - 59.33
     - 0.136
     - 0.008
     - 0.023
   * - kT/C off
     - 59.09
     - 0.144
     - 0.0003
     - 0.001
   * - capacitor mismatch off
     - 60.92
     - 0.095
     - 0.050
     - 0.011
   * - track on-resistance off
     - 58.95
     - 0.149
     - -0.005
     -
   * - hold pedestal off
     - 59.04
     - 0.146
     - -0.001
     -
   * - settling residue off
     - 59.08
     - 0.144
     - 0.000
     -
   * - quantisation alone
     - 61.47
     - 0.083
     - 0.061
     - 0.083

Quantisation and the comparator noise land on the budget (the noise
estimate is 0.097 LSB rms at tt, under the 0.15 budgeted). Capacitor mismatch
costs about five times the 0.011 LSB² of the plan in this sample, which is
the worst of ten at tt. The sampler, pedestal and settling terms are below
the noise of the record itself (about 0.09 dB rms for 4096 samples), and
their small negative shares are that noise. The row of 56 dB at slow holds
with 4 dB of margin, and the 59 dB stretch goal only just.

Conversion control through the stock flow
------------------------------------------

``flow/flow.sh`` takes ``rtl/sar_logic.sv`` through the stock OpenROAD flow to
sg13g2_stdcell in a work folder (``build/flow`` by default, the run folder
under signoff), then times the routed design in one OpenROAD session per
corner. Each session reads the kit's Liberty of that corner, the project's SDC
and parasitics that OpenRCX extracts from the routed database with the flow's
rules, scaled by 1.11 at slow and 0.89 at fast, since the flow has one set of
rules and the sign-off command's timing check puts its RC corners about 11%
from nominal. The flow repairs at both corners (``CORNERS = slow fast``) with
a hold margin of 0.1 ns and a setup margin of 0.05 ns. The ihp-sg13g2 settings
are a clock-tree cluster size of 8 and a buffer distance of 100 um, tracks at
0.48 um in x and 0.42 um in y on Metal1 to Metal5, a global-routing layer
adjustment of 0.3 and fill without decap cells. The port budgets count from
the ready pin, where the clock generator was measured, so they do not move
with the clock tree, and the stock repair after clock tree synthesis is kept.

.. list-table:: Constraints of ``flow/sar_logic.sdc``
   :header-rows: 1

   * - Constraint
     - Value
     - Source
   * - ready period
     - 18.0 ns
     - shortest interval between rising ready edges at fast, 18.16 ns, from
       the waveform of ``signoff sim signoff/lentriadc.toml clockgen --corner fast``
       (schematic), which also printed ``bits_ns`` = 166.25 and
       ``settle_delay_min_ns`` = 16.41
   * - ready high time
     - 1.2 ns
     - ``ready_width_ns`` = 1.267 at fast in the same run. eoc is loaded on
       the falling ready, so this is the time from the taken[9] register to
       the eoc register.
   * - derate
     - 0.95 early, 1.05 late
     - the specification's 5%
   * - decision, latest
     - 0.83 ns before the rising ready
     - ``decision_setup_ns`` of ``clockgen``, least over tt, slow and fast
       (design review R2-2)
   * - decision, earliest change
     - 16.4 ns after the rising ready
     - ``decision_hold_ns`` of ``clockgen_meta``, least over the corners
   * - cm, dir
     - within 1.3 ns of the rising ready
     - 1.5 ns from ready to the driver inputs at slow, less 0.2 ns for the
       interface buffer
   * - code
     - within 1.2 ns of the rising ready
     - settled within the high time of ready, before eoc starts to rise
   * - eoc
     - within 5 ns of the falling ready
     - it stops the clock generator, well inside the 16.4 ns settle delay
   * - clks, reset
     - release within 1 ns. From the falling clks through ``armed`` to the
       step marks within 2.5 ns of the ready clock. Removal is not checked
       against ready
     - the first comparison starts 3.7 ns after the falling clks at fast,
       and a reset that ends inside a conversion is held by ``armed``

The table below is from ``signoff sim signoff/lentriadc.toml flow`` at commit
7e49bf7, on the routed layout with extracted parasitics.

.. list-table:: Routed conversion control
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - worst setup slack (ns)
     - 0.128
     - 0.643
   * - worst hold slack (ns)
     - 0.320
     - 0.133
   * - cm and dir, worst arrival after the rising ready (ns)
     - 1.02
     -
   * - routing violations
     - 0
     -
   * - cells, without fill
     - 128
     -
   * - cell area (um\ :sup:`2`)
     - 2511.1
     -

The worst setup path at slow is the release of clks and reset (0.65 ns
against the 1 ns bound less the recovery time), and the worst hold path is
taken[6] to taken[7] at fast. The die is 105.8 um square, most of it the
margin for the stock power ring. The 30 registers take 1470 um\ :sup:`2`, so
the area is several times the few hundred um\ :sup:`2` first assumed. One flow
run took 69 CPU seconds (53 s user, 16 s system) and 58 s of wall time with
two threads.

Routed logic power
~~~~~~~~~~~~~~~~~~

``flow/logic_power.sh`` runs the flow script in its work folder
(``make logic-power`` uses ``build/logic_power``), simulates the routed
netlist in Icarus with the kit's sg13g2_stdcell models under
``benches/tb_logic_power.sv``, and reads the VCD into OpenROAD at typical
(typ_1p20V_25C, with parasitics extracted from the routed layout at
nominal). The testbench converts as the logic
bench does, at 1 MS/s with a 250 ns track and ten ready pulses 25 ns apart,
over 40 conversions of codes spread across the range by a stride of 419, and
checks every code. The SDC's ready clock is replaced by a virtual clock, so
every pin, the clock tree included, takes its activity from the VCD, and the
script fails if the estimate moves when the virtual clock's period changes.

.. list-table:: Logic power at typical and 1 MS/s, commit 7e49bf7, ``make logic-power``
   :header-rows: 1

   * - Part
     - uW
   * - internal
     - 23.54
   * - switching
     - 4.29
   * - leakage
     - 0.03
   * - total (``logic_uw``)
     - 27.86

A hand figure gives about 16 uW. The 30 registers take 11 fJ on the rising
and 21 fJ on the falling clock pin (typical Liberty) at 10 pulses per
conversion, 9.6 uW. The clock tree's 0.15 pF of extracted capacitance at 20
transitions per microsecond is 2.2 uW, and its nine buf_4 take about 19 fJ a
transition, 3.4 uW. The data and the outputs add about 1 uW. The difference
to OpenROAD's figure is the Liberty's default internal-power groups, which
OpenSTA adds with a weight of one beside the conditional groups of the same
pin. OpenROAD's power trace (``sta::set_debug power 2``) of the same run puts
10.0 uW there, 9.5 uW of it on the registers' clock pins, and the estimate
without them is 17.9 uW against the 18 uW budget. ``logic_uw`` stays
OpenROAD's figure, which is the larger.

Conversion control clocked by its steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures above are those of the first control, in which all 30 registers
and a nine-buffer clock tree switched on every ready edge. In the present
control each of the ten steps has a kit latch clock gate (sg13g2_lgcp_1)
that passes exactly one ready edge a conversion, so a register switches only
when it takes a new state. Step 0, which switches the MSB pair, sits on ready
itself. Steps 1 to 4 and 5 to 9 hang under one group gate each, so on each
edge only the two group gates, the gates of the group that holds the due
step, step 0's gate and the two gates of the output register see ready. The
step marks are the kit's latch (sg13g2_dlhrq_1) with its data tied high,
about half the clock energy of a flop, and simulation uses the equivalent
flop because Verilator reports the latch inside the loop through the gates
as circular logic. The nine decision flops are cleared by reset alone, since
a driver ignores dir while its cm is high, and hold the last conversion
through the track. The output register is split into two halves of five with
a gate each, so that no gated clock drives more than eight pins. Clock tree
synthesis runs on ready alone, and ``flow/post_cts.tcl`` removes the
three-buffer tree that it builds for the five gates on ready, which the port
drives directly in less time and power. The ports get no buffers of their
own (``DONT_BUFFER_PORTS``), since ``adc_core`` buffers every line.

cm and dir now carry the input charge of the drivers they reach, measured by
``flow/driver_load.sp`` (``signoff sim flow/driver_load.toml driver_load
--corner tt``, schematic of 3669dd7, the largest of a rise and a fall with the other
input high or low): 3.6 to 51.7 fF on cm and 4.2 to 35.0 fF on dir for 1 to
128 units, twice over for the two sides, so cm[7] carries 103 fF. In
``adc_core`` each line first passes an interface buffer of about 3 fF, so
these loads bound the real ones from above, and about 0.45 uW of the logic
figure is charge that the power deck's analog figure counts as well.

.. list-table:: Routed control before and after, OpenROAD on the routed netlist
   :header-rows: 1

   * - Figure
     - every register on ready (3669dd7)
     - clocked by steps (47d3247)
   * - ``logic_uw`` at tt, ``make logic-power`` (uW)
     - 27.86
     - 7.59
   * - internal, switching, leakage (uW)
     - 23.54, 4.29, 0.03
     - 5.69, 1.88, 0.03
   * - registers, clock gates, clock tree, the rest (uW)
     -
     - 2.96, 3.33, 0.01, 1.29
   * - default internal-power groups counted beside the conditional ones (uW)
     - 10.01
     - 1.51
   * - worst setup slack, slow and fast (ns)
     - 0.128, 0.643
     - 0.055, 0.705
   * - worst hold slack, slow and fast (ns)
     - 0.320, 0.133
     - 0.488, 0.189
   * - cells, cell area (um\ :sup:`2`)
     - 128, 2511
     - 97, 2072

The clock group of OpenROAD's report is zero in these runs, because the power
script replaces the ready clock with a virtual one, so the tree and the
gates are reported as combinational. ``flow/power.tcl`` therefore traces the
clock network itself for the parts. Of the 1.51 uW of default groups, 0.98 uW
sits on the registers and 0.51 uW on the gates; a further 1.41 uW of default
groups stands alone, mostly on the gates' clock pins, and is real energy.
The setup margin at slow is thin (55 ps, the release of clks and reset), and
no fanout, slew or capacitance violation is left. The kit has Liberty at slow
1.08 V only at 125 C, so the flow cannot time the logic at the analog slow
corner of -40 C.

Failures and fixes
~~~~~~~~~~~~~~~~~~

Reset inside a conversion split the routed and simulated logic
   The clock generator runs on while reset is held, so reset can end between
   ready pulses or while ready is high. A routed step mark is the kit's
   clock-gate latch, which opens as soon as its clear ends with its gate
   high, and the simulated mark is a flop, which waits for the next edge. On
   the logic bench at a56567f every reset released while ready was high made
   the routed logic raise eoc one edge before the RTL, with 511 against 783
   to 966 at the first four edges. A flop ``armed``, cleared by reset and
   loaded on the falling clks, now holds the step clear until the conversion
   in which reset ended is over. That conversion gives no eoc, keeps every
   cm high and reads code 0, and a reset that ends inside a track leaves the
   next conversion whole. The SDC makes clks a clock and bounds the path from
   the falling clks through ``armed`` to 2.5 ns against the closing edge of
   the marks' gates, which keeps the release ahead of the first ready. At
   e1933ac that path has 2.03 ns of slack at slow and 2.30 ns at fast, the
   setup and hold slack are 0.240 and 0.160 ns, 91 cells in 2048.5 um2 (87 in
   1981.3 before) and the logic's power 7.19 uW against 7.10. The logic bench
   resets after, over and during each of the ten ready edges and inside
   tracks, with three checked conversions after each case, on the RTL and on
   the routed netlist (``routed_failures`` 0). ``make reset-run`` at tt
   (transistors, extracted array) converted five levels with a 20 ns reset
   from 2340 to 2360 ns in the third conversion: codes 152, 872, none (34
   comparisons, no eoc), 296 and 728, each with ten comparisons elsewhere.
   The model's records at tt were byte-identical before and after. The
   ``flow`` bench, now with the routed netlist's logic bench, took 70 CPU
   seconds (``signoff sim`` of ``flow`` at e1933ac), and ``make reset-run``
   565 CPU seconds; it is not part of CI.

Levels stopped on the reference feed
   With the code buffers gone, ``levels`` at tt stopped at 7.276 us with
   "timestep too small" on ``ref_feed``, the node between the reference's
   20 ohm and 1 nH, where a comparator clock edge began after a quiet
   stretch of 0.5 ns steps. The same deck stopped at the same instant again.
   With the inductance next to the source and the resistance next to the
   chip, the same impedance, the deck finished with every code on target,
   as did a 0.4 ns step limit and a 1 kohm across each inductance. The
   whole-converter decks now place each source's inductance next to the
   source.

remove_buffers took every buffer
   ``remove_buffers`` given the tree's buffers as one Tcl list removed every
   buffer of the design (61, with a warning only). ``flow/post_cts.tcl``
   passes them as separate arguments.

Model testbench never cleared the logic
   The model's testbench started clks and reset high at time zero, so no
   edge reached the asynchronous clear and the first warm-up period ran on
   unknown registers. The first control made no comparison there, the present
   one makes one, which shifted the comparator's seeded noise by one draw and
   changed 11% of the sine's codes. Reset now rises at 0.1 ns, and with that
   edge the two controls give the same 4096 codes.

Slang front end rejected the asynchronous clears
   Synthesis stopped with "condition cannot be matched to any signal from the
   event list" on ``@(posedge ready or posedge clks or posedge reset)`` with
   ``if (clks || reset)``. The slang front end maps each asynchronous clear to
   exactly one event. The RTL now merges clks and reset into one ``clear``
   signal, and the logic bench and the ``dir_inverted`` fault give the same
   results as before.

Stock global routing step dropped the ready waveform
   The SDC written after global routing had ready high for half the period,
   so the reports of the later steps timed eoc against 9 ns instead of
   1.2 ns. The step redefines the clock with its period only before it writes
   the SDC. ``flow/post_grt.tcl`` sources the project's SDC again at the end
   of that step.

eoc budget taken from the wrong edge
   The first SDC gave eoc an output delay against the rising ready, so the
   flow reported -4.85 ns for a path that starts on the falling edge. eoc's
   budget now counts from the falling ready (``-clock_fall``).

Icarus could not read the kit's specify blocks
   iverilog stops on the kit's edge-sensitive paths with ``ifnone``. The
   activity run compiles with ``-gno-specify``, which skips the specify
   blocks, since only the function is needed.

Clock period priced the clock tree
   With the SDC's ready clock, OpenROAD took the tree's activity from the
   18 ns period and ignored the VCD on those pins, which gave 136 uW, and
   39 uW of it in the tree. The VCD's own ready period is 100 ns on average.
   The power run replaces the clock with a virtual one and checks that the
   result does not depend on its period.

VCD ended with every signal unknown
   The first testbench closed its record with ``$dumpoff``, which writes every
   signal as x at that instant, and the activity count takes each as half a
   transition. The testbench now ends the simulation instead.
