Design review
=============

The plan was read by reviewers who had no part in it, with only the
requirements and the plan in hand. Each finding below was shown with a concrete
failing case. A second reading of the plan and the specification added the
cases R2-1 to R2-4, and a reading of the netlists, benches and documents of
the converter as built added R3-1 to R3-8. A reading of the converter with
its model, flow and drawn array, beside a clean-clone CI run and short block
runs, added R4-1 to R4-9. A reading of the converter with its clocked control,
beside a clean-clone CI run, one pinned to two cores, gate-level reset cases
and a whole-converter conversion hit by a reset, added R5-1 to R5-7.
The table gives the fix now in the design, or the reason there is none, and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A delay line with half its stages still settles the MSB to 0.035 LSB
       inside the shortened bit period, so that fault cannot fail the
       settling row.
     - serious
     - The planted settling fault is the C7 drivers instanced with the C0
       width (time constant about 120 ns). The half-length line is run once
       and its residue recorded.
     - Fault ``c7_driver_c0_width`` on ``msb_settling`` at slow, in every
       ``signoff run``. The half-length line's record is in the design
       notes.
   * - 2
     - Exchanging two units of C7 and C5 in the layout still matches in LVS,
       because netgen merges parallel capacitors and compares within 1%.
     - serious
     - The layout fault is one C5 unit's bottom plate drawn onto the C4 strip
       (C5 -3.1%, C4 +6.3%).
     - Fault ``c5_unit_on_c4``, caught by LVS in
       ``signoff/dac_unit_array.toml``.
   * - 3
     - The top-plate parasitic Cp scales every DAC step but not the sampled
       input, so a model without it disagrees with the transistors by more
       than 1 LSB at the outer levels, and a large Cp clips the test sine.
     - serious
     - Cp is budgeted at 3% of the array with the comparator and sampler
       counted. The levels are placed across the full scale measured with the
       sampler and comparator attached.
     - ``levels`` prints ``gain_error_pct``, ``top_plate_gain`` and ``cp_pct`` at
       every corner. The model takes its bit weights from top-plate steps
       measured with the sampler and comparator attached, and row
       ``model_agreement`` holds it within 1 LSB of the transistors on the
       eight levels at every corner.
   * - 4
     - Logic power priced at the SDC clock is 65 to 150 uW, above the whole
       60 uW, and an inverter-chain delay line costs about 21 uW.
     - serious
     - Logic power from a VCD of the logic bench at 1 MS/s, budget 18 uW. The
       settle delay is an RC or long-channel stage.
     - ``power`` adds the routed logic's estimate from OpenROAD's report
       with the activity of a VCD of 40 conversions at 1 MS/s, the SDC clock
       replaced by a virtual one, and prints it as ``logic_uw``; row
       ``power`` holds the total.
   * - 5
     - At fast, 1.32 V and vin = 1.0 V the boosted node reaches 2.32 V and
       several sampler devices see more than the kit's 1.6 V.
     - serious
     - The discharge path has a series device gated from vdd and the
       boosted-node PMOS have their wells on that node. Only the switch's gate
       to bulk with its channel formed is accepted.
     - ``sampler_stress`` at every corner, vin from -0.1 to 1.1 V, row
       ``sampler_stress`` at most 1.6 V.
   * - 6
     - Read literally, the conversion text repeated the first comparison and
       switched the wrong side, giving 768 instead of 812 for +300.5 LSB.
     - moderate
     - The conversion follows a table: ready edge k stores decision k and
       switches pair C(8-k) by it, edge 9 switches the P side CL, edge 10 ends
       the conversion.
     - ``logic``: all 1024 mid-code inputs against an independent binary
       search, exactly ten ready edges each. ``levels`` counts ten comparator
       clocks in every conversion on transistors.
   * - 7
     - A settling bench on one array sees only one side's error and sends the
       whole Vcm charge through the Vcm decoupling.
     - moderate
     - ``settle`` runs both DACs, both driver sets, the comparator and the
       clock generator and steps the MSB in each direction.
     - ``settle`` prints both directions; the worse one is in the README's
       results table.
   * - 8
     - The noise budget's own terms give 59.4 dB, not 61 dB.
     - moderate
     - Comparator noise at most 0.15 LSB rms, giving 60.0 dB before
       distortion.
     - The comparator noise estimate from ``.noise``. ``make budget`` runs
       the model at typical with each error source off in turn; its record
       is in the design notes. ``sndr_slow`` holds at every sample.
   * - 9
     - The switching energy of this sequence is 85 C Vref\ :sup:`2`, not 42.
     - minor
     - Stated as 85 C Vref\ :sup:`2`.
     - ``power`` prints the Vref and Vcm parts, and ``lentriadc/energy.py``
       counts 85.08 C Vref\ :sup:`2` over all codes (a pytest case). The
       two are compared in the design notes.
   * - 10
     - Seven whole-converter transients and thirty model samples may take
       more than an hour of CI.
     - moderate
     - The model-moving fault aims at ``sndr_slow_plain`` (one run). Each model
       sample simulates only what mismatch moves. ``minutes`` is set on the
       long benches.
     - ``.ci/run`` prints its own CPU time, which must stay within 120
       minutes. The run times are in the design notes.
   * - 11
     - A planted fault in the schematic of the DAC array stops working once
       the extracted array replaces it.
     - moderate
     - The model-moving circuit fault is the sampler's bootstrap capacitor at
       a tenth of its size, in a block that stays schematic.
     - Fault ``bootstrap_cap_tenth`` on ``sndr_slow_plain``, the model at
       the plain slow corner.
   * - R2-1
     - An input within 0.001 LSB of zero leaves both comparator outputs near
       mid-supply. A plain OR of the outputs clocks the logic with an
       unresolved decision, and code and dir flops that sample it apart can
       disagree, giving 1023 instead of 511 or 512.
     - serious
     - ``ready`` trips only when one output has passed well beyond the latch's
       metastable level and the other has not. Each decision is stored in one
       flop that drives both its code bit and its dir bit.
     - ``clockgen_meta`` at every corner with inputs of 0 and 0.001 LSB,
       rows ``metastable_ready`` and ``metastable_decision`` (no ready on an
       unresolved output, no decision error). ``logic`` checks code and dir
       together.
   * - R2-2
     - After ready rises the comparator resets and outp falls within a few
       tenths of a nanosecond, so flops behind a clock tree can capture the
       reset value.
     - serious
     - An SR latch in the clock generator holds ``decision`` from before
       ready rises until the next comparison resolves. Its measured arrival
       relative to ready goes into the SDC with the flow.
     - Rows ``decision_setup`` (at least 0.3 ns) and ``decision_hold`` (at
       least 1.5 ns), with their figures in the README's results table.
       ``flow/sar_logic.sdc`` gives ``decision`` its latest arrival 0.83 ns
       before the rising ready and its earliest 16.4 ns after it, and
       ``flow`` times the routed logic against them.
   * - R2-3
     - With top-plate sampling the full scale is a Vref, so a 2 Vpp input
       clips by about 16 LSB at each peak for a = 0.97, limiting SNDR to about
       39 dB.
     - serious
     - The C3 bottom plates track the input during sampling through
       ``track_select`` and return to Vcm once the sampling switches have
       opened, which scales the held signal by 1 - a 8/256, as Cp scales the
       DAC steps while Cp stays below C3 (3.1%). The full scale is
       a Vref/(1 - a 8/256).
     - Row ``input_range`` (full scale at least 1.0 V) at every corner in
       ``levels``, whose outer levels sit at codes 8 and 1016. The
       ``track_select`` bench holds the C3 path's resistance, its gate order
       at both clock edges and its return to Vcm in their rows.
   * - R2-4
     - The tenth ready edge stored code[0] and raised eoc together, so a user
       registering the code on eoc could miss code[0], and the next track
       phase reset the code.
     - moderate
     - ``eoc`` rises on the falling edge of the tenth ready, and the code sits
       in an output register that holds until the next conversion ends.
     - ``logic`` reads the code after eoc across 1024 conversions, and the
       interface timing is in the README.
   * - R3-1
     - Every driver's low level was the shared vss, and vref and vcm were
       decoupled to it. Near code 960 (240 P-side and 15 N-side units on
       ground) 15 mV of ground bounce moves the last comparison by about
       6.6 LSB, while the mid-scale ripple bench reads 0 by construction.
     - serious
     - The drivers' low level and the reference decoupling are on their own
       reference ground port, fed through its source impedance like vref.
     - Row ``ground_bounce`` (code spread at most 2 LSB) on the ``bounce``
       bench at every corner. Before the fix the bench gave 13 LSB at tt,
       after it 0 LSB (both in the design notes).
   * - R3-2
     - The boost capacitors charge only in hold, so the first track after
       power-up, with reset held while clks is high, was unbootstrapped
       (held gain 0.9828 instead of 0.9985, about 7 LSB at 0.9 V). Every
       whole-converter deck discarded that conversion.
     - medium
     - The samplers hold while reset is asserted, so the boost capacitors
       charge before the first track.
     - ``levels`` starts with the boost capacitors empty and counts its first
       conversion, at the level for code 1016, at every corner.
   * - R3-3
     - The decoupling capacitors were single 100 x 100 um MIM devices, above
       the kit's 5,625 um\ :sup:`2` per MIM device (MIM.g).
     - low
     - Repeated instances of 50 x 50 um.
     - The netlists of ``adc_core`` and ``settle``. The decoupling is not
       drawn, so no DRC run covers it yet.
   * - R3-4
     - With bcs passives against ss transistors the settle timer's RC shrinks,
       which might put the settle delay under the 20 ns of
       ``settle_delay_low``.
     - low
     - None needed: the delay stays at 20.6 ns and the MSB settles to
       0.0076 LSB. The row stays at slow.
     - ``make crossings``, ``clockgen`` and ``settle`` at ss, 1.08 V, -40 C
       with bcs passives, in the design notes.
   * - R3-5
     - The pedestal row printed one side's spread. With both sides at
       opposite inputs the differential spread was 1.70 LSB at tt, a
       differential gain of -0.166% from the gate's feedthrough, which
       grows with vin.
     - low
     - Each side's gate couples onto the opposite top plate through a small
       MIM capacitor, which cancels the feedthrough differentially. The main
       switch was widened for the on-resistance that the capacitor cost.
     - Row ``sampler_pedestal`` on the differential spread at every corner;
       ``sampler`` prints the deviation from a straight line too.
   * - R3-6
     - The on-resistance row runs at slow, -40 C only, while a bootstrapped
       switch may be worst hot.
     - low
     - None needed: the worst crossing is ss, -40 C with bcs passives
       (184 ohm), not ss, 1.08 V, 85 C (172 ohm), against 200 ohm.
     - ``make crossings``, ``sampler`` at the four crossings, in the design
       notes.
   * - R3-7
     - The README said the code was valid until the next conversion's eoc,
       but the register loads on the tenth rising ready, a few nanoseconds
       before eoc rises.
     - low
     - The README gives the timing that the circuit has, measured at tt.
       The whole-converter benches read the code at the rising eoc.
     - ``levels``, ``ripple``, ``bounce`` and ``power`` read every code at
       the rising eoc.
   * - R3-8
     - The C7 fault patch applied only with fuzz, the README and this table
       gave different figures for the same facts, and ``make`` printed
       nothing for 17 minutes and ended with status 2 while
       ``model_agreement`` has no value.
     - low
     - The patch is regenerated against the current netlist. Each figure is
       given once, in the README's results table or the design notes, with
       its run. ``make`` shows its progress every 30 seconds and ends with
       the status of ``signoff sim`` now that every row of ``levels`` has a
       value.
     - The fault run of ``signoff run`` applies the patch without fuzz;
       ``make`` on a clean clone.
   * - R4-1
     - The full scale leaves no room for the comparator offset. At fast it is
       4.6 mV above the 1.0 V peak of a 2 Vpp input, and the worst of 30
       offset samples is 11.6 mV, so one end of a 2 Vpp sine clips (54.6 dB
       on a model with an ideal DAC). ``input_range`` runs without mismatch
       and the SNDR row uses -0.5 dBFS, so neither sees it.
     - serious
     - The top-plate route (3 fF on each top plate in ``adc_core``) and the
       comparator's input wiring (1 fF each) are now in the netlists, so the
       full scale carries them. The foreground offset calibration of later
       work centres the transfer.
     - ``model`` prints ``sndr_2vpp_db`` (a 1.0 V peak sine at 490 kHz) and
       ``full_scale_less_offset_v`` for each sample at every corner, before
       the calibration exists. In the clean-clone run of edc22b3 the worst
       samples give 51.0 dB and 0.989 V at fast, the failing case seen.
   * - R4-2
     - ``levels`` compares model and transistors by code at mid-code levels,
       so any difference under 0.5 LSB and any linear gain error vanish. A
       third-order term of 0.52 LSB changes no code and costs about 2 dB.
     - medium
     - ``levels`` also compares the differential top-plate voltage at every
       comparison of the same levels, model against transistors. The
       comparison found two gaps, mended: the first comparison came before
       C3 was back on Vcm, and now waits for it, and the model lacked the
       sampling switch's hold leakage, which it now takes from a DC run of
       the sampler.
     - Row ``model_top_plate`` in ``levels`` at every corner.
   * - R4-3
     - The comparator noise estimate counted the first stage only, while its
       gain is 4.3 at fast. The hold pair, the latch and the integration
       nodes' reset noise add about 0.09, 0.07 and 0.09 mV by hand.
     - medium
     - ``comparator_noise`` adds the second stage at its release and the
       reset noise, each referred through the first stage's measured gain.
       The total reached 0.150 LSB at fast, so the input pair is now
       10/0.3 um (the same area, more gain) and the integration capacitors
       5.5 um wide.
     - Row ``comparator_noise`` on the total at every corner.
   * - R4-4
     - The C3 timing bench drove the sampler from clks directly, while in
       ``adc_core`` its clock passes a NAND2 and an INV_4, which shortens the
       0.40 ns margin at fast.
     - low
     - The ``track_select`` bench has the clock path of ``adc_core`` with
       both samplers, both ``track_select`` blocks and the clock generator's
       gates on it.
     - Row ``c3_open_after_sample`` at every corner.
   * - R4-5
     - The logic was timed with 5 fF on cm and dir, and only at the kit's
       slow Liberty of 125 C, while the analog slow corner is at -40 C.
     - low
     - cm and dir carry the input capacitance of the drivers they reach. The
       kit has no slow Liberty at -40 C, which the datasheet states.
     - ``flow``, rows ``flow_setup_slack`` and ``flow_hold_slack``.
   * - R4-6
     - The Vcm power was a net figure of 0.01 uW, while an outside Vcm source
       delivers the gross charge, about 0.5 pC a conversion by hand.
     - low
     - ``power`` prints the charge that Vcm delivers and takes back beside
       the net power.
     - ``power`` at tt.
   * - R4-7
     - ``make`` on a fresh clone stopped with status 2, because ``levels``
       needs the array's GDS and the Python packages were installed only by
       ``.ci/run``.
     - medium
     - ``levels`` depends on the GDS, and ``make`` installs the Python
       packages that the scripts import.
     - ``make`` on a fresh clone with an empty HOME.
   * - R4-8
     - The pending line of the offset stretch row named calibration as its
       route, but the row is the offset before trim.
     - low
     - The line gives the device route and its cost in Cp.
     - ``signoff/pending``.
   * - R4-9
     - CI took 217.8 CPU minutes on a clean clone, 1.8 times the 120 that a
       2-core machine can run in CI's time.
     - medium
     - Fewer device evaluations where the figures stay the same: the step
       limit of ``ripple`` and ``bounce`` only while converting, and a
       faster model run. The DAC step deck and the other settings tried move
       figures or stop, so CI stays over its budget.
     - ``.ci/run`` prints its CPU total; the figure and the attempts stand
       in ``signoff/pending`` and the design notes.
   * - R5-1
     - The full scale at fast was 0.65 mV over 1.0 V (1.0007 V in the
       clean-clone run), less than the 0.98 mV residual offset that the
       calibration's rows allow, so both of those rows could not pass there,
       and the calibration's trim and Vcm paths add to Cp.
     - serious
     - C1 tracks the input beside C3 (Ct from 8 to 10 units) through
       ``track_select``. The first comparison waits until C3 and C1, with
       the drawn array's leads, are back on Vcm (13.4 ns at slow). The
       model takes its tracked elements from one list, used by its held
       gain, its track capacitance and the DAC's return of the tracked
       charge. The full scale is 1.0113, 1.0133 and 1.0086 V at tt, slow and
       fast.
     - Row ``input_range`` at least 1.0039 V at every corner, row
       ``model_held_gain`` (the model's held gain against the transistors',
       within 0.1%) at every corner, ``track_select`` rows with C3 and C1 on
       their drivers and leads. Its path row at slow is not met yet
       (``signoff/pending``).
   * - R5-2
     - The clock generator runs on while reset is held inside a
       conversion, so reset can end while ready is high. There a routed step
       mark, a latch, opens at once and the simulated flop does not:
       released while ready was high the routed logic gave 511 where the
       RTL gave 900, and the project's bench raised eoc one edge early in
       all ten such cases.
     - serious
     - A flop ``armed``, cleared by reset and loaded on the falling clks,
       joins clks and reset in the step clear. A conversion in which reset
       ends gives no eoc, every cm high and code 0, and a reset that ends
       inside a track leaves the next conversion whole. The SDC bounds the
       arming path to 2.5 ns against the first ready.
     - The logic bench with resets after, over and during each of the ten
       ready edges and inside tracks, on the RTL (``logic_bench``,
       ``logic_reset``) and on the routed netlist (``routed_logic_bench``,
       at most 0). ``make reset-run`` at tt, in the design notes.
   * - R5-3
     - ``clockgen_meta`` judged decisions only at the ready edges that it
       counted, so a clock generator that never raised ready passed both
       metastability rows and ``decision_hold_ns`` printed 1 s.
     - low
     - The decision figures are printed only when a ready edge was judged,
       and the edge count only when it is above zero. Rows hold the tiny
       input to exactly ten ready edges and its ten bits to at most 400 ns.
     - ``clockgen_meta`` at every corner. A copy of the deck with ready held
       at ground failed all six rows.
   * - R5-4
     - The power total took Vcm's net, a credit of 0.11 uW, though an
       outside source delivers 0.55 pC a conversion and gets nothing for
       the 0.77 pC that it takes back.
     - low
     - ``power`` prints each reference's net and delivered power, and the
       total counts what Vref and Vcm deliver (20.96 uW at tt).
     - ``power`` at tt, and pytest cases on the post's reading and its
       check of net against charge.
   * - R5-5
     - ``signoff/pending`` named three unmet figures but not the
       calibration, the second channel or their faults.
     - medium
     - One line each, under keys with no colon, until they are built.
     - The list that ``.ci/run`` prints.
   * - R5-6
     - A clean-clone ``.ci/run`` of 69fb856 took 209.3 CPU minutes, and
       pinned to two cores 1 h 52 min 34 s, 7 minutes inside CI's 120, with
       the calibration and crosstalk benches still to come. The ten
       whole-converter transients took about 120 CPU minutes, the bootstrap
       fault 20 (it reran ``sndr_slow`` with its ten samples) and the 30
       ``dac_ratio`` runs 24. Of the converter's 619 transistors 288 were in
       the 18 drivers and 166 in interface cells.
     - serious
     - The bottom-plate steering is shared by both sides of a bit and sits
       in kit cells in front of the drivers, and each driver is its output
       stage and Vcm gate. The code and eoc pins are the logic's own
       outputs. The bootstrap fault is judged on the model at the plain slow
       corner (row ``sndr_slow_plain``). The DAC step deck holds the arrays,
       the drivers, the switches that load the plates and the comparator in
       reset, and identical block decks run once for all benches.
       ``ripple`` and ``bounce`` convert eight periods. The arrays come
       first in every netlist that holds them. Two attempts, 215 and 205.9
       CPU minutes on two cores, missed the 150-minute target.
     - ``.ci/run`` on a clean clone pinned to two cores, its wall time and
       CPU total, and the CPU of each bench in the design notes. The figure
       stands in ``signoff/pending``.
   * - R5-7
     - Without mismatch the extracted array gave a DNL of 0.26 LSB at code
       255, against 0.003 LSB for the schematic array, because the outer
       ring of the field, whose units couple about 0.03 fF less to the top
       plate beside the dummies, held C6 and C7 alone. With mismatch the
       model's DNL reached 0.83 LSB against 0.9.
     - medium
     - Each quadrant's 15 ring cells go to C7, C6, C5, C4 and C3 as 7, 4, 2,
       1 and 1. The DNL without mismatch is 0.038 LSB.
     - Row ``dac_ratio_plain`` at tt, at most 0.05 LSB, on the extraction.
