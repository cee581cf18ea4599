dac unit array alone, top-plate parasitic and bit weights at 1 MHz
xdut top c7 c6 c5 c4 c3 c2 c1 c0 cl vss dac_unit_array

vtop top 0 dc 0 ac 0
vc7 c7 0 dc 0 ac 0
vc6 c6 0 dc 0 ac 0
vc5 c5 0 dc 0 ac 0
vc4 c4 0 dc 0 ac 0
vc3 c3 0 dc 0 ac 0
vc2 c2 0 dc 0 ac 0
vc1 c1 0 dc 0 ac 0
vc0 c0 0 dc 0 ac 0
vcl cl 0 dc 0 ac 0
vvss vss 0 dc 0

.control
set numdgt = 12

* each bit alone against a grounded top plate
foreach bit c7 c6 c5 c4 c3 c2 c1 c0 cl
  alter v$bit acmag = 1
  ac lin 1 1meg 1meg
  let femtofarads = abs(imag(i(vtop)))/(2*pi*1e6)*1e15
  set ff_$bit = "$&femtofarads"
  alter v$bit acmag = 0
end

* top plate and every bottom plate moved together leave only the charge to vss
foreach source vtop vc7 vc6 vc5 vc4 vc3 vc2 vc1 vc0 vcl
  alter $source acmag = 1
end
ac lin 1 1meg 1meg
let cp_ff = abs(imag(i(vtop)))/(2*pi*1e6)*1e15

let weights = vector(9)
let weights[0] = $ff_c7
let weights[1] = $ff_c6
let weights[2] = $ff_c5
let weights[3] = $ff_c4
let weights[4] = $ff_c3
let weights[5] = $ff_c2
let weights[6] = $ff_c1
let weights[7] = $ff_c0
let weights[8] = $ff_cl
let units = vector(9)
let units[0] = 128
let units[1] = 64
let units[2] = 32
let units[3] = 16
let units[4] = 8
let units[5] = 4
let units[6] = 2
let units[7] = 1
let units[8] = 1
let array_ff = mean(weights)*length(weights)
let cp_pct = 100*cp_ff/array_ff
let unit_ff = array_ff/256
let deviation_pct = 100*abs(weights/(units*unit_ff) - 1)
let worst_weight_pct = vecmax(deviation_pct)

echo "cp_ff = $&cp_ff"
echo "cp_pct = $&cp_pct"
echo "array_ff = $&array_ff"
echo "unit_ff = $&unit_ff"
echo "worst_weight_pct = $&worst_weight_pct"
* each bit against C0
let index = 0
foreach bit c7 c6 c5 c4 c3 c2 c1 c0 cl
  let ratio = weights[index]/weights[7]
  echo "ratio_$bit = $&ratio"
  let index = index + 1
end
.endc
.end
