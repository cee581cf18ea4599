* bootstrapped sampling switch, one side

.subckt sampler vin top clks clksb vdd vss

* sampling switch, drain shared in the middle so the top-side junction stays small
xmain top gate vin vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* boost capacitor, charged to vdd in hold
xcboost boost bottom cap_cmim w=11u l=11u

* recharge of the boost capacitor in hold
xcharge boost gate vdd boost sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbottom bottom clksb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* boost capacitor across vin and the switch gate in track
xconnect gate pgate boost boost sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinput bottom gate vin bottom sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpgatelow pgate gate bottom bottom sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpgatestart pgate clks bottom vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpgatehigh pgate clks vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* gate discharge in hold
xprotect gate vdd tail tail sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdischarge tail clksb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* estimated wiring
cgatewire gate vss 4f
* wire
cboostwire boost vss 2f
* wire
ctopwire top vss 2f
* wire

.ends sampler
