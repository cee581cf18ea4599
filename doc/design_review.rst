Design review
=============

The plan was read by reviewers who had no part in it, with only the
requirements and the plan in hand. Each finding below was shown with a concrete
failing case. A second reading of the plan and the specification added the
cases R2-1 to R2-4. The table gives the fix now in the design, or the reason
there is none, and the test or run that covers it.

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
     - Fault ``c7_driver_c0_width`` on ``msb_settling`` at slow. On the
       schematic the row gives 0.013 LSB clean and 6.7 LSB under the fault
       (``signoff run`` on a clean clone of commit 42f514d).
   * - 2
     - Exchanging two units of C7 and C5 in the layout still matches in LVS,
       because netgen merges parallel capacitors and compares within 1%.
     - serious
     - The layout fault is one C5 unit's bottom plate drawn onto the C4 strip
       (C5 -3.1%, C4 +6.3%).
     - LVS of the drawn array, which comes with the layout.
   * - 3
     - The top-plate parasitic Cp scales every DAC step but not the sampled
       input, so a model without it disagrees with the transistors by more
       than 1 LSB at the outer levels, and a large Cp clips the test sine.
     - serious
     - Cp is budgeted at 3% of the array with the comparator and sampler
       counted. The levels are placed across the full scale measured with the
       sampler and comparator attached.
     - ``levels`` prints ``gain_error_pct``, ``top_plate_gain`` and ``cp_ff`` at
       every corner. The model's agreement comes with the model.
   * - 4
     - Logic power priced at the SDC clock is 65 to 150 uW, above the whole
       60 uW, and an inverter-chain delay line costs about 21 uW.
     - serious
     - Logic power from a VCD of the logic bench at 1 MS/s, budget 18 uW. The
       settle delay is an RC or long-channel stage.
     - ``power`` prints the analog and reference parts. The routed logic
       estimate comes with the flow.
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
     - ``settle`` prints both directions. At slow on the schematic they are
       0.012 LSB (up) and 0.013 LSB (down) (``signoff sim`` of ``settle`` at
       slow on commit 83abd6d).
   * - 8
     - The noise budget's own terms give 59.4 dB, not 61 dB.
     - moderate
     - Comparator noise at most 0.15 LSB rms, giving 60.0 dB before
       distortion.
     - The comparator noise estimate from ``.noise``. The model at typical
       with each error source off in turn comes with the model.
   * - 9
     - The switching energy of this sequence is 85 C Vref\ :sup:`2`, not 42.
     - minor
     - Stated as 85 C Vref\ :sup:`2`.
     - ``power`` prints the Vref and Vcm parts.
   * - 10
     - Seven whole-converter transients and thirty model samples may take
       more than an hour of CI.
     - moderate
     - The model-moving fault aims at ``sndr_slow`` (10 runs). Each model
       sample simulates only what mismatch moves. ``minutes`` is set on the
       long benches.
     - ``levels`` at slow took 19 min 38 s alone, and the whole ``.ci/run``
       with ``signoff run`` 30 min 24 s on 8 cores (189 CPU minutes) on a
       clean clone of commit 42f514d, both in the design notes.
   * - 11
     - A planted fault in the schematic of the DAC array stops working once
       the extracted array replaces it.
     - moderate
     - The model-moving circuit fault is the sampler's bootstrap capacitor at
       a tenth of its size, in a block that stays schematic.
     - Fault on ``sndr_slow``, which comes with the model.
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
       least 1.5 ns, measured 17.5 to 29.4 ns). The SDC part comes with the
       flow and is listed as ``decision_arrival_sdc``.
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
