# lentriadc

lentriadc is a 10-bit, 1 MS/s, fully differential asynchronous SAR ADC on IHP
SG13G2 for the I or Q baseband path of a low-power radio. It samples the input
on the top plates of two capacitive DACs with bootstrapped switches, resolves
one bit per comparison with a double-tail comparator, and switches each DAC
bottom plate between Vref, Vcm and ground (tri-level switching). The C3 bottom
plates track the input with the top plates and return to Vcm once the sampling
switches have opened, which scales the held signal as the top-plate parasitic
scales the DAC steps, so the full scale covers 2 Vpp differential. A delay-line
clock with ready detection paces the ten comparisons, so the only clock from
outside is the 1 MHz sample clock. Each side holds 256 `cap_cmim` units of
7.6 fF, a quarter of a conventional binary array.

```
 vinp --[sampler]--+-- top_p ------------+--[comparator]-- outp/outn --> clockgen -- ready, decision --> sar_logic
                   |  dac_unit_array P    |       ^ compclk                 ^  ^                              |
                   |  dac_drive     <----|-------|-------------------------|--|------ cm[8:0], dir[8:0] -----+
 vinn --[sampler]--+-- top_n              |       +------------- clockgen --+  +------------------ eoc -------+
                      dac_unit_array N, dac_drive: steering shared by both sides, dac_driver x9 P, x8 N
 clks -----> samplers, clockgen, sar_logic          vref, vcm --> drivers, decoupling
                                                    code[9:0], eoc <-- sar_logic output register
 vinp, vinn --[track_select x2]--> each side's C3 driver, as its Vcm level: the input in track, Vcm after
```

The converter is SPICE on the kit's sg13_lv devices, sized from the gm/ID and
delay tables in `sizing/`. The conversion control is SystemVerilog
(`rtl/sar_logic.sv`) and runs inside the ngspice decks through d_cosim with
Verilator. Each of its ten steps passes one ready edge a conversion through
one of the kit's latch clock gates, so a register switches only when it takes
a new state. One side's DAC unit array is drawn, and every bench that holds
the array simulates its extraction; every other block is a schematic. A
real-number SystemVerilog model (`model/`), whose parameters come from block
runs at each corner and mismatch sample, gives the SNDR and the linearity of
long records, and the conversion control goes through the kit's stock
OpenROAD flow to sg13g2_stdcell (`flow/`). The datasheet is
`doc/datasheet.rst`.

## Results

Every figure below comes from one whole `signoff run signoff/lentriadc.toml`
made by `.ci/run` on a clean clone of commit 2519659. The Source column says
where each figure comes from. "Extracted array" is a transistor-level run in
which the DAC unit arrays are Magic's extraction of the drawn layout,
capacitance only, and every other block is a schematic (transistors, with
junction areas and estimated wire loads). "Schematic" is a block bench that
holds no array. "Model" is the real-number model with its parameters from
block runs at the same corner and mismatch sample, on the extracted array.
"Routed logic" is the conversion control after the stock OpenROAD flow. A
model figure is the worst of its ten mismatch samples. A blank cell is a
corner that the row does not run.

| Figure | tt | slow | fast | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| worst distance from the best-fit line, 8 levels (LSB) | 0.0000002 | 0.0000002 | 0.0000000 | 1.5 at tt, 3 at every corner | levels | extracted array |
| first conversion after reset, level for code 1016 | 1016 | 1016 | 1016 |  | levels | extracted array |
| model against transistors on the 8 levels (LSB) | 0 | 0 | 1 | 1 | levels | model and extracted array |
| model against transistors, top plate at every comparison (LSB) | 0.076 | 0.092 | 0.090 | 0.25 | levels | model and extracted array |
| model's held-signal gain against the transistors' (%) | -0.023 | -0.038 | -0.001 | within 0.1 | levels | model and extracted array |
| differential full scale (V) | 1.0113 | 1.0133 | 1.0086 | at least 1.0039 (2 Vpp and 2 LSB) | levels | extracted array |
| gain error before trim (%) | +1.13 | +1.33 | +0.86 | reported | levels | extracted array |
| offset error before trim (LSB) | 0.000 | 0.000 | 0.000 | reported | levels | extracted array |
| top-plate gain a = Carray/(Carray + Cp) | 0.973 | 0.975 | 0.970 | reported, 0.97 budgeted | levels | extracted array |
| top-plate parasitic Cp against the array, 1/a - 1 (%) | 2.77 | 2.55 | 3.06 | reported, 3 budgeted | levels | extracted array |
| held-signal gain, with C3 and C1 tracking | 0.962 | 0.962 | 0.962 |  | levels | extracted array |
| time from eoc to the next sampling edge (ns) | 530 | 452 | 576 | at least 50 | levels | extracted array |
| comparisons per conversion | 10 | 10 | 10 | exactly 10 | levels | extracted array |
| SNDR, 490 kHz at -0.5 dBFS (dB) | 60.30 | 60.57 | 59.78 | 56 at slow, 59 at tt (stretch) | model | model |
| SNDR, 490 kHz at 1.0 V peak, 2 Vpp (dB) | 60.64 | 60.86 | 58.38 | reported | model | model |
| full scale less the input-referred comparator offset (V) | 0.9997 | 1.0021 | 0.9970 | reported | model | model |
| SNDR at slow without mismatch, the planted sampler fault's row (dB) |  | 60.95 |  | 56 | model | model |
| SFDR (dB) | 73.9 | 72.9 | 70.3 |  | model | model |
| ENOB | 9.73 | 9.77 | 9.64 |  | model | model |
| worst DNL (LSB) | 0.42 | 0.42 | 0.50 | 0.9 | model | model |
| worst INL, end-point (LSB) | 0.48 | 0.54 | 0.86 |  | model | model |
| missing codes | 0 | 0 | 0 | 0 | model | model |
| MSB settling error at the next comparison (LSB) |  | 0.0074 |  | 0.5 at slow | settle | extracted array |
| mid-scale code spread, 30 mVpp 8 MHz supply ripple (LSB) | 0 | 0 | 0 | 2 | ripple | extracted array |
| code spread near code 960, 30 mVpp 8 MHz ground bounce (LSB) | 0 | 0 | 0 | 2 | bounce | extracted array |
| DNL from the measured bit weights, without mismatch (LSB) | 0.038 |  |  | 0.05 | dac_ratio | extracted array |
| DNL from the measured bit weights, worst of 30 mismatch samples (LSB) | 0.24 |  |  | 0.9 | dac_ratio | extracted array |
| power at 1 MS/s, total, each reference counted as it delivers (uW) | 21.24 |  |  | 60 | power | see below |
| routed logic's power at 1 MS/s (uW) | 7.19 |  |  | 8 | power | routed logic |
| sampler on-resistance, 0 to 1.0 V (ohm) | 113 | 168 | 98 | 200 at slow | sampler | schematic |
| sampler track settling error (LSB) | 0.00005 | 0.00002 | 0.00043 | 0.1 | sampler | schematic |
| sampler differential hold pedestal spread (LSB) | 0.091 | 0.255 | 0.077 | 1 | sampler | schematic |
| worst sampler terminal-pair voltage (V) | 1.52 | 1.57 | 1.49 | 1.6 | sampler_stress | schematic |
| comparator decision at 0.5 LSB (ns) | 0.58 | 0.84 | 0.44 | 3 | comparator | schematic |
| comparator offset sigma, 30 samples (mV) | 4.07 | | | 1.953 (stretch) | comparator | schematic |
| comparator noise, estimate from .noise, both stages (LSB rms) | 0.117 | 0.098 | 0.128 | 0.15 | comparator_noise | schematic |
| first comparison after clks falls (ns) | 10.5 | 13.4 | 8.8 |  | clockgen | schematic |
| settle delay, ready to next comparison (ns) | 20.7 | 27.8 | 16.4 | 20 to 30 at slow | clockgen | schematic |
| ten bits after clks falls (ns) | 219 | 296 | 173 | 400 | clockgen | schematic |
| decision valid ahead of ready (ns) | 1.07 | 1.55 | 0.83 | 0.3 | clockgen | schematic |
| decision held after ready (ns) | 20.7 | 27.8 | 16.4 | 1.5 | clockgen_meta | schematic |
| clock generator energy per bit (pJ) | 0.53 | 0.41 | 0.79 | 1 | clockgen | schematic |
| ready on an unresolved decision, inputs of 0 and 0.001 LSB | 0 | 0 | 0 | 0 | clockgen_meta | schematic |
| ready edges and last ready after clks falls, 0.001 LSB input (ns) | 10, 220 | 10, 314 | 10, 172 | exactly 10, 400 | clockgen_meta | schematic |
| C3 path resistance in track, worst over 0 to 1.0 V (kohm) | 2.6 | 39.5 (missed, pending) | 1.1 | 27 | track_select | schematic |
| C3 input gate opens after the sampling switch (ns) | 0.41 | 0.47 | 0.37 | at least 0 | track_select | schematic |
| C3 vcm gate on after the input gate opens (ns) | 0.13 | 0.19 | 0.08 | at least 0 | track_select | schematic |
| C3 input gate on after the vcm gate opens (ns) | 0.09 | 0.06 | 0.10 | at least 0 | track_select | schematic |
| C3 and C1 back within 1 mV of Vcm after clks falls (ns) | 2.0 | 16.4 | 1.1 | 20 | track_select | schematic |
| logic bench failures, reset unknowns | 0, 0 | | | 0, 0 | logic | RTL |
| worst setup slack, slow and fast Liberty, 5% derate (ns) | 0.240 | | | at least 0 | flow | routed logic |
| worst hold slack, slow and fast Liberty, 5% derate (ns) | 0.160 | | | at least 0 | flow | routed logic |
| routing violations | 0 | | | 0 | flow | routed logic |
| cells, cell area (um2) | 91, 2049 | | | | flow | routed logic |
| logic bench on the routed netlist, failures and unknowns | 0 | | | 0 | flow | routed logic |

The eight levels sit at the mid-codes 8 to 1016 of the full scale that the
same run measures, so a converter without errors gives a distance of zero.
Every code came out at its target at every corner, the first conversion
after reset included, and the model gave the same differential top-plate
voltage at every comparison within 0.092 LSB. The model gave the same eight
codes at tt and slow; at fast it gave 1017 where the transistors gave 1016 on
the first conversion after reset, whose residues fell on either side of a
decision and so within the model's 0.090 LSB there. That row comes from the
clean-clone run of commit 178f510, which simulates the same circuits,
benches and model as 2519659 and gave the same top-plate figures. The
comparator has no mismatch in these runs, so the offset error is zero. With
the C7 drivers at the C0 width (the planted fault) the MSB settling error at
slow is 51.5 LSB in the same run, with the sampler's boost capacitor at a
tenth of its size the model's SNDR at the plain slow corner falls to
29.1 dB, and with dir inverted for one bit the logic bench counts 992
failures.

The 2 Vpp rows show what the comparator offset costs before a calibration
exists. With C3 and C1 tracking, the full scale left at the clipping end of
the worst sample is 0.997 V at fast, and a 1.0 V peak sine converts there at
58.4 dB (51.1 dB with C3 alone). Each bit holds its share of the array's
outer ring, so the extracted array's DNL without mismatch is 0.038 LSB at
tt, the model's worst DNL is 0.42 LSB at tt and slow and 0.50 LSB at fast,
in one sample of ten, and every typical
sample meets the 59 dB goal (60.30 dB the lowest).

Cp is everything on one top plate besides the 256 units: the extracted
array's own 26.0 fF (1.27% of the array at tt, from
`signoff run signoff/dac_unit_array.toml` in the same `.ci/run`), the
route estimate of 3 fF to the samplers and the comparator, the sampler,
`track_select` and the comparator input (14.0 fF in reset). The converter's
own top-plate gain puts all of it at 2.77% of the array at tt and 3.06% at
fast, just past the 3% budget at fast. C3 and C1 track the input (10 units),
so the full scale is 1.0086 V at fast and at least 1.0 V plus 2 LSB at every
corner, which row `input_range` holds with 4.7 mV to spare at fast for the
calibration's residual and its added Cp.

| Power at tt and 1 MS/s | uW | Source |
|---|---|---|
| analog blocks from vdd, four conversions | 11.59 | power, extracted array |
| Vref, delivered (net 1.90) | 2.19 | power, extracted array |
| Vcm, delivered (net -0.11) | 0.28 | power, extracted array |
| routed logic, OpenROAD at typical with the activity of a VCD at 1 MS/s | 7.19 | power, routed logic |
| total | 21.24 | against 60 |

The routed logic's 7.19 uW are 2.97 uW in its registers, 3.33 uW in its
clock gates, 0.01 uW of clock tree and 0.88 uW in the rest (OpenROAD's
figures of the same run). The cm and dir lines now drive the shared steering
cells directly, and their loads in the flow are those cells' input charge.
The Vcm source delivers 0.55 pC and takes back 0.77 pC in a conversion, so
it must both source and sink current, and the total counts only what each
reference delivers. The
Walden figure P / (2^ENOB f<sub>s</sub>) is 25.1 fJ per conversion step at
tt, from the total above and the lowest ENOB of the ten typical samples
(9.73).

The model takes its parameters from block decks that it runs at its own
corner and mismatch sample: the top-plate step of every DAC element on both
extracted arrays with their drivers, the switches that load the plates and the comparator in reset (bit
weights, top-plate gain and the settling residue), the comparator's offset
and its input-referred noise estimated from `.noise` (ngspice's devices are
silent in a transient, so the model draws that noise from a seeded
generator), the sampler's on-resistance, pedestal and hold leakage at five
inputs, and the array's capacitance (kT/C and the track time constant). The
leakage is the subthreshold current of the open switch, 12.7 nA at fast for
an input at 0 V against 0.2 nA at tt, so the model's clock takes the clock
generator's timing at fast. It converts a
489.99 kHz coherent sine of 4096 samples at -0.5 dBFS and a ramp of 12 hits
a code. The datasheet (`doc/datasheet.rst`) has its spectrum, DNL and INL.

The comparator offset sigma of 4.07 mV misses the stretch row of 1 LSB and
shows as offset error only. The row is the offset before trim, which a
foreground calibration does not change, so its route is a larger input pair,
hold pair and latch (see `signoff/pending`). The CPU time of `.ci/run` is
over its goal of 120 minutes and over the 150 that the converter's present
benches are allowed (the design notes give the run on two cores, bench by
bench), and `signoff/pending` lists every figure that is not met.

## Layout

`layout/dac_unit_array.py` draws one side's array with gdstk into
`build/gds/dac_unit_array.gds`: 16 x 16 `cap_cmim` units of 2.2 x 2.2 um in
common-centroid order with a ring of dummies, each bit holding its share of
the outer ring beside the dummies, bottom plates on one Metal3
strip per bit under a vss Metal4 shield, and top plates joined on TopMetal2.
It writes its placement map too, and `layout/dac_unit_array.map` is the
committed copy. `make layout` draws the array and runs `layout/rules.py`, the
project's own check of LU.b and the wide-metal spacing rules, and
`signoff/dac_unit_array.toml` holds the array to the kit's KLayout DRC, to
netgen LVS against `spice/dac_unit_array_units.spice` and to its own
top-plate row. In `signoff/lentriadc.toml` the array is Magic's extraction,
capacitance only. The drawing is in `doc/figures/dac_unit_array.png`.

| Figure, extracted array | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| top-plate capacitance to vss (fF) | 26.0 | 26.0 | 26.0 | | dac_array |
| the same, share of the array (%) | 1.27 | 1.17 | 1.40 | 1.5 | dac_array |
| C7/C0 | 127.61 | | | | dac_array |

These come from `signoff run signoff/dac_unit_array.toml` in the
`.ci/run` of commit 32f4d49, which passed DRC and LVS and caught the planted
layout fault (one C5 unit's bottom plate on the C4 strip) in LVS.

## Interface

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, each 0 to 1.0 V around Vcm |
| vref | in | 1.0 V reference through 20 ohm in series with at most 1 nH, decoupled on chip |
| vcm | in | 0.5 V common mode through 20 ohm in series with at most 1 nH, from a source that sources and sinks current, decoupled on chip |
| refgnd | in | reference ground: the drivers' low level and the return of the Vref and Vcm decoupling, returned to the board ground apart from vss through 20 ohm in series with at most 1 nH |
| clks | in | sample clock, 1 MHz, high 250 ns (track) |
| reset | in | asynchronous reset of the logic, at any time (datasheet, section Reset) |
| code9 .. code0 | out | offset-binary code, the 511/512 transition at 0 V differential |
| eoc | out | end of conversion |
| vdd, vss | supply | 1.08 to 1.32 V |

The reset port is an addition to the plan's port list. It clears the output
register at power-up, so the code is defined before the first conversion.
Every figure of this README holds for vref, vcm and refgnd fed as the table
states, as every bench that holds both DAC arrays with their drivers feeds
them: each bit's charge comes from the on-chip decoupling, which the outside
source recharges within one settle delay. A source of higher resistance
leaves a larger settling error, and a stiff source without the series
resistance lets the decoupling ring against the feed's inductance, so the
MSB fails its settling row at slow. Both are outside these figures.

| Timing | Value |
|---|---|
| track | clks high, the top plates and the C3 and C1 bottom plates follow the inputs |
| conversion start | falling clks, first comparison once C3 and C1 are back on Vcm, 10.5 ns later at tt |
| code register | loads on the tenth rising ready of a conversion |
| eoc | rises on the falling edge of the tenth ready, falls when clks rises |
| code valid | from the rising edge of eoc until the tenth rising ready of the next conversion |

At tt the tenth ready rises 2.58 ns before eoc, and the code outputs have
settled 1.86 ns before eoc rises (waveforms of `levels` at tt, schematic,
commit d533010, eight conversions). The code should be registered on the
rising edge of eoc. It does not change when clks rises or eoc falls, but it
changes shortly before the next rising eoc, so a register clocked on that
later edge can capture a code in transition.

## Building and testing

On a fresh machine with the tools below, two commands do all the set-up:

    make          # builds the logic and converts the 8 levels at typical, printing the codes
    make test     # pytest, the RTL bench, and signoff run on each configuration in signoff/

`make` installs the Python packages that the scripts import, draws the
array, prints its progress every 30 seconds and takes about 15 minutes. It
ends with the status of `signoff sim`, 0 when every row of `levels` is met.
Outside CI, `make crossings` runs each block's bench at the four crossings
of the specification's ranges (about 40 minutes), `make mismatch` runs
`levels` at slow with two mismatch samples (about 50 minutes), `make budget`
runs the model's noise budget at tt, `make figures` makes the datasheet's
plots from their own runs, and `make flow` and `make logic-power` run the
flow and the logic power estimate in `build/`.

The project needs ngspice 45, Verilator, Icarus Verilog, Yosys with its
SystemVerilog front end, OpenROAD with the stock flow in `$FLOW_HOME`,
Python 3 with numpy, pytest, gdstk and the klayout module (and matplotlib
for `make sizing`, `make figure` and `make figures`), GNU make and patch,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
installed on the machine (`make` installs the Python packages with pip).
`signoff run` judges
every row of the specification. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure is on the pending list. `.ci/run` installs
the packages and runs `make test` from a clean tree.

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, hand-written (`dac_drive.spice` holds the steering cells and both sides' drivers, `adc_core.spice` starts with the two arrays), and `dac_unit_array.spice` with its units-only twin, generated by `scripts/gen_dac_array.py` |
| `layout/` | the array's gdstk script and placement map, the LU.b and wide-metal spacing check, the layout figure |
| `rtl/` | conversion control and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model, one file per block, and its testbench |
| `flow/` | the stock OpenROAD flow's configuration for the conversion control, its SDC, the script that runs it (`make flow`) and the routed logic's power estimate (`make logic-power`) |
| `benches/` | ngspice decks; `ripple.sp`, `bounce.sp` and `power.sp` are generated by `scripts/gen_benches.py` |
| `lentriadc/` | Python analysis: best-fit line, waveforms, DAC weights and their DNL, spectrum, ramp histogram, the switching-energy count, the flow's reports, and the `levels`, `model` and `power` scripts |
| `sizing/` | gm/ID and delay tables of sg13_lv_nmos and sg13_lv_pmos |
| `signoff/` | the sign-off configurations of the converter, the array and the crossing cases, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run (`make crossings`), outside CI |
| `doc/` | datasheet, design review, design notes and figures |
| `tests/` | pytest cases, their input files and the planted faults |
