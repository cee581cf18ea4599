.subckt dac_driver bot cmt cmb pgate ngate vref vcm refgnd vdd vss units=1

* odd finger count of at most 8 um each, areas and perimeters by the kit convention
.func fingers(w) {2*ceil(w/8u-1e-3)-1}
.func area(w) {w/fingers(w)*(0.34u+(fingers(w)-1)/2*0.38u)}
.func perim(w) {2*(w/fingers(w)*((fingers(w)-1)/2+1)+0.34u+(fingers(w)-1)/2*0.38u)}

* widths per capacitor unit of 7.6 fF, never below 0.15u
* ron 71 kohm um at slow, source at vcm, bulk at vss (own sweep): 89 kohm x 7.6 fF = 0.68 ns per unit
.param w_tgn={max(0.15u, units*0.8u)}
* ron 2.1 Mohm um at slow and 89 kohm um at tt at vcm, but a plate kicked to 0.7 V meets 96 kohm at
* slow with it and 432 kohm without it in a gate of one unit (own sweep), where the nmos saturates
.param w_tgp={max(0.15u, units*0.4u)}
* ron 863 ohm um at slow, vgs 1.08 (table): 0.16 ns per unit, small beside the vcm gates in series
.param w_outn={max(0.15u, units*0.04u)}
* ron 2.82 kohm um at slow, vsg 1.0 (table): 0.18 ns per unit
.param w_outp={max(0.15u, units*0.12u)}

* vcm gate
xtgn bot cmt vcm vss sg13_lv_nmos w={w_tgn} l=0.13u ng={fingers(w_tgn)} ad={area(w_tgn)} as={area(w_tgn)} pd={perim(w_tgn)} ps={perim(w_tgn)}
xtgp bot cmb vcm vdd sg13_lv_pmos w={w_tgp} l=0.13u ng={fingers(w_tgp)} ad={area(w_tgp)} as={area(w_tgp)} pd={perim(w_tgp)} ps={perim(w_tgp)}

* output stage, pmos in its own well at vref. The nmos source is on the reference ground, so a bounce
* of the chip's vss against the board does not reach the bottom plates
xoutp bot pgate vref vref sg13_lv_pmos w={w_outp} l=0.13u ng={fingers(w_outp)} ad={area(w_outp)} as={area(w_outp)} pd={perim(w_outp)} ps={perim(w_outp)}
xoutn bot ngate refgnd vss sg13_lv_nmos w={w_outn} l=0.13u ng={fingers(w_outn)} ad={area(w_outn)} as={area(w_outn)} pd={perim(w_outn)} ps={perim(w_outn)}
.ends dac_driver
