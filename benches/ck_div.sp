* ck_div bench: phase spacings, duty and reset state of the divide-by-two quadrature generator
* i/ib from kit inverters (INVx2, real edges) as ck_dly's output driver would give; each phase loaded
* with 9 fF (five rx_sa clock pins at ~1.5 fF plus wire, a stand-in until rx_sa exists). rst falls at 1 ns.
.include spice/ck_div.sp
.include build/kitcells/bench.sp
Vdd vdd 0 {vdd}
Vs s 0 pulse(0 {vdd} 0 25p 25p 100p 250p)
Vsb sb 0 pulse({vdd} 0 0 25p 25p 100p 250p)
Xdi 0 vdd s i INVx2_ASAP7_75t_R
Xdib 0 vdd sb ib INVx2_ASAP7_75t_R
Vr rst 0 pwl(0 {vdd} 1.01n {vdd} 1.03n 0)
Xdv i ib rst p0 p90 p180 p270 vddv 0 ck_div
Vmeas vdd vddv 0
C0 p0 0 {9f*cfac}
C1 p90 0 {9f*cfac}
C2 p180 0 {9f*cfac}
C3 p270 0 {9f*cfac}
.option rshunt=1e10
.tran 1p 5n
.control
run
let hv = v(vdd)[0]/2
meas tran tf0 when v(p0)=$&hv rise=1
meas tran tf1 when v(p90)=$&hv rise=1
meas tran tf2 when v(p180)=$&hv rise=1 td=$&tf1
meas tran tf3 when v(p270)=$&hv rise=1 td=$&tf2
meas tran t0 when v(p0)=$&hv rise=5
meas tran t1 when v(p90)=$&hv rise=5
meas tran t2 when v(p180)=$&hv rise=1 td=$&t1
meas tran t3 when v(p270)=$&hv rise=1 td=$&t2
meas tran t4 when v(p0)=$&hv rise=1 td=$&t3
meas tran f0 when v(p0)=$&hv fall=5
meas tran f1 when v(p90)=$&hv fall=5
meas tran idv avg i(Vmeas) from=3n to=5n
let s01 = (t1-t0)*1e12
let s12 = (t2-t1)*1e12
let s23 = (t3-t2)*1e12
let s30 = (t4-t3)*1e12
let e1 = abs(s01-125)
let e2 = abs(s12-125)
let e3 = abs(s23-125)
let e4 = abs(s30-125)
let emax = e1
if e2 gt emax
  let emax = e2
end
if e3 gt emax
  let emax = e3
end
if e4 gt emax
  let emax = e4
end
let duty0 = 100*(f0-t0)/(t4-t0)
let first = (tf1 gt tf0) and (tf2 gt tf1) and (tf3 gt tf2)
let pw = abs(idv)*v(vdd)[0]*1e6
let tlast = time[length(time)-1]*1e9
echo "div_s01_ps = $&s01"
echo "div_s12_ps = $&s12"
echo "div_s23_ps = $&s23"
echo "div_s30_ps = $&s30"
echo "div_phase_err_max_ps = $&emax"
echo "div_duty_p0_pct = $&duty0"
echo "div_p0_first_after_rst = $&first"
echo "div_power_uw = $&pw"
echo "div_tstop_ns = $&tlast"
.endc
