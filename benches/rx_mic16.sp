rx_mic16 bench: DC gain, peaking, zero, -3 dB frequency, R8 common-mode scan and output edge of the 16 GBd MICs
.include spice/rx_mic16_ab.sp
.include spice/rx_mic16_avg.sp
.include spice/rx_mic16_mean.sp
.include spice/rx_bias.sp
.include spice/rx_term.sp
.include spice/pad.sp

* A source offset x gives x/kin at the pin (50 ohm source into pad and termination), so the
* deck measures kin and scales the sources to put the wanted levels on the pins.
.param kin = {(50 + 50*rfac)/(50*rfac)}
.param vstep = {0.1*2/3}
.param csa = 0.645f
Vdd vdd 0 {vdd}
Vdab vdab 0 {vdd}
Vdavg vdavg 0 {vdd}
Vdmean vdmean 0 {vdd}
* vtt regulator behind its output resistance, with the on-die decoupling
Vtt vtt_reg 0 {vdd/2}
Rtt vtt_reg vtt {0.5*rfac}
Ctt vtt 0 {200p*cfac}

* PINS
* Each MIC has pins of its own. The plus inputs take +1/2 and the minus inputs -1/2 of the
* differential input, so every MIC sees the same d. In the transient d steps from -2/3 to +2/3 of
* the 0.1 V outer level at 100 ps.
Vab_a sab_a vtt dc 0 ac +0.5 pwl(0 {-kin*vstep/2} 100p {-kin*vstep/2} 115p {kin*vstep/2})
Vab_b sab_b vtt dc 0 ac -0.5 pwl(0 {kin*vstep/2} 100p {kin*vstep/2} 115p {-kin*vstep/2})
Vavg_a savg_a vtt dc 0 ac +0.5 pwl(0 {-kin*vstep/2} 100p {-kin*vstep/2} 115p {kin*vstep/2})
Vavg_b savg_b vtt dc 0 ac +0.5 pwl(0 {-kin*vstep/2} 100p {-kin*vstep/2} 115p {kin*vstep/2})
Vavg_c savg_c vtt dc 0 ac -0.5 pwl(0 {kin*vstep/2} 100p {kin*vstep/2} 115p {-kin*vstep/2})
Vmean_a smean_a vtt dc 0 ac +0.5 pwl(0 {-kin*vstep/2} 100p {-kin*vstep/2} 115p {kin*vstep/2})
Vmean_b smean_b vtt dc 0 ac +0.5 pwl(0 {-kin*vstep/2} 100p {-kin*vstep/2} 115p {kin*vstep/2})
Vmean_c smean_c vtt dc 0 ac +0.5 pwl(0 {-kin*vstep/2} 100p {-kin*vstep/2} 115p {kin*vstep/2})
Vmean_d smean_d vtt dc 0 ac -0.5 pwl(0 {kin*vstep/2} 100p {kin*vstep/2} 115p {-kin*vstep/2})
Vmean_e smean_e vtt dc 0 ac -0.5 pwl(0 {kin*vstep/2} 100p {kin*vstep/2} 115p {-kin*vstep/2})
Vmean_f smean_f vtt dc 0 ac -0.5 pwl(0 {kin*vstep/2} 100p {kin*vstep/2} 115p {-kin*vstep/2})
Rab_a sab_a ab_a 50
Rab_b sab_b ab_b 50
Ravg_a savg_a avg_a 50
Ravg_b savg_b avg_b 50
Ravg_c savg_c avg_c 50
Rmean_a smean_a mean_a 50
Rmean_b smean_b mean_b 50
Rmean_c smean_c mean_c 50
Rmean_d smean_d mean_d 50
Rmean_e smean_e mean_e 50
Rmean_f smean_f mean_f 50
Xpab_a ab_a vdd 0 pad
Xpab_b ab_b vdd 0 pad
Xpavg_a avg_a vdd 0 pad
Xpavg_b avg_b vdd 0 pad
Xpavg_c avg_c vdd 0 pad
Xpmean_a mean_a vdd 0 pad
Xpmean_b mean_b vdd 0 pad
Xpmean_c mean_c vdd 0 pad
Xpmean_d mean_d vdd 0 pad
Xpmean_e mean_e vdd 0 pad
Xpmean_f mean_f vdd 0 pad
Xtab_a ab_a vtt vdd 0 rx_term
Xtab_b ab_b vtt vdd 0 rx_term
Xtavg_a avg_a vtt vdd 0 rx_term
Xtavg_b avg_b vtt vdd 0 rx_term
Xtavg_c avg_c vtt vdd 0 rx_term
Xtmean_a mean_a vtt vdd 0 rx_term
Xtmean_b mean_b vtt vdd 0 rx_term
Xtmean_c mean_c vtt vdd 0 rx_term
Xtmean_d mean_d vtt vdd 0 rx_term
Xtmean_e mean_e vtt vdd 0 rx_term
Xtmean_f mean_f vtt vdd 0 rx_term

* BIAS AND THE BLOCKS
Xbias vbn vbp ibd vdd 0 rx_bias
* The a inputs take their gate current through a 0 V source, so the ac reads each MIC's own load on a pin.
Vgab ab_a ab_ga 0
Vgavg avg_a avg_ga 0
Vgmean mean_a mean_ga 0
Xab ab_ga ab_b vbn ab_op ab_on vdab 0 rx_mic16_ab
Xavg avg_ga avg_b avg_c vbn avg_op avg_on vdavg 0 rx_mic16_avg
Xmean mean_ga mean_b mean_c mean_d mean_e mean_f vbn mean_op mean_on vdmean 0 rx_mic16_mean

* LOAD
* Eight rx_sa inputs a side (0.645 fF each with the neutralising dummy; device capacitance, so not
* scaled by cfac) and one wire load for each sampler's branch of the route.
Clab_p ab_op 0 {8*csa}
Clab_n ab_on 0 {8*csa}
Clavg_p avg_op 0 {8*csa}
Clavg_n avg_on 0 {8*csa}
Clmean_p mean_op 0 {8*csa}
Clmean_n mean_on 0 {8*csa}
Crab_p ab_op 0 {8*cwire*cfac}
Crab_n ab_on 0 {8*cwire*cfac}
Cravg_p avg_op 0 {8*cwire*cfac}
Cravg_n avg_on 0 {8*cwire*cfac}
Crmean_p mean_op 0 {8*cwire*cfac}
Crmean_n mean_on 0 {8*cwire*cfac}

.control
set noaskquit
set plus = ( vab_a vavg_a vavg_b vmean_a vmean_b vmean_c )
set minus = ( vab_b vavg_c vmean_d vmean_e vmean_f )

* SOURCE DIVIDER
* pin offset = source offset / kin
alter vab_a dc = 0.1
op
let kin = 0.1/(v(ab_a)-v(vtt))
set kin = "$&kin"
alter vab_a dc = 0

* R8 SCAN OVER THE INPUT COMMON MODE (OP)
* Gain is the slope between d = +5 mV and d = -5 mV; the output common mode is their mean. Each op
* makes a plot of its own, so results are carried in variables.
foreach dcm 0 -0.1 0.1
  let x = $kin*($dcm + 0.0025)
  foreach src $plus
    alter $src dc = $&x
  end
  let x = $kin*($dcm - 0.0025)
  foreach src $minus
    alter $src dc = $&x
  end
  op
  let x = v(ab_a) - v(ab_b)
  set dab1 = "$&x"
  let x = v(ab_op) - v(ab_on)
  set oab1 = "$&x"
  let x = v(ab_op) + v(ab_on)
  set cab1 = "$&x"
  let x = (v(avg_a) + v(avg_b))/2 - v(avg_c)
  set davg1 = "$&x"
  let x = v(avg_op) - v(avg_on)
  set oavg1 = "$&x"
  let x = v(avg_op) + v(avg_on)
  set cavg1 = "$&x"
  let x = (v(mean_a) + v(mean_b) + v(mean_c) - v(mean_d) - v(mean_e) - v(mean_f))/3
  set dmean1 = "$&x"
  let x = v(mean_op) - v(mean_on)
  set omean1 = "$&x"
  let x = v(mean_op) + v(mean_on)
  set cmean1 = "$&x"
  let x = 1000*((v(ab_a) + v(ab_b))/2 - v(vtt))
  set icm = "$&x"
  let x = 1000*v(xab.s)
  set tab = "$&x"
  let x = 1000*v(xavg.s)
  set tavg = "$&x"
  let x = 1000*v(xmean.s)
  set tmean = "$&x"
  if $dcm = 0
    let x = -1e6*i(vdab)*v(vdab)
    set pab = "$&x"
    let x = -1e6*i(vdavg)*v(vdavg)
    set pavg = "$&x"
    let x = -1e6*i(vdmean)*v(vdmean)
    set pmean = "$&x"
  end
  let x = $kin*($dcm - 0.0025)
  foreach src $plus
    alter $src dc = $&x
  end
  let x = $kin*($dcm + 0.0025)
  foreach src $minus
    alter $src dc = $&x
  end
  op
  let gab = (($oab1) - (v(ab_op) - v(ab_on)))/(($dab1) - (v(ab_a) - v(ab_b)))
  let mab = 1000*(($cab1) + v(ab_op) + v(ab_on))/4
  let gavg = (($oavg1) - (v(avg_op) - v(avg_on)))/(($davg1) - ((v(avg_a) + v(avg_b))/2 - v(avg_c)))
  let mavg = 1000*(($cavg1) + v(avg_op) + v(avg_on))/4
  let gmean = (($omean1) - (v(mean_op) - v(mean_on)))/(($dmean1) - (v(mean_a) + v(mean_b) + v(mean_c) - v(mean_d) - v(mean_e) - v(mean_f))/3)
  let mmean = 1000*(($cmean1) + v(mean_op) + v(mean_on))/4
  echo "scan: input cm vtt + $icm mV: gain ab $&gab avg $&gavg mean $&gmean, output cm ab $&mab avg $&mavg mean $&mmean mV, tail node ab $tab avg $tavg mean $tmean mV"
  if $dcm = 0
    set gab_mid = "$&gab"
    set gavg_mid = "$&gavg"
    set gmean_mid = "$&gmean"
    set mab_mid = "$&mab"
    set mavg_mid = "$&mavg"
    set mmean_mid = "$&mmean"
  end
  if $dcm < 0
    set gab_lo = "$&gab"
    set gavg_lo = "$&gavg"
    set gmean_lo = "$&gmean"
    set mab_lo = "$&mab"
    set mavg_lo = "$&mavg"
    set mmean_lo = "$&mmean"
  end
  if $dcm > 0
    set gab_hi = "$&gab"
    set gavg_hi = "$&gavg"
    set gmean_hi = "$&gmean"
    set mab_hi = "$&mab"
    set mavg_hi = "$&mavg"
    set mmean_hi = "$&mmean"
  end
end

* AC AT INPUT COMMON MODE VTT
* The degeneration's own pole is read on the source nodes: v(s1, s2)/d = gm Rs/(1 + gm Rs) at DC and
* falls 3 dB at the second pole f_p2, so the zero is f_p2/(1 + gm Rs).
foreach src $plus
  alter $src dc = 0
end
foreach src $minus
  alter $src dc = 0
end
ac dec 50 1e8 1e11
let hab = vdb(ab_op,ab_on) - db(v(ab_a) - v(ab_b))
let havg = vdb(avg_op,avg_on) - db((v(avg_a) + v(avg_b))/2 - v(avg_c))
let hmean = vdb(mean_op,mean_on) - db((v(mean_a) + v(mean_b) + v(mean_c) - v(mean_d) - v(mean_e) - v(mean_f))/3)
let sab = vdb(xab.s1,xab.s2) - db(v(ab_a) - v(ab_b))
let savg = vdb(xavg.s1,xavg.s2) - db((v(avg_a) + v(avg_b))/2 - v(avg_c))
let smean = vdb(xmean.s1,xmean.s2) - db((v(mean_a) + v(mean_b) + v(mean_c) - v(mean_d) - v(mean_e) - v(mean_f))/3)
* Each a input's capacitance under its MIC's differential drive; in the lane w0 carries all three.
let cab = imag(i(vgab)/v(ab_a))/(2*pi*frequency)
let cavg = imag(i(vgavg)/v(avg_a))/(2*pi*frequency)
let cmean = imag(i(vgmean)/v(mean_a))/(2*pi*frequency)
meas ac cinab find cab at=4e9
meas ac cinavg find cavg at=4e9
meas ac cinmean find cmean at=4e9
let hab0 = hab[0]
let havg0 = havg[0]
let hmean0 = hmean[0]
let sab0 = sab[0]
let savg0 = savg[0]
let smean0 = smean[0]
meas ac f3ab when hab = 'hab0-3' fall=1
meas ac f3avg when havg = 'havg0-3' fall=1
meas ac f3mean when hmean = 'hmean0-3' fall=1
meas ac fpab when sab = 'sab0-3' fall=1
meas ac fpavg when savg = 'savg0-3' fall=1
meas ac fpmean when smean = 'smean0-3' fall=1
let pkab = vecmax(real(hab)) - hab0
let pkavg = vecmax(real(havg)) - havg0
let pkmean = vecmax(real(hmean)) - hmean0
let rab = 10^(real(sab0)/20)
let ravg = 10^(real(savg0)/20)
let rmean = 10^(real(smean0)/20)
let x = f3ab/1e9
set bwab = "$&x"
echo "ab_bw_ghz = $&x"
let x = real(pkab)
echo "ab_peaking_db = $&x"
let x = fpab*(1 - rab)/1e9
echo "ab_zero_ghz = $&x"
let x = fpab/1e9
echo "ab_pole2_ghz = $&x"
let x = 2*rab/(1 - rab)
echo "ab_gm_rs = $&x"
let x = cinab*1e15
echo "ab_cin_a_4g_ff = $&x"
let x = f3avg/1e9
set bwavg = "$&x"
echo "avg_bw_ghz = $&x"
let x = real(pkavg)
echo "avg_peaking_db = $&x"
let x = fpavg*(1 - ravg)/1e9
echo "avg_zero_ghz = $&x"
let x = fpavg/1e9
echo "avg_pole2_ghz = $&x"
let x = 2*ravg/(1 - ravg)
echo "avg_gm_rs = $&x"
let x = cinavg*1e15
echo "avg_cin_a_4g_ff = $&x"
let x = f3mean/1e9
set bwmean = "$&x"
echo "mean_bw_ghz = $&x"
let x = real(pkmean)
echo "mean_peaking_db = $&x"
let x = fpmean*(1 - rmean)/1e9
echo "mean_zero_ghz = $&x"
let x = fpmean/1e9
echo "mean_pole2_ghz = $&x"
let x = 2*rmean/(1 - rmean)
echo "mean_gm_rs = $&x"
let x = cinmean*1e15
echo "mean_cin_a_4g_ff = $&x"
let x = (cinab + cinavg + cinmean)*1e15
echo "cin_w0_4g_ff = $&x"

* STEP
* d from -2/3 to +2/3 of the outer level; the 20-80 % edge of each output against its settled value
tran 0.5p 500p
let tend = time[length(time)-1]
let oab = v(ab_op) - v(ab_on)
let oavg = v(avg_op) - v(avg_on)
let omean = v(mean_op) - v(mean_on)
meas tran iab find oab at=95p
meas tran fab find oab at=495p
meas tran iavg find oavg at=95p
meas tran favg find oavg at=495p
meas tran imean find omean at=95p
meas tran fmean find omean at=495p
let l20 = iab + 0.2*(fab - iab)
let l80 = iab + 0.8*(fab - iab)
meas tran t20ab when oab = $&l20 cross=1
meas tran t80ab when oab = $&l80 cross=1
let l20 = iavg + 0.2*(favg - iavg)
let l80 = iavg + 0.8*(favg - iavg)
meas tran t20avg when oavg = $&l20 cross=1
meas tran t80avg when oavg = $&l80 cross=1
let l20 = imean + 0.2*(fmean - imean)
let l80 = imean + 0.8*(fmean - imean)
meas tran t20mean when omean = $&l20 cross=1
meas tran t80mean when omean = $&l80 cross=1
meas tran pkab max oab from=100p to=495p
meas tran pkavg max oavg from=100p to=495p
meas tran pkmean max omean from=100p to=495p
let x = 1e12*(t80ab - t20ab)
echo "ab_edge_ps = $&x"
let x = 100*(pkab - fab)/(fab - iab)
echo "ab_overshoot_pct = $&x"
let x = 1e12*(t80avg - t20avg)
echo "avg_edge_ps = $&x"
let x = 100*(pkavg - favg)/(favg - iavg)
echo "avg_overshoot_pct = $&x"
let x = 1e12*(t80mean - t20mean)
echo "mean_edge_ps = $&x"
let x = 100*(pkmean - fmean)/(fmean - imean)
echo "mean_overshoot_pct = $&x"
echo "tend = $&tend"

* DC FIGURES
let x = $gab_mid
echo "ab_gain = $&x"
let x = $gab_lo
echo "ab_gain_cmlo = $&x"
let x = $gab_hi
echo "ab_gain_cmhi = $&x"
let x = $mab_mid
echo "ab_ocm_mv = $&x"
let x = ($mab_lo) - ($mab_mid)
echo "ab_ocm_shift_cmlo_mv = $&x"
let x = ($mab_hi) - ($mab_mid)
echo "ab_ocm_shift_cmhi_mv = $&x"
let x = $pab
echo "ab_power_uw = $&x"
let x = $gavg_mid
echo "avg_gain = $&x"
let x = $gavg_lo
echo "avg_gain_cmlo = $&x"
let x = $gavg_hi
echo "avg_gain_cmhi = $&x"
let x = $mavg_mid
echo "avg_ocm_mv = $&x"
let x = ($mavg_lo) - ($mavg_mid)
echo "avg_ocm_shift_cmlo_mv = $&x"
let x = ($mavg_hi) - ($mavg_mid)
echo "avg_ocm_shift_cmhi_mv = $&x"
let x = $pavg
echo "avg_power_uw = $&x"
let x = $gmean_mid
echo "mean_gain = $&x"
let x = $gmean_lo
echo "mean_gain_cmlo = $&x"
let x = $gmean_hi
echo "mean_gain_cmhi = $&x"
let x = $mmean_mid
echo "mean_ocm_mv = $&x"
let x = ($mmean_lo) - ($mmean_mid)
echo "mean_ocm_shift_cmlo_mv = $&x"
let x = ($mmean_hi) - ($mmean_mid)
echo "mean_ocm_shift_cmhi_mv = $&x"
let x = $pmean
echo "mean_power_uw = $&x"

* BUDGET
* -3 dB bandwidth >= 11 GHz, gain >= 1.5 at vtt and vtt +-100 mV, output common mode within +-30 mV
let ok = (tend ge 499e-12)
let ok = ok & ($bwab ge 11)
let ok = ok & ($gab_mid ge 1.5) & ($gab_lo ge 1.5) & ($gab_hi ge 1.5)
let ok = ok & (abs(($mab_lo) - ($mab_mid)) le 30) & (abs(($mab_hi) - ($mab_mid)) le 30)
let ok = ok & ($bwavg ge 11)
let ok = ok & ($gavg_mid ge 1.5) & ($gavg_lo ge 1.5) & ($gavg_hi ge 1.5)
let ok = ok & (abs(($mavg_lo) - ($mavg_mid)) le 30) & (abs(($mavg_hi) - ($mavg_mid)) le 30)
let ok = ok & ($bwmean ge 11)
let ok = ok & ($gmean_mid ge 1.5) & ($gmean_lo ge 1.5) & ($gmean_hi ge 1.5)
let ok = ok & (abs(($mmean_lo) - ($mmean_mid)) le 30) & (abs(($mmean_hi) - ($mmean_mid)) le 30)
echo "mic16_budget_met = $&ok"
.endc
.end
