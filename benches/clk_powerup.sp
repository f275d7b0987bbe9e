clk_powerup bench: the clock path from a cold start, reset released after the bias wait
.include spice/rx_bias.sp
.include spice/ck_rx.sp
.include spice/ck_dly.sp
.include spice/ck_div.sp
.include spice/pad.sp
.include spice/rx_term.sp
.include spice/hier/clk_path.sp
.param trel=25n
.param early=0

* SUPPLIES
* vdd and vtt ramp from 0 in 200 ps; rx_bias, ck_rx's AC coupling and every decoupling capacitor start
* discharged, since the operating point is taken with both supplies at 0.
Vdd vdd 0 pwl(0 0 100p 0 300p {vdd})
Vtt vtt 0 pwl(0 0 100p 0 300p {vdd/2})

* CLOCK PAIR
* The far die is already running: the pair toggles from t = 0 about the far end's own vtt.
Vsp sp 0 pwl(0 {vdd/2} 15p {vdd/2+0.2} 110p {vdd/2+0.2} 140p {vdd/2-0.2} 235p {vdd/2-0.2} 265p {vdd/2+0.2} r=15p)
Vsn sn 0 pwl(0 {vdd/2} 15p {vdd/2-0.2} 110p {vdd/2-0.2} 140p {vdd/2+0.2} 235p {vdd/2+0.2} 265p {vdd/2-0.2} r=15p)
Rsp sp ckp 50
Rsn sn ckn 50
Xpp ckp vdd 0 pad
Xpn ckn vdd 0 pad
Xtp ckp vtt vdd 0 rx_term
Xtn ckn vtt vdd 0 rx_term

* BIAS, CODE, RESET
* rst follows vdd up and is held until trel, the end of the bias wait. With early=1 it is released at
* 1 ns instead, while the bias and ck_rx still settle, and a 2 ns reset pulse ends at trel.
Xbias vbn vbp ibd vdd 0 rx_bias
Vr rst 0 pwl(0 0 100p 0 300p {vdd} 1n {vdd} 1.02n {vdd*(1-early)} {trel-2n} {vdd*(1-early)} {trel-2n+20p} {vdd} {trel} {vdd} {trel+20p} 0)
Xck ckp ckn vbn ibd rst 0 0 0 0 0 0 p0 p90 p180 p270 vdd 0 clk_path

* SAMPLER CLOCK PINS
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

* LOGIC CLOCK ROOTS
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

.option rshunt=1e10 method=gear maxord=2
.tran 2p 32n

.control
run
let tend = time[length(time)-1]*1e9
echo "pu_tstop_ns = $&tend"
.endc
