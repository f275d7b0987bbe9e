ck_div bench: phase spacings, duty and reset state of the divider, clocked by ck_dly's own outputs
.include spice/rx_bias.sp
.include spice/ck_dly.sp
.include spice/ck_div.sp
.include build/kitcells/bench.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vmeas vdd vddv 0
Xbias vbn vbp ibd vdd 0 rx_bias

* CLOCK
* Kit inverters give i/ib real edges; ck_dly at code 0 then drives the divider as in the lane.
Vs s 0 pulse(0 {vdd} 20p 25p 25p 100p 250p)
Vsb sb 0 pulse({vdd} 0 20p 25p 25p 100p 250p)
Xdi 0 vdd sb i INVx2_ASAP7_75t_R
Xdib 0 vdd s ib INVx2_ASAP7_75t_R
Xdl i ib ibd 0 0 0 0 0 0 dk dkb vdd 0 ck_dly
Vr rst 0 pwl(0 {vdd} 1.01n {vdd} 1.03n 0)
Xdv dk dkb rst p0 p90 p180 p270 vddv 0 ck_div

* SAMPLER CLOCK PINS
* Five rx_sa clock pins a phase as gates: a 6-fin nmos tail and 2+2+1+1 pmos precharge fins each.
Nl0n 0 p0 0 0 nmos_slvt l=20n nfin=30
Nl0p vdd p0 vdd vdd pmos_slvt l=20n nfin=30
Nl1n 0 p90 0 0 nmos_slvt l=20n nfin=30
Nl1p vdd p90 vdd vdd pmos_slvt l=20n nfin=30
Nl2n 0 p180 0 0 nmos_slvt l=20n nfin=30
Nl2p vdd p180 vdd vdd pmos_slvt l=20n nfin=30
Nl3n 0 p270 0 0 nmos_slvt l=20n nfin=30
Nl3p vdd p270 vdd vdd pmos_slvt l=20n nfin=30
Cl0 p0 0 {5*cwire*cfac}
Cl1 p90 0 {5*cwire*cfac}
Cl2 p180 0 {5*cwire*cfac}
Cl3 p270 0 {5*cwire*cfac}

.option rshunt=1e10 method=gear maxord=2
.tran 1p 5n

.control
run
let hv = v(vdd)[0]/2
meas tran tr0 when v(rst)=$&hv fall=1
meas tran tf0 when v(p0)=$&hv rise=1 td=$&tr0
meas tran tf1 when v(p90)=$&hv rise=1 td=$&tr0
meas tran tf2 when v(p180)=$&hv rise=1 td=$&tf1
meas tran tf3 when v(p270)=$&hv rise=1 td=$&tf2
meas tran t0 when v(p0)=$&hv rise=5
meas tran t1 when v(p90)=$&hv rise=1 td=$&t0
meas tran t2 when v(p180)=$&hv rise=1 td=$&t1
meas tran t3 when v(p270)=$&hv rise=1 td=$&t2
meas tran t4 when v(p0)=$&hv rise=1 td=$&t3
meas tran f0 when v(p0)=$&hv fall=1 td=$&t0
meas tran idv avg i(Vmeas) from=3n to=5n
let s = vector(4)
let s[0] = (t1-t0)*1e12
let s[1] = (t2-t1)*1e12
let s[2] = (t3-t2)*1e12
let s[3] = (t4-t3)*1e12
let s01 = s[0]
let s12 = s[1]
let s23 = s[2]
let s30 = s[3]
let emax = vecmax(abs(s - 125))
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
