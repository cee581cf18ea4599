* bootstrapped sampling switch, one side

.subckt sampler vin top opposite clks clksb vdd vss

* sampling switch
* ron*w 1058 ohm um at slow, vgs 1.0 (table). 168 ohm at slow and 184 ohm at ss, 1.08 V, -40 C
* with bcs passives, worst over vin, against 200. drain on top shared in the middle.
xmain top gate vin vss sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u

* boost capacitor, 490 fF at tt against about 45 fF on the gate and boost nodes (boost 0.93 vdd at slow).
* ten times the gate load, so a tenth of it leaves the switch nearly off at high vin
xcboost boost bottom cap_cmim w=18u l=18u

* recharge in hold
* ron 4.9 kohm at slow, vsg 1.08 (table 2430 ohm um): 2.5 ns on the boost capacitor
xcharge boost gate vdd boost sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ron 530 ohm at slow, vgs 1.08 (table 1058 ohm um at vgs 1.0)
xbottom bottom release vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bottom plate released only once the gate is up, and grounded only once it is down
* nmos 0.5u against a weak long pmos puts the threshold below the tail high level (0.78 V at slow)
xsensen release tail vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsensep release tail vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* boost capacitor across vin and the gate in track
* ron 1.2 kohm at slow, vsg 1.08 (table 2430 ohm um): gate up in about 0.2 ns
xconnect gate pgate boost boost sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ron 2.1 kohm at slow, vgs 1.0 (table); kept narrow to limit the kick on vin at turn-off
xinput bottom gate vin bottom sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* minimum, only holds pgate on the bottom plate
xpgatelow pgate gate bottom bottom sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* minimum, starts the boost at the rising clks
xpgatestart pgate clks bottom vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* minimum, turns the connect device off in hold
xpgatehigh pgate clks vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* pedestal compensation
* the gate swing at turn-off is vin plus the boost, so its feedthrough onto top grows with vin
* (-0.17% differential gain at tt without it, 1.7 lsb over the range). The same swing coupled onto
* the opposite top plate cancels it differentially. about 4 fF with fringe against 2 pF on each top,
* scaled with xmain
xcross opposite gate cap_cmim w=1.64u l=1.64u

* gate discharge
* 4x the discharge device so the tail stays near vdd - vth while the gate falls (drain-source 1.58 V
* at slow, 1.61 V with 6u). ron 265 ohm at slow, vgs 1.0 (table 1058 ohm um)
xprotect gate vdd tail tail sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* ron 530 ohm at slow, vgs 1.08 (table); a fast gate fall keeps the pedestal spread down
* (0.83 lsb at fast against 0.97 with 1u)
xdischarge tail clksb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* xinput and xpgatelow sit in an isolated p-well on the bottom plate, xprotect in one on the tail.
* With the wells on vss their drain junctions would see the boosted gate. Both wells are on nBuLay
* with the n-ring on vdd.

* estimated wiring and wells
cgatewire gate vss 4f
* wire
cboostwire boost vss 6f
* wire and n-well
cbottomwire bottom vss 4f
* wire and isolated p-well
ctopwire top vss 2f
* wire

.ends sampler
