.subckt dac_driver bot cm up vref vcm refgnd vdd vss units=1

* odd finger count of at most 8 um each, areas and perimeters by the kit convention
.func fingers(w) {2*ceil(w/8u-1e-3)-1}
.func area(w) {w/fingers(w)*(0.34u+(fingers(w)-1)/2*0.38u)}
.func perim(w) {2*(w/fingers(w)*((fingers(w)-1)/2+1)+0.34u+(fingers(w)-1)/2*0.38u)}

* widths per capacitor unit of 7.6 fF, never below 0.15u
* ron 71 kohm um at slow, source at vcm, bulk at vss (own sweep): 89 kohm x 7.6 fF = 0.68 ns per unit
.param w_tgn={max(0.15u, units*0.8u)}
* ron 2.1 Mohm um at slow and 89 kohm um at tt at vcm: conducts when a kicked plate rises above vcm
.param w_tgp={max(0.15u, units*0.4u)}
* ron 863 ohm um at slow, vgs 1.08 (table): 0.16 ns per unit, small beside the vcm gates in series
.param w_outn={max(0.15u, units*0.04u)}
* ron 2.82 kohm um at slow, vsg 1.0 (table): 0.18 ns per unit
.param w_outp={max(0.15u, units*0.12u)}
* fanout 3.4 into the vcm gate pmos, cm stage and nand, fo4 124 ps at slow (delay table)
.param w_cmbn={max(0.15u, units*0.06u)}
.param w_cmbp={max(0.15u, units*0.15u)}
* fanout 3 into the vcm gate nmos and nor
.param w_cmtn={max(0.15u, units*0.08u)}
.param w_cmtp={max(0.15u, units*0.2u)}
* fanout 1.7 into the output pmos, two nmos in series
.param w_nandn={max(0.15u, units*0.04u)}
.param w_nandp={max(0.15u, units*0.03u)}
* fanout 1 into the output nmos, two pmos in series
.param w_norn={max(0.15u, units*0.015u)}
.param w_norp={max(0.15u, units*0.04u)}

* cm buffered locally
xcmbn cmb cm vss vss sg13_lv_nmos w={w_cmbn} l=0.13u ng={fingers(w_cmbn)} ad={area(w_cmbn)} as={area(w_cmbn)} pd={perim(w_cmbn)} ps={perim(w_cmbn)}
xcmbp cmb cm vdd vdd sg13_lv_pmos w={w_cmbp} l=0.13u ng={fingers(w_cmbp)} ad={area(w_cmbp)} as={area(w_cmbp)} pd={perim(w_cmbp)} ps={perim(w_cmbp)}
xcmtn cmt cmb vss vss sg13_lv_nmos w={w_cmtn} l=0.13u ng={fingers(w_cmtn)} ad={area(w_cmtn)} as={area(w_cmtn)} pd={perim(w_cmtn)} ps={perim(w_cmtn)}
xcmtp cmt cmb vdd vdd sg13_lv_pmos w={w_cmtp} l=0.13u ng={fingers(w_cmtp)} ad={area(w_cmtp)} as={area(w_cmtp)} pd={perim(w_cmtp)} ps={perim(w_cmtp)}

* vcm gate
xtgn bot cmt vcm vss sg13_lv_nmos w={w_tgn} l=0.13u ng={fingers(w_tgn)} ad={area(w_tgn)} as={area(w_tgn)} pd={perim(w_tgn)} ps={perim(w_tgn)}
xtgp bot cmb vcm vdd sg13_lv_pmos w={w_tgp} l=0.13u ng={fingers(w_tgp)} ad={area(w_tgp)} as={area(w_tgp)} pd={perim(w_tgp)} ps={perim(w_tgp)}

* pull-up gate, nand(up, cmb)
xnap1 pgate up vdd vdd sg13_lv_pmos w={w_nandp} l=0.13u ng={fingers(w_nandp)} ad={area(w_nandp)} as={area(w_nandp)} pd={perim(w_nandp)} ps={perim(w_nandp)}
xnap2 pgate cmb vdd vdd sg13_lv_pmos w={w_nandp} l=0.13u ng={fingers(w_nandp)} ad={area(w_nandp)} as={area(w_nandp)} pd={perim(w_nandp)} ps={perim(w_nandp)}
xnan1 pgate up nandx vss sg13_lv_nmos w={w_nandn} l=0.13u ng={fingers(w_nandn)} ad={area(w_nandn)} as={area(w_nandn)} pd={perim(w_nandn)} ps={perim(w_nandn)}
xnan2 nandx cmb vss vss sg13_lv_nmos w={w_nandn} l=0.13u ng={fingers(w_nandn)} ad={area(w_nandn)} as={area(w_nandn)} pd={perim(w_nandn)} ps={perim(w_nandn)}

* pull-down gate, nor(up, cmt)
xnop1 norx up vdd vdd sg13_lv_pmos w={w_norp} l=0.13u ng={fingers(w_norp)} ad={area(w_norp)} as={area(w_norp)} pd={perim(w_norp)} ps={perim(w_norp)}
xnop2 ngate cmt norx vdd sg13_lv_pmos w={w_norp} l=0.13u ng={fingers(w_norp)} ad={area(w_norp)} as={area(w_norp)} pd={perim(w_norp)} ps={perim(w_norp)}
xnon1 ngate up vss vss sg13_lv_nmos w={w_norn} l=0.13u ng={fingers(w_norn)} ad={area(w_norn)} as={area(w_norn)} pd={perim(w_norn)} ps={perim(w_norn)}
xnon2 ngate cmt vss vss sg13_lv_nmos w={w_norn} l=0.13u ng={fingers(w_norn)} ad={area(w_norn)} as={area(w_norn)} pd={perim(w_norn)} ps={perim(w_norn)}

* output stage, pmos in its own well at vref. The nmos source is on the reference ground, so a bounce
* of the chip's vss against the board does not reach the bottom plates
xoutp bot pgate vref vref sg13_lv_pmos w={w_outp} l=0.13u ng={fingers(w_outp)} ad={area(w_outp)} as={area(w_outp)} pd={perim(w_outp)} ps={perim(w_outp)}
xoutn bot ngate refgnd vss sg13_lv_nmos w={w_outn} l=0.13u ng={fingers(w_outn)} ad={area(w_outn)} as={area(w_outn)} pd={perim(w_outn)} ps={perim(w_outn)}

* wire: cm and up arrive from the interface buffers beside the array, the bottom plate's lead is in the array
cwirecm cm vss 3f
cwireup up vss 3f
cwirecmb cmb vss 1f
cwirecmt cmt vss 1f
cwirepgate pgate vss 1f
cwirengate ngate vss 1f
.ends dac_driver
