fanout-of-4 delay of a minimum inverter

.subckt invmin y a vdd vss
* minimum inverter of the delay table
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

vsup vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)

* shaping stage, fanout 4
x1 a in vdd 0 invmin
x1l1 open1 in vdd 0 invmin
x1l2 open2 in vdd 0 invmin
x1l3 open3 in vdd 0 invmin

* measured stage, fanout 4
x2 b a vdd 0 invmin
x2l1 open4 a vdd 0 invmin
x2l2 open5 a vdd 0 invmin
x2l3 open6 a vdd 0 invmin

* loads, each with fanout 4
x3 c b vdd 0 invmin
x3l1 d1 b vdd 0 invmin
x3l2 d2 b vdd 0 invmin
x3l3 d3 b vdd 0 invmin
x4a open7 c vdd 0 invmin
x4b open8 c vdd 0 invmin
x4c open9 c vdd 0 invmin
x4d open10 c vdd 0 invmin

.csparam vsupply={vdd}
.save v(a) v(b)
.tran 1p 1.1n

.control
run
let half = vsupply/2
meas tran tphl trig v(a) val=$&half rise=1 targ v(b) val=$&half fall=1
meas tran tplh trig v(a) val=$&half fall=1 targ v(b) val=$&half rise=1
let tpd_ps = (tphl + tplh)/2*1e12
let tphl_ps = tphl*1e12
let tplh_ps = tplh*1e12
echo "tpd_ps = $&tpd_ps"
echo "tphl_ps = $&tphl_ps"
echo "tplh_ps = $&tplh_ps"
.endc
.end
