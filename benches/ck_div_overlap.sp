ck_div_overlap bench: the divider with i and ib both high for ovl at every edge
.include spice/ck_div.sp
.include build/kitcells/bench.sp
.param ovl=0

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK
* s is shortened by ovl at both ends, so ib (its complement) overlaps i high by about ovl at each edge.
Vs s 0 pulse(0 {vdd} {20p+ovl} 25p 25p {100p-2*ovl} 250p)
Vsb sb 0 pulse({vdd} 0 20p 25p 25p 100p 250p)
Xdi 0 vdd sb i INVx2_ASAP7_75t_R
Xdib 0 vdd s ib INVx2_ASAP7_75t_R
Vr rst 0 pwl(0 {vdd} 1.01n {vdd} 1.03n 0)
Xdv i ib rst p0 p90 p180 p270 vdd 0 ck_div
Cl0 p0 0 {4f*cfac}
Cl1 p90 0 {4f*cfac}
Cl2 p180 0 {4f*cfac}
Cl3 p270 0 {4f*cfac}

.option rshunt=1e10 method=gear maxord=2
.tran 1p 5n

.control
* p0's period over its last four cycles, at overlaps of 0 to 40 ps: 500 ps while the divider divides.
let perr = vector(5)
let k = 0
foreach o 0 10p 20p 30p 40p
  alterparam ovl = $o
  reset
  run
  let hv = v(vdd)[0]/2
  meas tran ta when v(p0)=hv rise=4
  meas tran tb when v(p0)=hv rise=8
  let perr[k] = abs((tb-ta)/4 - 500p)*1e12
  let k = k + 1
end
let pmax = vecmax(perr)
let p30 = perr[3]
echo "div_ovl_period_err_max_ps = $&pmax"
echo "div_ovl30_period_err_ps = $&p30"
let tlast = time[length(time)-1]*1e9
echo "div_ovl_tstop_ns = $&tlast"
.endc
