clk_path bench: four phases at the sampler clock pins from the 4 GHz clock pair, one delay code
.include spice/rx_bias.sp
.include spice/ck_rx.sp
.include spice/ck_dly.sp
.include spice/ck_div.sp
.include spice/pad.sp
.include spice/rx_term.sp
.include spice/hier/clk_path.sp
.param code=32

* SUPPLIES
Vdd vdd 0 {vdd}
Vtt vtt 0 {vdd/2}

* CLOCK PAIR
* The source swings +-0.2 V behind 50 ohm, so each pin moves +-100 mV about vtt, as the clock pair
* arrives after the channel at ss. Both wires start at vtt, so ck_rx's AC coupling starts at its
* balanced operating point instead of settling for several 4 ns time constants.
Vsp sp 0 pwl(0 {vdd/2} 15p {vdd/2+0.2} 110p {vdd/2+0.2} 140p {vdd/2-0.2} 235p {vdd/2-0.2} 265p {vdd/2+0.2} r=15p)
Vsn sn 0 pwl(0 {vdd/2} 15p {vdd/2-0.2} 110p {vdd/2-0.2} 140p {vdd/2+0.2} 235p {vdd/2+0.2} 265p {vdd/2-0.2} r=15p)
Rsp sp ckp 50
Rsn sn ckn 50
Xpp ckp vdd 0 pad
Xpn ckn vdd 0 pad
Xtp ckp vtt vdd 0 rx_term
Xtn ckn vtt vdd 0 rx_term

* BIAS, RESET, CODE
Xbias vbn vbp ibd vdd 0 rx_bias
Vr rst 0 pwl(0 {vdd} 1.0n {vdd} 1.02n 0)
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}

Xck ckp ckn vbn ibd rst c0 c1 c2 c3 c4 c5 p0 p90 p180 p270 vdd 0 clk_path
* ck_rx's inputs are open at DC, so its keepers and the divider's closed latches have no preferred
* state in the operating point. These hints pick one; without them the ff operating point fails.
.nodeset v(xck.ck)=0.7 v(xck.ckb)=0 v(xck.dk)=0.7 v(xck.dkb)=0 v(xck.xdv.q1)=0 v(xck.xdv.q1b)=0.7 v(xck.xdv.q2)=0 v(xck.xdv.q2b)=0.7

* SAMPLER CLOCK PINS
* Five rx_sa clock pins a phase (0.7 fF each) and their wires. Capacitors, not gate-connected devices:
* a pmos with drain, source and bulk on vdd made the ff operating point singular.
Cl0 p0 0 {5*(0.7f+cwire)*cfac}
Cl1 p90 0 {5*(0.7f+cwire)*cfac}
Cl2 p180 0 {5*(0.7f+cwire)*cfac}
Cl3 p270 0 {5*(0.7f+cwire)*cfac}

* LOGIC CLOCK ROOTS
* As in the lane: one root buffer a phase, the routed wire from the logic's port to it (tt flow of the
* CI run of ac5957f, 0.145 fF/um) and one local wire from ck_div to the port.
Xr0 p0 vdd 0 ck_root
Xr1 p90 vdd 0 ck_root
Xr2 p180 vdd 0 ck_root
Xr3 p270 vdd 0 ck_root
Cr0 p0 0 {(3.49f+cwire)*cfac}
Cr1 p90 0 {(0.52f+cwire)*cfac}
Cr2 p180 0 {(1.04f+cwire)*cfac}
Cr3 p270 0 {(0.37f+cwire)*cfac}
Cd1 p90 0 {2.97f*cfac}                                 $ the lane's dummies that make up p0's longer route
Cd2 p180 0 {2.45f*cfac}
Cd3 p270 0 {3.12f*cfac}

* With mismatch seeds 3 to 5 the ff operating point at code 0 failed with a 10 Gohm shunt and
* converged with 1 Gohm, as the delay line's did at ss 0 C.
.option rshunt=1e9 method=gear maxord=2
.save v(vdd) v(ckp) v(ckn) v(p0) v(p90) v(p180) v(p270)
.tran 1p 6n

.control
* Without mismatch ck_rx's inverters and keepers rest on their balanced point, and the operating point is
* singular. A one-sigma threshold offset (7.07 mV) on side a's input inverter picks a side, as any draw
* does; 1 and 3 mV still failed at tt or ff.
alter @n.xck.xrx.nna[delvtrand] = 7.07m
alter @n.xck.xrx.npa[delvtrand] = 7.07m
run
let hv = v(vdd)[0]/2
meas tran tck when v(ckp)=v(ckn) rise=16
meas tran t0 when v(p0)=$&hv rise=1 td=$&tck
meas tran t1 when v(p90)=$&hv rise=1 td=$&t0
meas tran t2 when v(p180)=$&hv rise=1 td=$&t1
meas tran t3 when v(p270)=$&hv rise=1 td=$&t2
meas tran t4 when v(p0)=$&hv rise=1 td=$&t3
meas tran f0 when v(p0)=$&hv fall=1 td=$&t0
let s01 = (t1-t0)*1e12
let s12 = (t2-t1)*1e12
let s23 = (t3-t2)*1e12
let s30 = (t4-t3)*1e12
let e = vector(4)
let e[0] = abs(s01-125)
let e[1] = abs(s12-125)
let e[2] = abs(s23-125)
let e[3] = abs(s30-125)
let emax = vecmax(e)
let duty0 = 100*(f0-t0)/(t4-t0)
let tlast = time[length(time)-1]*1e9
echo "cp_s01_ps = $&s01"
echo "cp_s12_ps = $&s12"
echo "cp_s23_ps = $&s23"
echo "cp_s30_ps = $&s30"
echo "cp_phase_err_max_ps = $&emax"
echo "cp_duty_p0_pct = $&duty0"
echo "cp_tstop_ns = $&tlast"
.endc
