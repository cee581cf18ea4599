lentriadc
=========

10-bit, 1 MS/s, fully differential asynchronous SAR ADC on IHP SG13G2

lentriadc converts one I or Q baseband path of a low-power radio. It samples
the differential input on the top plates of two capacitive DACs through
bootstrapped switches, resolves one bit per comparison with a double-tail
dynamic comparator, and switches each DAC bottom plate between Vref, Vcm and
the reference ground. An internal delay-line clock with ready detection paces
the ten comparisons, so the 1 MHz sample clock is the only clock from outside.
The conversion control is static sg13g2_stdcell logic.

.. code-block:: text

    vinp --[sampler]--+-- top_p ------------+--[comparator]-- outp/outn --> clockgen -- ready, decision --> sar_logic
                      |  dac_unit_array P    |       ^ compclk                 ^  ^                              |
                      |  dac_drive     <----|-------|-------------------------|--|------ cm[8:0], dir[8:0] -----+
    vinn --[sampler]--+-- top_n              |       +------------- clockgen --+  +------------------ eoc -------+
                         dac_unit_array N, dac_drive: steering shared by both sides, dac_driver x9 P, x8 N
    clks -----> samplers, clockgen, sar_logic          vref, vcm, refgnd --> drivers, decoupling
                                                       code[9:0], eoc <-- sar_logic output register
    vinp, vinn --[track_select x2]--> each side's C3 driver, as its Vcm level: the input in track, Vcm after

Summary
-------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - resolution
     - 10 bits, offset binary
   * - sample rate
     - 1 MS/s
   * - input
     - 2 Vpp differential, each input 0 to 1.0 V around 0.5 V
   * - supply
     - 1.08 to 1.32 V (1.2 V nominal)
   * - references
     - Vref 1.0 V and Vcm 0.5 V from outside, each through 20 ohm in series
       with at most 1 nH, decoupled on chip; refgnd returned to the board
       ground through 20 ohm in series with at most 1 nH
   * - temperature
     - -40 to 85 C
   * - SNDR at 490 kHz, slow corner with mismatch (model)
     - 60.57 dB worst of ten samples
   * - DNL, every corner with mismatch (model)
     - 0.50 LSB worst (fast), no missing codes
   * - power at typical and 1 MS/s
     - 21.24 uW
   * - process
     - IHP SG13G2, sg13_lv devices, cap_cmim capacitors, sg13g2_stdcell logic

The SNDR, DNL and power figures come from the clean-clone run of commit
2519659 (Results and Power). Every figure of this datasheet holds for
references fed as the references row states, as every bench that holds both
DAC arrays with their drivers feeds them. Each bit's charge comes from the
on-chip decoupling, which the outside source recharges within one settle
delay. A source of higher resistance leaves a larger settling error, and a
stiff source without the series resistance lets the decoupling ring against
the feed's inductance, so the MSB fails its settling row at slow. Both are
outside these figures.

Interface
---------

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vinp, vinn
     - in
     - differential input, each 0 to 1.0 V around Vcm
   * - vref
     - in
     - 1.0 V reference through 20 ohm in series with at most 1 nH,
       decoupled on chip
   * - vcm
     - in
     - 0.5 V common mode through 20 ohm in series with at most 1 nH, from
       a source that sources and sinks current, decoupled on chip
   * - refgnd
     - in
     - reference ground: the drivers' low level and the return of the Vref
       and Vcm decoupling, returned to the board ground apart from vss
       through 20 ohm in series with at most 1 nH
   * - clks
     - in
     - sample clock, 1 MHz, high for 250 ns (track)
   * - reset
     - in
     - asynchronous reset of the logic, at any time (see Reset)
   * - code9 .. code0
     - out
     - offset-binary code, the 511/512 transition at 0 V differential
   * - eoc
     - out
     - end of conversion
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

.. list-table:: Timing
   :header-rows: 1

   * - Event
     - Timing
   * - track
     - clks high, the top plates and the C3 and C1 bottom plates follow the inputs
   * - sampling instant
     - falling clks
   * - first comparison
     - 10.5 ns after clks falls at tt (8.8 ns at fast, 13.4 ns at slow)
   * - each further comparison
     - one settle delay after the previous ready (16.4 ns at fast, 20.7 ns
       at tt, 27.8 ns at slow)
   * - code register
     - loads on the tenth rising ready of a conversion
   * - eoc
     - rises on the falling edge of the tenth ready, falls when clks rises
   * - code valid
     - from the rising eoc until the tenth rising ready of the next
       conversion

The code should be registered on the rising edge of eoc. At tt the tenth
ready rises 2.58 ns before eoc and the code outputs have settled 1.86 ns
before eoc rises (``levels`` at tt, schematic, commit d533010). Ten bits take
173 ns at fast, 219 ns at tt and 296 ns at slow (``clockgen``), so eoc rises
at least 452 ns before the next sampling edge at every corner.

Reset
-----

reset may be asserted and released at any time. It clears the code register
and eoc at once and returns every bottom plate to Vcm. The clock generator
runs on while reset is held, so a release can fall anywhere in a conversion.

.. list-table:: Release of reset
   :header-rows: 1

   * - Released
     - Result
   * - while clks is high (track), as at power-up
     - the next conversion is whole
   * - while clks is low (conversion)
     - that conversion is discarded: no eoc, every bottom plate on Vcm and
       code 0 until clks rises. The next conversion is whole, and code reads
       0 until its tenth ready
   * - within about 1 ns of the falling clks
     - that conversion is either whole or discarded

A conversion hit by reset keeps the comparator clocked until clks rises (34
comparisons at tt in ``make reset-run``, transistors, commit e1933ac), and
the conversions before and after it gave their expected codes.

Operation
---------

While clks is high both top plates follow the inputs, every bottom plate sits
on Vcm except C3's and C1's, which follow their own side's input through
``track_select``. When clks falls the switches open, C3's and C1's bottom
plates return to Vcm, and once they are back on Vcm (10.5 ns after clks falls
at tt, 13.4 ns at slow) the comparator makes its first decision on the
sampled signal itself. Each decision then sets the next capacitor pair. The
side that the decision found higher moves its bottom plate from Vcm to
ground, the other side from Vcm to Vref.

.. list-table:: Conversion
   :header-rows: 1

   * - Rising ready k
     - Stored
     - Then switched
     - Differential step
   * - 1 to 8
     - code[10-k] = decision k
     - pair C(8-k), cm[8-k] low, dir[8-k] = decision k
     - 256 LSB (C7, 128 units) down to 2 LSB (C0, 1 unit)
   * - 9
     - code[1] = decision 9
     - P side CL only, cm[8] low, dir[8] = decision 9
     - 1 LSB
   * - 10
     - code[0] = decision 10, eoc raised on the falling ready
     - nothing
     -

The N side CL stays on Vcm for the whole conversion. Each side holds 256
units, and the top-plate common mode stays at Vcm to within half an LSB, so
the comparator offset is one constant and shows as offset error only.

Design choices
--------------

Tri-level switching
   Every bottom plate starts each conversion on Vcm and moves once, to Vref or
   to ground. Sampling on the top plates lets the first decision be made
   without switching, and each pair's move of half the reference from Vcm
   halves the capacitance again, so each side holds 256 units, a quarter of
   a conventional binary array. The switching draws
   85.08 C Vref\ :sup:`2` per conversion on average over all codes (charge
   count, ``lentriadc/energy.py``), and both sides move in opposite directions,
   so the top-plate common mode stays at Vcm and the comparator sees one
   input level.

cap_cmim units
   The DAC units are the kit's MIM capacitors, 2.2 x 2.2 um (7.6 fF drawn,
   7.98 fF extracted), 16 x 16 in common-centroid order with a ring of
   dummies. MIM capacitors are linear and lie above the active area, and the
   unit is large enough that mismatch keeps the DNL within the limit at every
   sample of the model.

Static sg13g2_stdcell logic
   The conversion control is built of the kit's standard cells and clocked
   by ready. Each of the ten steps has a latch clock gate (sg13g2_lgcp_1)
   that passes one ready edge a conversion, so a register switches only when
   it takes a new state, and the step marks are latches with their data tied
   high. Static cells keep their state however long a comparison takes, so
   a slow or metastable decision only stretches a bit. The routed logic meets
   setup and hold at the kit's slow and fast Liberty corners with a 5%
   derate.

Shared bottom-plate steering
   The logic's cm and dir lines drive kit cells that steer both sides of a
   bit at once, since the P side moves opposite to the N side: a buffered
   cm for the Vcm gates and two NOR gates with an inverter each for the
   output stages. Each bottom-plate driver is then only its output stage and
   its Vcm transmission gate, sized per unit. The NOR gates take the
   buffered cm, so the Vcm gate opens before the output stage turns on when
   a bit leaves Vcm.

Bit timing sized for settling at slow
   The settle delay from ready to the next comparison is an RC stage,
   sized at ss, 1.08 V, -40 C, where the Vcm gates have the least overdrive.
   At slow the MSB transition on the extracted arrays with their drivers is
   within 0.5 LSB 4.8 ns after the logic's cm edge and 0.0073 LSB at the next
   comparison, 27.7 ns after ready (``settle``, figure below). With the settle timer's
   resistor at half length the MSB still settles to 0.014 LSB at slow (one
   run on the schematic, recorded in the design notes).

C3 and C1 tracking for the 2 Vpp input
   The C3 and C1 bottom plates follow the input during track and return to
   Vcm once the sampling switches have opened. That scales the held signal
   by the same top-plate gain that the parasitic applies to the DAC steps,
   so the full scale stays above 1.0 V differential peak (2 Vpp) plus 2 LSB,
   1.0086 V at fast, with room for the calibration's residual offset.

Resolved-decision ready detection
   ready rises only once one comparator output has passed well beyond the
   latch's metastable level and the other has not, and an SR latch holds
   the decision from before ready rises until the next comparison resolves.
   An input within 0.001 LSB of zero gives no ready on an unresolved output
   and no decision error at any corner (``clockgen_meta``).

Reference ground
   The drivers' low level and the Vref and Vcm decoupling return through
   their own pin, refgnd, so the modem's current on the shared vss does not
   move the DAC. A 30 mVpp, 8 MHz bounce of vss leaves the code near 960
   unchanged at every corner, where it spread over 13 codes before.

Results
-------

Every figure below comes from one whole ``signoff run`` of
``signoff/lentriadc.toml``, made by ``.ci/run`` on a clean clone of commit
2519659 pinned to six cores. In that run every binding row of the
specification was met except the C3 path resistance in track at slow,
39.5 kohm against 27 kohm (2.6 and 1.1 kohm at tt and fast), which stands in
the pending list; the 59 dB goal at tt was met and the comparator offset
goal was missed. "Extracted array"
is a transistor-level run of the whole converter in which the DAC unit
arrays are Magic's extraction of the drawn layout, capacitance only, and the
other blocks are schematics with junction areas and estimated wire loads.
"Model" is the real-number model with its parameters from block runs at the
same corner and mismatch sample. A model figure is the worst of ten mismatch
samples. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs
passives) and fast (ff, 1.32 V, 85 C, bcs passives).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Source
   * - SNDR, 489.99 kHz at -0.5 dBFS (dB)
     - 60.30
     - 60.57
     - 59.78
     - 56 at slow (59 at tt, goal)
     - model
   * - SNDR, 489.99 kHz at 1.0 V peak, 2 Vpp (dB)
     - 60.64
     - 60.86
     - 58.38
     -
     - model
   * - SFDR (dB)
     - 73.9
     - 72.9
     - 70.3
     -
     - model
   * - ENOB
     - 9.73
     - 9.77
     - 9.64
     -
     - model
   * - worst DNL (LSB)
     - 0.42
     - 0.42
     - 0.50
     - 0.9
     - model
   * - worst INL, end-point (LSB)
     - 0.48
     - 0.54
     - 0.86
     -
     - model
   * - missing codes
     - 0
     - 0
     - 0
     - 0
     - model
   * - full scale less the input-referred comparator offset (V)
     - 0.9997
     - 1.0021
     - 0.9970
     -
     - model
   * - 8 DC levels, worst distance from the best-fit line (LSB)
     - 0.0000002
     - 0.0000002
     - 0.0000000
     - 1.5 at tt, 3
     - extracted array
   * - model against transistors on the 8 levels (LSB)
     - 0
     - 0
     - 1
     - 1
     - model, extracted array
   * - model against transistors, top plate at every comparison (LSB)
     - 0.076
     - 0.092
     - 0.090
     - 0.25
     - model, extracted array
   * - differential full scale (V)
     - 1.0113
     - 1.0133
     - 1.0086
     - at least 1.0039 (2 Vpp and 2 LSB)
     - extracted array
   * - gain error before trim (%)
     - +1.13
     - +1.33
     - +0.86
     -
     - extracted array
   * - offset error before trim, without mismatch (LSB)
     - 0.000
     - 0.000
     - 0.000
     -
     - extracted array
   * - time from eoc to the next sampling edge (ns)
     - 530
     - 452
     - 576
     - at least 50
     - extracted array
   * - MSB settling error at the next comparison (LSB)
     -
     - 0.0074
     -
     - 0.5
     - extracted array
   * - code spread, 30 mVpp 8 MHz supply ripple (LSB)
     - 0
     - 0
     - 0
     - 2
     - extracted array
   * - code spread near code 960, 30 mVpp 8 MHz ground bounce (LSB)
     - 0
     - 0
     - 0
     - 2
     - extracted array
   * - comparator offset sigma, 30 samples (mV)
     - 4.07
     -
     -
     - 1.953 (goal)
     - schematic
   * - comparator noise, estimate from .noise, both stages (LSB rms)
     - 0.117
     - 0.098
     - 0.128
     - 0.15
     - schematic
   * - sampler on-resistance, 0 to 1.0 V (ohm)
     - 113
     - 168
     - 98
     - 200 at slow
     - schematic
   * - routed logic, worst setup and hold slack over the slow and fast
       Liberty with a 5% derate (ns)
     - 0.240, 0.160
     -
     -
     - at least 0
     - routed logic
   * - routed logic, routing violations
     - 0
     -
     -
     - 0
     - routed logic

The row of the model against the transistors on the 8 levels comes from the
clean-clone run of commit 178f510, which simulates the same circuits, benches
and model as 2519659 and gave the same top-plate figures. At fast the model
gave 1017 where the transistors gave 1016 on the first conversion after
reset: the two residues fell on either side of a decision, which puts both
within the 0.090 LSB by which the model's top plate differs.

The full table of every row, block figures included, is in the README. The
comparator has no mismatch in the levels runs, so their offset error is
zero. With mismatch the comparator offset moves the whole transfer by up to
about 6 LSB, which is offset error for small signals. The full scale at fast
is 1.0086 V, and less the comparator offset of the worst model sample
0.9970 V, so a 2 Vpp input can clip at one end before a calibration exists;
the 2 Vpp SNDR and the full scale less the offset are given for that case.

Power
-----

.. list-table:: Power at tt and 1 MS/s, from the clean-clone run of 2519659
   :header-rows: 1

   * - Part
     - uW
     - Source
   * - analog blocks from vdd (samplers, drivers and their steering,
       comparator, clock generator, interface buffers), four conversions
     - 11.59
     - ``power``, extracted array
   * - Vref, delivered (2.19 pC out and 0.28 pC back a conversion, net
       1.90 uW)
     - 2.19
     - ``power``, extracted array
   * - Vcm, delivered (0.55 pC out and 0.77 pC back a conversion, net
       -0.11 uW)
     - 0.28
     - ``power``, extracted array
   * - routed logic (registers 2.97, clock gates 3.33, clock tree 0.01,
       the rest 0.88)
     - 7.19
     - ``power``, OpenROAD's report at typical with the activity of a VCD of
       40 conversions at 1 MS/s
   * - total
     - 21.24
     - limit 60

The logic estimate is OpenROAD's figure as reported. It holds about 1.5 uW
of the Liberty's default internal-power groups, which the timer adds beside
the conditional groups of the same pins (design notes, conversion control
clocked by its steps). The cm and dir loads of the flow are the input charge
of the steering cells that each line drives. An outside Vcm source must both
source and sink current.

The Walden figure of merit P / (2\ :sup:`ENOB` f\ :sub:`s`) is 25.1 fJ per
conversion step at tt, with the total power and the lowest ENOB of the ten
typical samples (9.73).

Figures
-------

.. figure:: figures/spectrum_slow.png

   Spectrum of a 489.99 kHz sine at -0.5 dBFS, 4096 samples, model at slow,
   mismatch sample 1 (``make figures`` on commit 68829a4, extracted
   array).

.. figure:: figures/linearity_slow.png

   DNL and INL from a ramp of 12 hits a code, model at slow, mismatch
   sample 1 (the same run).

.. figure:: figures/settling_slow.png

   MSB transition of the extracted arrays with their drivers at slow, from
   the C7 control edge to the next comparison (dashed), ``settle`` in the
   same run.

.. figure:: figures/conversion_tt.png

   One conversion on transistors at tt: top plates, comparator clock, ready
   and one C7 bottom plate (``make figure`` at commit e2ae89d from ``levels``
   at tt, schematic, the conversion of the level for code 440).

.. figure:: figures/dac_unit_array.png

   One side's DAC unit array as drawn (``layout/dac_unit_array.py``).

Limitations
-----------

The comparator offset sigma of 4.07 mV is above the 1 LSB goal, so the
converter has an offset of a few LSB before trim. The offset is a constant
for a given part, because the top-plate common mode stays at Vcm. A
foreground offset calibration of a later version removes it from the
transfer but leaves the offset before trim as it is. Reaching the goal
would need an input pair of about 4.5 times its area, whose gate capacitance
on the top plates would take the full scale below 2 Vpp, and a hold pair and
latch of about four times their area.

The kit's standard cells have Liberty at slow (1.08 V) only at 125 C, so
the routed logic is timed at slow, 125 C and fast, -40 C, and not at the
analog slow corner of 1.08 V and -40 C.

The SNDR, DNL and INL figures come from the real-number model. Its
parameters are measured on transistors at each corner and mismatch sample,
and it agrees with the transistors on the eight DC levels at every corner,
but a long record such as a spectrum is not simulated on transistors.

The kit's density and antenna rules have not been run on the drawn array.
