rx_mic_avg bench: gain, -3 dB bandwidth, output common mode, R8 common-mode scan and codeword classes
.include spice/rx_mic_avg.sp
.include spice/rx_bias.sp
.include spice/rx_term.sp
.include spice/pad.sp
.include spice/rx_sa.sp
.include build/kitcells/bench.sp

* A source offset x gives x/kin at the pin (50 ohm source into pad and termination), so the
* deck measures kin and scales the sources to put the wanted levels on the pins.
.param kin = {(50 + 50*rfac)/(50*rfac)}
.param vo = 0.1
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}
* vtt regulator behind its output resistance, with the on-die decoupling
Vtt vtt_reg 0 {vdd/2}
Rtt vtt_reg vtt {0.5*rfac}
Ctt vtt 0 {200p*cfac}

* WIRES
* UI k spans 57.5p + k*125p (20 ps edges); codewords (s0 s1 s2 s3 s4) by UI:
*   (1,-1,1,1,-1) (1,-1,1,1,-1) (1,1,-1,-1,-1) (-1,1,1,-1,1) (-1,-1,-1,1,1) (1,1,1,1,1) (-1,-1,-1,-1,-1) (1,1,-1,1,1)
Va sa vtt dc 0 ac +0.5 pwl(0 {kin*vo*(0)} 37.5p {kin*vo*(0)} 57.5p {kin*vo*(1/3)}
+ 182.5p {kin*vo*(1/3)} 202.5p {kin*vo*(1/3)} 307.5p {kin*vo*(1/3)} 327.5p {kin*vo*(-1/3)}
+ 432.5p {kin*vo*(-1/3)} 452.5p {kin*vo*(1/3)} 557.5p {kin*vo*(1/3)} 577.5p {kin*vo*(-1/3)}
+ 682.5p {kin*vo*(-1/3)} 702.5p {kin*vo*(1)} 807.5p {kin*vo*(1)} 827.5p {kin*vo*(-1)}
+ 932.5p {kin*vo*(-1)} 952.5p {kin*vo*(1/3)})
Vb sb vtt dc 0 ac +0.5 pwl(0 {kin*vo*(0)} 37.5p {kin*vo*(0)} 57.5p {kin*vo*(-1/3)}
+ 182.5p {kin*vo*(-1/3)} 202.5p {kin*vo*(-1/3)} 307.5p {kin*vo*(-1/3)} 327.5p {kin*vo*(-1)}
+ 432.5p {kin*vo*(-1)} 452.5p {kin*vo*(1)} 557.5p {kin*vo*(1)} 577.5p {kin*vo*(1/3)}
+ 682.5p {kin*vo*(1/3)} 702.5p {kin*vo*(1/3)} 807.5p {kin*vo*(1/3)} 827.5p {kin*vo*(-1/3)}
+ 932.5p {kin*vo*(-1/3)} 952.5p {kin*vo*(-1/3)})
Vc sc vtt dc 0 ac -1 pwl(0 {kin*vo*(0)} 37.5p {kin*vo*(0)} 57.5p {kin*vo*(-1)} 182.5p {kin*vo*(-1)}
+ 202.5p {kin*vo*(-1)} 307.5p {kin*vo*(-1)} 327.5p {kin*vo*(1/3)} 432.5p {kin*vo*(1/3)}
+ 452.5p {kin*vo*(-1/3)} 557.5p {kin*vo*(-1/3)} 577.5p {kin*vo*(1)} 682.5p {kin*vo*(1)}
+ 702.5p {kin*vo*(-1/3)} 807.5p {kin*vo*(-1/3)} 827.5p {kin*vo*(1/3)} 932.5p {kin*vo*(1/3)}
+ 952.5p {kin*vo*(1)})
Rsa sa a 50
Rsb sb b 50
Rsc sc c 50
Xpa a vdd 0 pad
Xpb b vdd 0 pad
Xpc c vdd 0 pad
Xta a vtt vdd 0 rx_term
Xtb b vtt vdd 0 rx_term
Xtc c vtt vdd 0 rx_term

* BIAS AND THE BLOCK
Xbias vbn vbp ibd vdd 0 rx_bias
Xdut a b c vbn op on vddm 0 rx_mic_avg

* LOAD
* Four rx_sa on the four 2 GHz phases (rising at mid-UI of UI k = phase k mod 4), code 64
Vc0 c0 0 pulse(0 {vdd} 95p 20p 20p 230p 500p)
Vc1 c1 0 pulse(0 {vdd} 220p 20p 20p 230p 500p)
Vc2 c2 0 pulse(0 {vdd} 345p 20p 20p 230p 500p)
Vc3 c3 0 pulse(0 {vdd} 470p 20p 20p 230p 500p)
Rk0 c0 k0 100
Rk1 c1 k1 100
Rk2 c2 k2 100
Rk3 c3 k3 100
Xs0 op on k0 0 0 0 0 0 0 vdd q0 qb0 vdd 0 rx_sa
Xs1 op on k1 0 0 0 0 0 0 vdd q1 qb1 vdd 0 rx_sa
Xs2 op on k2 0 0 0 0 0 0 vdd q2 qb2 vdd 0 rx_sa
Xs3 op on k3 0 0 0 0 0 0 vdd q3 qb3 vdd 0 rx_sa
Xq0 0 vdd q0 nq0 INVx2_ASAP7_75t_R
Xq1 0 vdd q1 nq1 INVx2_ASAP7_75t_R
Xq2 0 vdd q2 nq2 INVx2_ASAP7_75t_R
Xq3 0 vdd q3 nq3 INVx2_ASAP7_75t_R

.control
set noaskquit
* SOURCE DIVIDER
* pin offset = source offset / kin
alter va dc = 0.1
op
let kin = 0.1/(v(a)-v(vtt))
set kin = "$&kin"

* R8 SCAN OVER THE INPUT COMMON MODE (OP)
* d = +5 mV then -5 mV, averaged
set gscan = 1e9
foreach dcm 0 -0.1 0.1
  let x = $kin*($dcm + (0.0025))
  alter va dc = $&x
  let x = $kin*($dcm + (0.0025))
  alter vb dc = $&x
  let x = $kin*($dcm + (-0.0025))
  alter vc dc = $&x
  op
  let d = ((0.5)*v(a) + (0.5)*v(b) + (-1)*v(c))
  let g1 = (v(op)-v(on))/d
  let c1 = (v(op)+v(on))/2
  let icm = 1000*((v(a) + v(b) + v(c))/3 - v(vtt))
  set g1 = "$&g1"
  set c1 = "$&c1"
  set icm = "$&icm"
  if $dcm = 0
    let pw = 1e6*(-i(vddm))*v(vddm)
    set pmic = "$&pw"
  end
  let x = $kin*($dcm + (-0.0025))
  alter va dc = $&x
  let x = $kin*($dcm + (-0.0025))
  alter vb dc = $&x
  let x = $kin*($dcm + (0.0025))
  alter vc dc = $&x
  op
  let d = ((0.5)*v(a) + (0.5)*v(b) + (-1)*v(c))
  let g = ((v(op)-v(on))/d + $g1)/2
  let cm = 1000*((v(op)+v(on))/2 + $c1)/2
  let gdb = 20*log10(g)
  echo "scan: input cm vtt + $icm mV: gain $&g, output cm $&cm mV"
  if $dcm = 0
    set ocm0 = "$&cm"
    echo "avg_gain_db = $&gdb"
    echo "avg_ocm_mv = $&cm"
  end
  if $dcm < 0
    set ocmlo = "$&cm"
    echo "avg_gain_cmlo_db = $&gdb"
    echo "avg_ocm_cmlo_mv = $&cm"
  end
  if $dcm > 0
    set ocmhi = "$&cm"
    echo "avg_gain_cmhi_db = $&gdb"
    echo "avg_ocm_cmhi_mv = $&cm"
  end
  if g < $gscan
    set gscan = "$&g"
  end
end
let dlo = abs($ocmlo - $ocm0)
let dhi = abs($ocmhi - $ocm0)
let dmax = dlo
if dhi > dlo
  let dmax = dhi
end
let gdb = 20*log10($gscan)
echo "avg_gain_scan_min_db = $&gdb"
echo "avg_ocm_dev_max_mv = $&dmax"
echo "avg_power_uw = $pmic"

* CODEWORDS (OP)
* Pins at the codeword's wire levels, w = 1/3 [s0+s2+s4, -s0+s2+s4, -2s2+s4,
*     s1+s3-s4, -s1+s3-s4, -2s3-s4] * vo; only the bits that reach this MIC are swept -----------------
set gm2 = 1e9
set gm0 = 1e9
set gp2 = 1e9
set cdev = 0
foreach s0 -1 1
  foreach s2 -1 1
    foreach s4 -1 1
      let x = $kin*0.1*($s0 + $s2 + $s4)/3
      alter va dc = $&x
      let x = $kin*0.1*(-1*$s0 + $s2 + $s4)/3
      alter vb dc = $&x
      let x = $kin*0.1*(-2*$s2 + $s4)/3
      alter vc dc = $&x
      op
      let g = (v(op)-v(on))/((0.5)*v(a) + (0.5)*v(b) + (-1)*v(c))
      let cm = 1000*(v(op)+v(on))/2
      let dev = abs(cm - $ocm0)
      let sc = $s2 + $s4
      echo "codeword s0 $s0 s2 $s2 s4 $s4: class $&sc, gain $&g, output cm $&cm mV"
      if dev > $cdev
        set cdev = "$&dev"
      end
      if sc < 0
        if g < $gm2
          set gm2 = "$&g"
        end
      end
      if sc = 0
        if g < $gm0
          set gm0 = "$&g"
        end
      end
      if sc > 0
        if g < $gp2
          set gp2 = "$&g"
        end
      end
    end
  end
end
let x = 20*log10($gm2)
echo "avg_class_m2_gain_db = $&x"
let x = 20*log10($gm0)
echo "avg_class_0_gain_db = $&x"
let x = 20*log10($gp2)
echo "avg_class_p2_gain_db = $&x"
echo "avg_class_ocm_dev_max_mv = $cdev"

* AC
* Gain and -3 dB bandwidth at input common mode vtt and vtt-100 mV
foreach dcm 0 -0.1
  let x = $kin*$dcm
  alter va dc = $&x
  alter vb dc = $&x
  alter vc dc = $&x
  ac dec 40 1e8 1e11
  let h = vdb(op,on) - db(((0.5)*v(a) + (0.5)*v(b) + (-1)*v(c)))
  let h0 = h[0]
  meas ac f3 when h = 'h0-3' fall=1
  let f3g = f3/1e9
  if $dcm = 0
    echo "avg_bw_ghz = $&f3g"
  else
    echo "avg_bw_cmlo_ghz = $&f3g"
  end
end

* TRANSIENT AT 8 GBd
* Decisions of the sampler of each UI's phase
alter va dc = 0
alter vb dc = 0
alter vc dc = 0
tran 1p 1.2n
* UI k (2..7) is sampled near 120p + 125p*k by phase k mod 4; its q holds until 500 ps later
set ok = 1
foreach k 2 3 4 5 6 7
  let ts = 120p + 125p*$k
  let tq = ts + 150p
  let ph = $k % 4
  set phs = "$&ph"
  meas tran qv find v(q$phs) at=$&tq
  meas tran pa find v(a) at=$&ts
  meas tran pb find v(b) at=$&ts
  meas tran pc find v(c) at=$&ts
  let dd = ((0.5)*pa + (0.5)*pb + (-1)*pc)
  let got = qv gt 0.35
  let w = dd gt 0
  if got ne w
    set ok = 0
  end
  echo "UI $k: phase $phs, d $&dd V, q $&got, expected $&w"
end
echo "avg_tran_decide_ok = $ok"
let tend = 1e12*time[length(time)-1]
echo "avg_tran_end_ps = $&tend"
.endc
.end
