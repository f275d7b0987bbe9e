* clk_path bench: phase spacings p0->p90->p180->p270->p0, duty and phase error at the sampler clock pins
* The clock wires' receive ends as in benches/ck_rx.sp (source through 50 ohm, 200 fF pad, 50 ohm*rfac to
* vtt, 4 GHz, 35 ps edges, +-100 mV per wire). vbn and ibd from resistors and diode-connected NMOS
* (stand-ins for rx_bias). Delay code 32 (static). Each phase loaded with 9 fF (five rx_sa clock pins and
* wire, stand-in until rx_sa exists). rst falls at 1 ns.
.include spice/rx_bias.sp
.include spice/ck_rx.sp
.include spice/ck_dly.sp
.include spice/ck_div.sp
.include spice/pad.sp
.include spice/hier/clk_path.sp
.param off=0
Vdd vdd 0 {vdd}
Vtt vtt 0 {vdd/2}
Vsp sp 0 pulse({vdd/2-0.2} {vdd/2+0.2} 0 35p 35p 90p 250p)
Vsn sn 0 pulse({vdd/2+0.2} {vdd/2-0.2} 0 35p 35p 90p 250p)
Rsp sp inp 50
Rsn sn inn 50
Xpp inp vdd 0 pad
Xpn inn vdd 0 pad
Rtp inp vtt {50*rfac}
Rtn inn vtt {50*rfac}
Xbias vbn vbp ibd vdd 0 rx_bias                          $ the lane's own bias block (V/R)
Vr rst 0 pwl(0 {vdd} 1.01n {vdd} 1.03n 0)
Xck inp inn vbn ibd rst 0 0 0 0 0 vdd p0 p90 p180 p270 vdd 0 clk_path dvt_p={off/2} dvt_n={-off/2}
C0 p0 0 {9f*cfac}
C1 p90 0 {9f*cfac}
C2 p180 0 {9f*cfac}
C3 p270 0 {9f*cfac}
.save v(p0) v(p90) v(p180) v(p270) v(vdd) v(inp)
.option rshunt=1e10 method=gear
.tran 2p 8n
.control
set noaskquit
run
let hv = v(vdd)[0]/2
meas tran t0 when v(p0)=$&hv rise=10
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
