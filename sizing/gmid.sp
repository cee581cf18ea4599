gm/id, ft and on-resistance of sg13_lv_nmos and sg13_lv_pmos

.csparam vsupply={vdd}
vsup vdd 0 {vdd}
vgn gn 0 0 ac 1
egp gp vdd gn 0 -1

* nmos at vds = vdd/2, one gate sense source per length
vdn1 dn1 0 {vdd/2}
vdn2 dn2 0 {vdd/2}
vdn3 dn3 0 {vdd/2}
vdn4 dn4 0 {vdd/2}
vdn5 dn5 0 {vdd/2}
vsn1 gn gn1 0
vsn2 gn gn2 0
vsn3 gn gn3 0
vsn4 gn gn4 0
vsn5 gn gn5 0
xn1 dn1 gn1 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 dn2 gn2 0 0 sg13_lv_nmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3 dn3 gn3 0 0 sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4 dn4 gn4 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn5 dn5 gn5 0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pmos at vsd = vdd/2
vdp1 dp1 0 {vdd/2}
vdp2 dp2 0 {vdd/2}
vdp3 dp3 0 {vdd/2}
vdp4 dp4 0 {vdd/2}
vdp5 dp5 0 {vdd/2}
vsp1 gp gp1 0
vsp2 gp gp2 0
vsp3 gp gp3 0
vsp4 gp gp4 0
vsp5 gp gp5 0
xp1 dp1 gp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2 dp2 gp2 vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp3 dp3 gp3 vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp4 dp4 gp4 vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp5 dp5 gp5 vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* switches at |vds| = 10 mV
vrn1 rn1 0 10m
vrn2 rn2 0 10m
vrn3 rn3 0 10m
vrn4 rn4 0 10m
vrn5 rn5 0 10m
xr1 rn1 gn 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr2 rn2 gn 0 0 sg13_lv_nmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr3 rn3 gn 0 0 sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr4 rn4 gn 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr5 rn5 gn 0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
vrp1 vdd rp1 10m
vrp2 vdd rp2 10m
vrp3 vdd rp3 10m
vrp4 vdd rp4 10m
vrp5 vdd rp5 10m
xq1 rp1 gp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xq2 rp2 gp vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xq3 rp3 gp vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xq4 rp4 gp vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xq5 rp5 gp vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.control
set appendwrite
set wr_singlescale
set wr_vecnames
let step = 0.01
let count = floor(vsupply/step + 0.5) + 1
shell rm -f points.txt dc.txt
dc vgn 0 $&vsupply $&step
wrdata dc.txt i(vdn1) i(vdn2) i(vdn3) i(vdn4) i(vdn5) i(vdp1) i(vdp2) i(vdp3) i(vdp4) i(vdp5) i(vrn1) i(vrn2) i(vrn3) i(vrn4) i(vrn5) i(vrp1) i(vrp2) i(vrp3) i(vrp4) i(vrp5)
let idn = -i(vdn1)
let idp = i(vdp1)
meas dc idsat_n find idn at=$&vsupply
meas dc idsat_p find idp at=$&vsupply
let idsat_n_ua_per_um = idsat_n*1e6
let idsat_p_ua_per_um = idsat_p*1e6
echo "idsat_n_ua_per_um = $&idsat_n_ua_per_um"
echo "idsat_p_ua_per_um = $&idsat_p_ua_per_um"

setplot const
let k = 0
while k < count
  let vgate = k*step
  alter vgn dc = $&vgate
  ac lin 1 1e6 1e6
  let omega = 2*pi*1e6
  let vgs = vgate
  let gmn1 = real(i(vdn1))
  let gmn2 = real(i(vdn2))
  let gmn3 = real(i(vdn3))
  let gmn4 = real(i(vdn4))
  let gmn5 = real(i(vdn5))
  let cgn1 = imag(i(vsn1))/omega
  let cgn2 = imag(i(vsn2))/omega
  let cgn3 = imag(i(vsn3))/omega
  let cgn4 = imag(i(vsn4))/omega
  let cgn5 = imag(i(vsn5))/omega
  let gmp1 = real(i(vdp1))
  let gmp2 = real(i(vdp2))
  let gmp3 = real(i(vdp3))
  let gmp4 = real(i(vdp4))
  let gmp5 = real(i(vdp5))
  let cgp1 = imag(i(vsp1))/omega
  let cgp2 = imag(i(vsp2))/omega
  let cgp3 = imag(i(vsp3))/omega
  let cgp4 = imag(i(vsp4))/omega
  let cgp5 = imag(i(vsp5))/omega
  wrdata points.txt vgs gmn1 gmn2 gmn3 gmn4 gmn5 cgn1 cgn2 cgn3 cgn4 cgn5 gmp1 gmp2 gmp3 gmp4 gmp5 cgp1 cgp2 cgp3 cgp4 cgp5
  unset wr_vecnames
  destroy $curplot
  let k = k + 1
end
.endc
.end
