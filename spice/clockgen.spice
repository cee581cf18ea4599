* internal clock generator with resolved-decision detection

.subckt clockgen_resolve outp outn respb resnb vdd vss

* high-threshold detectors, trip near 0.6 vdd against a metastable level near 0.48 vdd
xhpp hpb outp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xhpn1 hpb outp hps1 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xhpn2 hps1 outp hps2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xhpn3 hps2 outp vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xhnp hnb outn vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xhnn1 hnb outn hns1 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xhnn2 hns1 outn hns2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xhnn3 hns2 outn vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* low-threshold detectors, trip near 0.32 vdd
xlpp1 lps1 outp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlpp2 lps2 outp lps1 vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlpp3 lowp outp lps2 vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlpn lowp outp vss vss sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlnp1 lns1 outn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlnp2 lns2 outn lns1 vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlnp3 lown outn lns2 vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlnn lown outn vss vss sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* resolved: one output high while the other is low
xhighp highp hpb vdd vss sg13g2_inv_1
xhighn highn hnb vdd vss sg13g2_inv_1
xresp respb highp lown vdd vss sg13g2_nand2_1
xresn resnb highn lowp vdd vss sg13g2_nand2_1

* wire
cwirerespb respb vss 1f
cwireresnb resnb vss 1f
.ends clockgen_resolve

.subckt clockgen clks eoc outp outn compclk ready decision vdd vss

* resolved-decision detection
xresolve outp outn respb resnb vdd vss clockgen_resolve

* decision latch, holds through the comparator reset and clears in track
xlatchp q respb qb vdd vss sg13g2_nand2_1
xlatchn qb resnb q fdrive vdd vss sg13g2_nand3_1
xdecision decision qb vdd vss sg13g2_inv_1

* ready once the latch agrees with the resolved output
xagreep agreep qb respb vdd vss sg13g2_nor2_1
xagreen agreen q resnb vdd vss sg13g2_nor2_1
xpending pendingb agreep agreen vdd vss sg13g2_nor2_1

* ready delay keeps decision ahead of ready
xrdrive rdrive pendingb vdd vss sg13g2_inv_1
xrres rdrive rslow vss rppd w=0.5u l=60u
xrcap rslow vss cap_cmim w=4u l=4u
xrsense rsenseb rslow vdd vss sg13g2_inv_1
xready ready rsenseb vdd vss sg13g2_inv_1

* settle wait latch, set by ready, cleared by the timer or by track
xwaitb waitb ready wait vdd vss sg13g2_nor2_1
xwait wait done clks waitb vdd vss sg13g2_nor3_1

* settle timer
* sets the settle delay near 27 ns at slow, inside the 20 to 30 ns budget with the wire loads below
xtres wait timer vss rppd w=0.5u l=250u
xtcap timer vss cap_cmim w=11.5u l=11.5u
xtclear timer waitb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* weak sense inverter, the timer ramp lasts tens of ns
xtsp tsenseb timer vdd vdd sg13_lv_pmos w=0.3u l=2u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xtsn tsenseb timer vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdone done tsenseb vdd vss sg13g2_inv_1

* first comparison after the sampling switch opens and the tracked bottom plates are back on vcm;
* earlier, it sees part of the held input's C3 and C1 share. With the drawn array's leads C1's plate
* carries three times its units and is the last to settle: from a 1.0 V input its share on the top
* plate is 0.69 LSB at 6.3 ns at slow and 0.06 LSB at 12 ns (track_select bench)
xfdrive fdrive clks vdd vss sg13g2_inv_1
xfres fdrive fslow vss rppd w=0.5u l=420u
xfcap fslow vss cap_cmim w=5u l=5u
xfsense clksd fslow vdd vss sg13g2_inv_1

* comparator clock
xenable enable clks clksd wait eoc vdd vss sg13g2_nor4_1
xcompclk compclk enable vdd vss sg13g2_buf_2

* wire: compclk runs to the comparator, ready and decision to the logic interface
cwirecompclk compclk vss 6f
cwireready ready vss 4f
cwiredecision decision vss 4f
cwireq q vss 1f
cwireqb qb vss 1f
cwirerslow rslow vss 1f
cwiretimer timer vss 1f
cwirefslow fslow vss 1f
cwirewait wait vss 1f
cwirewaitb waitb vss 1f
cwiredone done vss 1f
cwireenable enable vss 1f
cwireclksd clksd vss 1f
.ends clockgen
