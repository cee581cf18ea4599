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

One conversion at typical
-------------------------

The record of the typical ``levels`` run (schematic, ``signoff sim`` of
``levels`` at tt, fifth period, the level for code 448, -121.8 mV
differential) was read for one whole conversion. The plot is
``doc/figures/conversion_tt.png``, made by ``make figure``.

The first comparator clock rises 1.2 ns after clks falls and ready follows
1.8 ns later with decision low, since top_p sampled below top_n. About 1 ns
after ready the P side's C7 bottom plate leaves Vcm for Vref and the N side's
for ground, and the difference of the top plates moves from -122 mV to
+369 mV, one 491 mV step (256 LSB at a gain of 0.982). Each later step halves
it, and the difference after the fourth decision is 1.1 mV. Comparator clocks
follow one another every 23.8 to 24.1 ns, ten in all, the last at 216 ns, and
eoc rises at 221 ns on the falling tenth ready, 529 ns before clks rises
again. The decisions 0, 1, 1, 1, 0, 0, 0, 0, 0, 0 give code 448. The top
plates show short kicks of up to 30 mV at the comparator's reset and the
bottom plates' switching, which have died out well before the next compclk,
and both plates end near 0.496 V, so the comparator's input common mode stays
at Vcm as tri-level switching intends.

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
