tx_sst: levels, pad edges, pulse response and power of the SST driver at the untrimmed code 32
.include spice/tx_sst.sp
.include spice/pad.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0
Vt vtt 0 {vdd/2}

* LEG INPUTS
* Levels per UI from 200 ps: -1 x6, +1 x6, -1 x6, +1/3 x6, -1/3 x6, -1 x6, one +1, -1 x6, (+1 -1) x4, -1 x2.
Va as 0 pwl(0 0 940p 0 960p {vdd} 1690p {vdd} 1710p 0 2440p 0 2460p {vdd} 3190p {vdd} 3210p 0 4690p 0 4710p {vdd} 4815p {vdd} 4835p 0 5565p 0 5585p {vdd} 5690p {vdd} 5710p 0 5815p 0 5835p {vdd} 5940p {vdd} 5960p 0 6065p 0 6085p {vdd} 6190p {vdd} 6210p 0 6315p 0 6335p {vdd} 6440p {vdd} 6460p 0)
Vb bs 0 pwl(0 0 940p 0 960p {vdd} 1690p {vdd} 1710p 0 3190p 0 3210p {vdd} 3940p {vdd} 3960p 0 4690p 0 4710p {vdd} 4815p {vdd} 4835p 0 5565p 0 5585p {vdd} 5690p {vdd} 5710p 0 5815p 0 5835p {vdd} 5940p {vdd} 5960p 0 6065p 0 6085p {vdd} 6190p {vdd} 6210p 0 6315p 0 6335p {vdd} 6440p {vdd} 6460p 0)
Rsa as a 100
Rsb bs b 100
Cw_a a 0 {cwire*cfac}
Cw_b b 0 {cwire*cfac}

* DRIVER AT CODE 32, PAD AND LINE
Xdut a b vss vss vss vss vss vdd vss vss vss vss vss vdd pad vdrv vss tx_sst
Xpad pad vdd vss pad
Rl pad vtt {50*rfac}

.control
set noaskquit
tran 1p 6.85n
let tstop = time[length(time)-1]
if tstop lt 6.84e-9
  echo "ERROR: tx_sst transient stopped early"
  quit 1
end
let vt = v(vdd)[0]/2
let vd = v(vdd)[0]
meas tran vp1 avg v(pad) from=1620p to=1700p
meas tran vm1 avg v(pad) from=2370p to=2450p
meas tran vp3 avg v(pad) from=3120p to=3200p
meas tran vm3 avg v(pad) from=3870p to=3950p
meas tran ip1 avg i(vdrv) from=1620p to=1700p
meas tran im1 avg i(vdrv) from=2370p to=2450p
meas tran ip3 avg i(vdrv) from=3120p to=3200p
meas tran im3 avg i(vdrv) from=3870p to=3950p
let x = 1000*(vp1 - vt)
echo "sst_lp1_mv = $&x"
let x = 1000*(vp3 - vt)
echo "sst_lp3_mv = $&x"
let x = 1000*(vm3 - vt)
echo "sst_lm3_mv = $&x"
let x = 1000*(vm1 - vt)
echo "sst_lm1_mv = $&x"
let vmid = (vp1 + vm1)/2
let third = (vp1 - vm1)/6
let ep = 100*((vp3 - vmid)/third - 1)
let em = 100*((vmid - vm3)/third - 1)
let emax = max(abs(ep), abs(em))
echo "sst_inner_err_p_pct = $&ep"
echo "sst_inner_err_m_pct = $&em"
echo "sst_inner_err_max_pct = $&emax"
let v20 = vm1 + 0.2*(vp1 - vm1)
let v80 = vm1 + 0.8*(vp1 - vm1)
let v50 = (vm1 + vp1)/2
meas tran tr20 when v(pad)=$&v20 rise=1 td=900p
meas tran tr80 when v(pad)=$&v80 rise=1 td=900p
meas tran tf80 when v(pad)=$&v80 fall=1 td=1650p
meas tran tf20 when v(pad)=$&v20 fall=1 td=1650p
meas tran ta50 when v(a)=$&vt rise=1 td=900p
meas tran tp50 when v(pad)=$&v50 rise=1 td=900p
let x = 1e12*(tr80 - tr20)
echo "sst_rise_ps = $&x"
let x = 1e12*(tf20 - tf80)
echo "sst_fall_ps = $&x"
let x = 1e12*(tp50 - ta50)
echo "sst_delay_ps = $&x"
* PULSE CURSORS
meas tran tap when v(a)=$&vt rise=1 td=4650p
let tc = tap + (tp50 - ta50) + 62.5e-12
let tc1 = tc + 125e-12
let tcm = tc - 125e-12
meas tran vh0 find v(pad) at=$&tc
meas tran vh1 find v(pad) at=$&tc1
meas tran vhm find v(pad) at=$&tcm
let x = 1000*(vh0 - vm1)
echo "sst_h0_mv = $&x"
let x = 1000*(vh1 - vm1)
echo "sst_h1_mv = $&x"
let x = 1000*(vhm - vm1)
echo "sst_hm1_mv = $&x"
let x = -1e6*ip1*vd
echo "sst_static_lp1_uw = $&x"
let x = -1e6*ip3*vd
echo "sst_static_lp3_uw = $&x"
let x = -1e6*im3*vd
echo "sst_static_lm3_uw = $&x"
let x = -1e6*im1*vd
echo "sst_static_lm1_uw = $&x"
meas tran itg avg i(vdrv) from=5625p to=6625p
let pst = -1e6*vd*(ip1 + im1)/2
let dyn = -1e6*itg*vd - pst
echo "sst_dyn_toggle_uw = $&dyn"
let x = dyn/2
echo "sst_dyn_random_uw = $&x"
.endc
.end
