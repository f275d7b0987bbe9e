clk_jump bench: the delay code moved from code_from to code_to while the forwarded clock runs
.include spice/rx_bias.sp
.include spice/ck_rx.sp
.include spice/ck_dly.sp
.include spice/ck_div.sp
.include spice/pad.sp
.include spice/rx_term.sp
.include spice/hier/clk_path.sp
.param code_from=63
.param code_to=21
.param step=64                  $ codes moved a word clock; 64 moves the whole way in one
.param tjump=4n
.param tword=2n
.param tskew=2p                 $ bit k switches k*tskew after bit 0

* SUPPLIES
Vdd vdd 0 {vdd}
Vtt vtt 0 {vdd/2}

* CLOCK PAIR
Vsp sp 0 pwl(0 {vdd/2} 15p {vdd/2+0.2} 110p {vdd/2+0.2} 140p {vdd/2-0.2} 235p {vdd/2-0.2} 265p {vdd/2+0.2} r=15p)
Vsn sn 0 pwl(0 {vdd/2} 15p {vdd/2-0.2} 110p {vdd/2-0.2} 140p {vdd/2+0.2} 235p {vdd/2+0.2} 265p {vdd/2-0.2} r=15p)
Rsp sp ckp 50
Rsn sn ckn 50
Xpp ckp vdd 0 pad
Xpn ckn vdd 0 pad
Xtp ckp vtt vdd 0 rx_term
Xtn ckn vtt vdd 0 rx_term

* BIAS AND RESET
* rst falls before the first clock edge can leave the delay line at any code. Every run then starts
* ck_div on the same clock edge, so a jump run and a run held at code_to differ in p0 phase only by
* pulses lost or gained at the jump.
Xbias vbn vbp ibd vdd 0 rx_bias
Vr rst 0 pwl(0 {vdd} 20p {vdd} 40p 0)

* CODE
* The word-clock flops hold code_from until tjump and then move the code by step every tword until it
* reaches code_to. Each flop output is a 5 ps RC edge from a stepped source.
.func code(t) {code_from + sgn(code_to - code_from)*min(abs(code_to - code_from), step*(floor((t - tjump)/tword) + 1))*u(t - tjump)}
.func bit(c, w) {floor(c/w) - 2*floor(c/(2*w))}
Bc0 c0s 0 v={vdd*bit(code(time), 1)}
Bc1 c1s 0 v={vdd*bit(code(time - tskew), 2)}
Bc2 c2s 0 v={vdd*bit(code(time - 2*tskew), 4)}
Bc3 c3s 0 v={vdd*bit(code(time - 3*tskew), 8)}
Bc4 c4s 0 v={vdd*bit(code(time - 4*tskew), 16)}
Bc5 c5s 0 v={vdd*bit(code(time - 5*tskew), 32)}
Rc0 c0s c0 500
Rc1 c1s c1 500
Rc2 c2s c2 500
Rc3 c3s c3 500
Rc4 c4s c4 500
Rc5 c5s c5 500
Cc0 c0 0 10f
Cc1 c1 0 10f
Cc2 c2 0 10f
Cc3 c3 0 10f
Cc4 c4 0 10f
Cc5 c5 0 10f

Xck ckp ckn vbn ibd rst c0 c1 c2 c3 c4 c5 p0 p90 p180 p270 vdd 0 clk_path
* Same operating-point hints as the clock-path bench: ck_rx and the closed divider latches have no
* preferred state at DC.
.nodeset v(xck.ck)=0.7 v(xck.ckb)=0 v(xck.dk)=0.7 v(xck.dkb)=0 v(xck.xdv.q1)=0 v(xck.xdv.q1b)=0.7 v(xck.xdv.q2)=0 v(xck.xdv.q2b)=0.7

* SAMPLER CLOCK PINS
Cl0 p0 0 {5*(0.7f+cwire)*cfac}
Cl1 p90 0 {5*(0.7f+cwire)*cfac}
Cl2 p180 0 {5*(0.7f+cwire)*cfac}
Cl3 p270 0 {5*(0.7f+cwire)*cfac}

* LOGIC CLOCK ROOTS
Xr0 p0 vdd 0 ck_root
Xr1 p90 vdd 0 ck_root
Xr2 p180 vdd 0 ck_root
Xr3 p270 vdd 0 ck_root
Cr0 p0 0 {(3.49f+cwire)*cfac}
Cr1 p90 0 {(0.52f+cwire)*cfac}
Cr2 p180 0 {(1.04f+cwire)*cfac}
Cr3 p270 0 {(0.37f+cwire)*cfac}
Cd1 p90 0 {2.97f*cfac}
Cd2 p180 0 {2.45f*cfac}
Cd3 p270 0 {3.12f*cfac}

.option rshunt=1e9 method=gear maxord=2
.save v(vdd) v(ckp) v(ckn) v(rst) v(xck.dk) v(p0) v(p90) v(p180) v(p270)
.tran 1p 10n
.csparam t_after={tjump+3n}

.control
run
let hv = v(vdd)[0]/2
meas tran tdk when v(xck.dk)=$&hv cross=1
meas tran tp0 when v(p0)=$&hv rise=1 td=$&t_after
let phase_ps = (tp0 - 500p*floor(tp0/500p))*1e12
let tdk_ps = tdk*1e12
let tlast = time[length(time)-1]*1e9
echo "cj_first_dk_ps = $&tdk_ps"
echo "cj_p0_phase_ps = $&phase_ps"
echo "cj_tstop_ns = $&tlast"
.endc
