C3 and C1 bottom-plate path: on-resistance in track over the input range, gate order at both clock edges

.csparam vsupply={vdd}
.csparam vcommon={vcm}

vsup vdd 0 {vdd}
vcmsrc vcm 0 {vcm}
vrefsrc vref 0 {vref}

* one side's array, first in the netlist as in every deck that holds one. Its C3 and C1 are on
* their drivers below, with the leads of the drawn array, and the other bits sit on vcm
xarray top vcm vcm vcm vcm c3bot vcm c1bot vcm vcm 0 dac_unit_array

* clock: 1 MHz equivalent edges, track while high, here every 500 ns from 50 ns
vclk clksrc 0 pulse(0 {vdd} 50n 100p 100p 249.9n 500n)
rclk clksrc clks 50

* clock path of adc_core, reset low: the samplers switch one nand2 and one inv_4 after clks_int
vreset reset 0 0
xclockbuf clks_int clks vdd 0 sg13g2_buf_4
xresetinv resetb reset vdd 0 sg13g2_inv_1
xsamplenand clksb_int clks_int resetb vdd 0 sg13g2_nand2_2
xsampleinv clks_sample clksb_int vdd 0 sg13g2_inv_4

* the clock generator's gates on clks_int
xgenwait genwait 0 clks_int 0 vdd 0 sg13g2_nor3_1
xgendrive gendrive clks_int vdd 0 sg13g2_inv_1
xgenenable genenable clks_int 0 0 0 vdd 0 sg13g2_nor4_1

* input levels 0, 0.5 and 1.0 V, one per period, changed mid-hold
vsig src 0 pwl(0 0 400n 0 410n 0.5 900n 0.5 910n 1.0)
rsig src vin 50

* order and settling: the sampler on the array, and C3 and C1 of that side on their own drivers,
* held on vcm (cm high) as in the first five decisions of a conversion
xs vin top opposite clks_sample clksb_int vdd 0 sampler
xarrayo opposite 0 cap_cmim w=36u l=36u
xt c3src vin vcm clks_int vdd 0 track_select

* the other side on the same clocks, its input at vcm
vsigo srco 0 {vcm}
rsigo srco vino 50
xso vino opposite top clks_sample clksb_int vdd 0 sampler
xto c3srco vino vcm clks_int vdd 0 track_select
* steering held as dac_drive holds it with cm high: vcm gate on, output stage off
vcmt3 cmt3 0 {vdd}
vcmb3 cmb3 0 0
vpgate3 pgate3 0 {vdd}
vngate3 ngate3 0 0
xd c3bot cmt3 cmb3 pgate3 ngate3 vref c3src 0 vdd 0 dac_driver units=8
xd1 c1bot cmt3 cmb3 pgate3 ngate3 vref c3src 0 vdd 0 dac_driver units=2

* on-resistance: two more paths to C3 and two to C1 held in track with their drivers on vcm, swept
* at dc, one of each pair with a probe current of 1 uA into its bottom plate
vsweep vin2 0 dc 0
xt2 c3src2 vin2 vcm vdd vdd 0 track_select
xd2 c3bot2 cmt3 cmb3 pgate3 ngate3 vref c3src2 0 vdd 0 dac_driver units=8
xt3 c3src3 vin2 vcm vdd vdd 0 track_select
xd3 c3bot3 cmt3 cmb3 pgate3 ngate3 vref c3src3 0 vdd 0 dac_driver units=8
iprobe 0 c3bot3 dc 1u
xt4 c1src4 vin2 vcm vdd vdd 0 track_select
xd4 c1bot4 cmt3 cmb3 pgate3 ngate3 vref c1src4 0 vdd 0 dac_driver units=2
xt5 c1src5 vin2 vcm vdd vdd 0 track_select
xd5 c1bot5 cmt3 cmb3 pgate3 ngate3 vref c1src5 0 vdd 0 dac_driver units=2
iprobe1 0 c1bot5 dc 1u

.option method=gear reltol=1e-4
.save v(vin) v(top) v(clks) v(c3bot) v(c1bot) v(c3src) v(xs.gate) v(xt.trk) v(xt.trkb) v(xt.cmt) v(xt.cmb)
+ v(vin2) v(c3bot2) v(c3bot3) v(c1bot4) v(c1bot5)

.control
* path from the input pin to the C3 bottom plates: track_select's input gate and the driver's vcm gate
dc vsweep 0 1.0 0.01
let rpath = (v(c3bot3) - v(c3bot2))/1u
let ron_ohm = vecmax(rpath)
let k = 0
let ron_at_v = 0
while k < length(rpath)
  if rpath[k] >= ron_ohm
    let ron_at_v = v(vin2)[k]
  end
  let k = k + 1
end
echo "ron_ohm = $&ron_ohm"
echo "ron_input_v = $&ron_at_v"
let c1path = (v(c1bot5) - v(c1bot4))/1u
let c1_ron_ohm = vecmax(c1path)
echo "c1_ron_ohm = $&c1_ron_ohm"

tran 20p 1600n 0 50p
let vt = 0.2
let hi = vsupply - 0.05
let open_min = 1
let make_fall_min = 1
let make_rise_min = 1
let vcm_ns_max = 0
let k = 0
while k < 3
  let level = k*0.5
  let tfall = 300n + k*500n - 1n
  let trise = 50n + (k + 1)*500n - 1n

* sampling switch off: its gate falls below the input plus vt
  let th = level + vt
  meas tran ts when v(xs.gate)=$&th fall=1 td=$&tfall

* input gate off: trk below the input plus vt and trkb above the input minus vt, where each conducts
  let topen = ts - 1
  if level + vt < hi
    meas tran tn when v(xt.trk)=$&th fall=1 td=$&tfall
    let topen = tn
  end
  let tl = level - vt
  if tl > 0.05
    meas tran tp when v(xt.trkb)=$&tl rise=1 td=$&tfall
    if tp > topen
      let topen = tp
    end
  end
  let open = topen - ts
  if open < open_min
    let open_min = open
  end

* vcm gate on: cmt above vcm plus vt or cmb below vcm minus vt, whichever comes first
  let thn = vcommon + vt
  let thp = vcommon - vt
  meas tran tcn when v(xt.cmt)=$&thn rise=1 td=$&tfall
  meas tran tcp when v(xt.cmb)=$&thp fall=1 td=$&tfall
  let ton = tcn
  if tcp < ton
    let ton = tcp
  end
  let make = ton - topen
  if make < make_fall_min
    let make_fall_min = make
  end

* track start: the vcm gate off (the later of its two devices) before the input gate on (the earlier)
  meas tran tcnoff when v(xt.cmt)=$&thn fall=1 td=$&trise
  meas tran tcpoff when v(xt.cmb)=$&thp rise=1 td=$&trise
  let toff = tcnoff
  if tcpoff > toff
    let toff = tcpoff
  end
  let tin = trise + 1
  if level + vt < hi
    meas tran tnon when v(xt.trk)=$&th rise=1 td=$&trise
    let tin = tnon
  end
  if tl > 0.05
    meas tran tpon when v(xt.trkb)=$&tl fall=1 td=$&trise
    if tpon < tin
      let tin = tpon
    end
  end
  let make = tin - toff
  if make < make_rise_min
    let make_rise_min = make
  end

* C3 and C1 bottom plates back on vcm within 1 mV, from inputs of 0 and 1.0 V
  if k ne 1
    let tend = tfall + 150n
    let sign = 1
    if level < vcommon
      let sign = -1
    end
    let edge = vcommon + sign*1m
    foreach plate c3bot c1bot
      meas tran final find v($plate) at=$&tend
      if sign > 0
        meas tran tnear when v($plate)=$&edge fall=last from=$&tfall to=$&tend
      else
        meas tran tnear when v($plate)=$&edge rise=last from=$&tfall to=$&tend
      end
      let vcm_ns = (tnear - tfall - 1n)*1e9
      echo "$plate at vcm from $&level V after $&vcm_ns ns, ends at $&final V"
      if vcm_ns > vcm_ns_max
        let vcm_ns_max = vcm_ns
      end
    end
  end
  echo "level $&level V: input gate opens $&open s after the sampling switch"
  let k = k + 1
end

let open_ns = open_min*1e9
let make_fall_ns = make_fall_min*1e9
let make_rise_ns = make_rise_min*1e9
echo "open_after_sample_ns = $&open_ns"
echo "vcm_after_open_ns = $&make_fall_ns"
echo "input_after_vcm_ns = $&make_rise_ns"
echo "vcm_settle_ns = $&vcm_ns_max"
.endc
.end
