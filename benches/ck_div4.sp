ck_div4 bench: eight phase spacings, duty, reset state and recovery from all 16 latch states of the divide-by-4 ring
.include spice/ck_div4.sp
.param hold=1 b1=1 b2=0 b3=1 b4=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vmeas vdd vddv 0

* CLOCK
* i and ib are both high until 20 ps, which closes every latch, so the state set by .ic is held until
* the first ib edge. From there they are complementary 8 GHz clocks with 12 ps edges.
Vi i 0 pulse({vdd} 0 82.5p 12p 12p 50.5p 125p)
Vib ib 0 pulse({vdd} 0 20p 12p 12p 50.5p 125p)
Vr rst 0 pwl(0 {vdd*hold} 350p {vdd*hold} 370p 0)
Xdv i ib rst p0 p45 p90 p135 p180 p225 p270 p315 vddv 0 ck_div4
.ic v(xdv.q1)={vdd*b1} v(xdv.q1b)={vdd*(1-b1)} v(xdv.q2)={vdd*b2} v(xdv.q2b)={vdd*(1-b2)}
.ic v(xdv.q3)={vdd*b3} v(xdv.q3b)={vdd*(1-b3)} v(xdv.q4)={vdd*b4} v(xdv.q4b)={vdd*(1-b4)}

* PHASE LOADS
* Five rx_sa clock pins a phase as gates (a 6-fin nmos tail and 2+2+1+1 pmos precharge fins each), the
* logic's clock-tree root (ck_root's 4+4 input fins) and the 3.49 fF route of the longest 8 GBd phase,
* which the other phases match with dummies, and a wire load for each pin.
Nl0n 0 p0 0 0 nmos_slvt l=20n nfin=34
Nl0p vdd p0 vdd vdd pmos_slvt l=20n nfin=34
Cl0 p0 0 {3.49f*cfac+5*cwire*cfac}
Nl1n 0 p45 0 0 nmos_slvt l=20n nfin=34
Nl1p vdd p45 vdd vdd pmos_slvt l=20n nfin=34
Cl1 p45 0 {3.49f*cfac+5*cwire*cfac}
Nl2n 0 p90 0 0 nmos_slvt l=20n nfin=34
Nl2p vdd p90 vdd vdd pmos_slvt l=20n nfin=34
Cl2 p90 0 {3.49f*cfac+5*cwire*cfac}
Nl3n 0 p135 0 0 nmos_slvt l=20n nfin=34
Nl3p vdd p135 vdd vdd pmos_slvt l=20n nfin=34
Cl3 p135 0 {3.49f*cfac+5*cwire*cfac}
Nl4n 0 p180 0 0 nmos_slvt l=20n nfin=34
Nl4p vdd p180 vdd vdd pmos_slvt l=20n nfin=34
Cl4 p180 0 {3.49f*cfac+5*cwire*cfac}
Nl5n 0 p225 0 0 nmos_slvt l=20n nfin=34
Nl5p vdd p225 vdd vdd pmos_slvt l=20n nfin=34
Cl5 p225 0 {3.49f*cfac+5*cwire*cfac}
Nl6n 0 p270 0 0 nmos_slvt l=20n nfin=34
Nl6p vdd p270 vdd vdd pmos_slvt l=20n nfin=34
Cl6 p270 0 {3.49f*cfac+5*cwire*cfac}
Nl7n 0 p315 0 0 nmos_slvt l=20n nfin=34
Nl7p vdd p315 vdd vdd pmos_slvt l=20n nfin=34
Cl7 p315 0 {3.49f*cfac+5*cwire*cfac}

.option rshunt=1e10 method=gear maxord=2

.control
set noaskquit
set mainok = 0
set nrec = 0
set smax = 0
set bad = 0

* RUNS
* The first run starts from state 1010 of q1..q4 and holds rst until 360 ps, which must clear the ring
* within four clock crossings; the eight phases are then timed over their third period after release.
* Each further run starts from one of the 16 states with rst low.
foreach s 16 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $s eq 16
    alterparam hold = 1
    alterparam b1 = 1
    alterparam b2 = 0
    alterparam b3 = 1
    alterparam b4 = 0
  else
    let c1 = floor($s/8)
    let c2 = floor($s/4) - 2*floor($s/8)
    let c3 = floor($s/2) - 2*floor($s/4)
    let c4 = $s - 2*floor($s/2)
    alterparam hold = 0
    alterparam b1 = $&c1
    alterparam b2 = $&c2
    alterparam b3 = $&c3
    alterparam b4 = $&c4
  end
  reset
  tran 0.5p 2.3n
  let tstop = time[length(time)-1]
  if tstop lt 2.29e-9
    echo "ERROR: ck_div4 run $s stopped early"
    quit 1
  end
  let hv = v(vdd)[0]/2

  if $s eq 16
* RESET STATE AND RELEASE
    let ix = floor(mean(time lt 330e-12)*length(time) + 0.5)
    let low = (v(p0)[ix] lt hv) and (v(p45)[ix] lt hv) and (v(p90)[ix] lt hv) and (v(p135)[ix] lt hv)
    let high = (v(p180)[ix] gt hv) and (v(p225)[ix] gt hv) and (v(p270)[ix] gt hv) and (v(p315)[ix] gt hv)
    let rstok = low and high
    meas tran tr0 when v(rst)=$&hv fall=1
    meas tran ta0 when v(p0)=$&hv rise=1 td=$&tr0
    meas tran ta1 when v(p45)=$&hv rise=1 td=$&tr0
    meas tran ta2 when v(p90)=$&hv rise=1 td=$&tr0
    meas tran ta3 when v(p135)=$&hv rise=1 td=$&tr0
    meas tran ta4 when v(p180)=$&hv rise=1 td=$&tr0
    meas tran ta5 when v(p0)=$&hv rise=2 td=$&tr0
    let first = (ta1 gt ta0) and (ta2 gt ta1) and (ta3 gt ta2) and (ta4 gt ta3)
    let lat = (ta0 - tr0)/125e-12
    let per1 = (ta5 - ta0)*1e12

* PHASE EDGES
    meas tran t0 when v(p0)=$&hv rise=3 td=$&tr0
    meas tran t1 when v(p45)=$&hv rise=1 td=$&t0
    meas tran t2 when v(p90)=$&hv rise=1 td=$&t1
    meas tran t3 when v(p135)=$&hv rise=1 td=$&t2
    meas tran t4 when v(p180)=$&hv rise=1 td=$&t3
    meas tran t5 when v(p225)=$&hv rise=1 td=$&t4
    meas tran t6 when v(p270)=$&hv rise=1 td=$&t5
    meas tran t7 when v(p315)=$&hv rise=1 td=$&t6
    meas tran t8 when v(p0)=$&hv rise=1 td=$&t7
    meas tran f0 when v(p0)=$&hv fall=1 td=$&t0
    meas tran f1 when v(p45)=$&hv fall=1 td=$&t1
    meas tran f2 when v(p90)=$&hv fall=1 td=$&t2
    meas tran f3 when v(p135)=$&hv fall=1 td=$&t3
    meas tran f4 when v(p180)=$&hv fall=1 td=$&t4
    meas tran f5 when v(p225)=$&hv fall=1 td=$&t5
    meas tran f6 when v(p270)=$&hv fall=1 td=$&t6
    meas tran f7 when v(p315)=$&hv fall=1 td=$&t7
    meas tran idv avg i(Vmeas) from=$&t0 to=$&t8
    let v20 = 0.2*v(vdd)[0]
    let v80 = 0.8*v(vdd)[0]
    let tm = t0 - 30e-12
    meas tran e20 when v(p0)=$&v20 rise=1 td=$&tm
    meas tran e80 when v(p0)=$&v80 rise=1 td=$&tm
    let edge = (e80 - e20)*1e12
    let tk = vector(9)
    let tf = vector(8)
    let tk[0] = t0
    let tk[1] = t1
    let tk[2] = t2
    let tk[3] = t3
    let tk[4] = t4
    let tk[5] = t5
    let tk[6] = t6
    let tk[7] = t7
    let tk[8] = t8
    let tf[0] = f0
    let tf[1] = f1
    let tf[2] = f2
    let tf[3] = f3
    let tf[4] = f4
    let tf[5] = f5
    let tf[6] = f6
    let tf[7] = f7
    let period = (t8 - t0)*1e12

* SPACINGS, EDGE ERRORS, DUTY
* The phase error is each rising-edge spacing against 62.5 ps, as ck_div's against 125 ps; the edge
* error is each rising edge against the 62.5 ps grid through their mean.
    let sp = vector(8)
    let du = vector(8)
    let eg = vector(8)
    let k = 0
    while k lt 8
      let sp[k] = (tk[k+1] - tk[k])*1e12
      let du[k] = 100*(tf[k] - tk[k])/(t8 - t0)
      let eg[k] = (tk[k] - t0)*1e12 - 62.5*k
      let k = k + 1
    end
    let eg = eg - mean(eg)
    let emax = vecmax(abs(sp - 62.5))
    let egmax = vecmax(abs(eg))
    let ddut = vecmax(abs(du - 50))*(t8 - t0)*1e12/100
    let pw = abs(idv)*v(vdd)[0]*1e6
    let x0 = sp[0]
    let x1 = sp[1]
    let x2 = sp[2]
    let x3 = sp[3]
    let x4 = sp[4]
    let x5 = sp[5]
    let x6 = sp[6]
    let x7 = sp[7]
    echo "div4_s0_45_ps = $&x0"
    echo "div4_s45_90_ps = $&x1"
    echo "div4_s90_135_ps = $&x2"
    echo "div4_s135_180_ps = $&x3"
    echo "div4_s180_225_ps = $&x4"
    echo "div4_s225_270_ps = $&x5"
    echo "div4_s270_315_ps = $&x6"
    echo "div4_s315_0_ps = $&x7"
    let x0 = du[0]
    let x1 = du[1]
    let x2 = du[2]
    let x3 = du[3]
    let x4 = du[4]
    let x5 = du[5]
    let x6 = du[6]
    let x7 = du[7]
    echo "div4_duty_p0_pct = $&x0"
    echo "div4_duty_p45_pct = $&x1"
    echo "div4_duty_p90_pct = $&x2"
    echo "div4_duty_p135_pct = $&x3"
    echo "div4_duty_p180_pct = $&x4"
    echo "div4_duty_p225_pct = $&x5"
    echo "div4_duty_p270_pct = $&x6"
    echo "div4_duty_p315_pct = $&x7"
    echo "div4_period_ps = $&period"
    echo "div4_phase_err_max_ps = $&emax"
    echo "div4_edge_err_max_ps = $&egmax"
    echo "div4_duty_err_max_ps = $&ddut"
    echo "div4_rst_state_ok = $&rstok"
    echo "div4_p0_first_after_rst = $&first"
    echo "div4_rst_to_p0_periods = $&lat"
    echo "div4_first_period_ps = $&per1"
    echo "div4_edge_p0_ps = $&edge"
    echo "div4_power_uw = $&pw"
    let x = (emax le 2) and (egmax le 2) and rstok and first
    set mainok = "$&x"
  else
* RECOVERY
* The state at the pins (p0, p45, p90, p135 against their complements) is read 1 ps before each clock
* crossing. It has settled into the used cycle from the first sample after which every state is one of
* the eight Johnson states and each next state is the shift of the one before (q1 takes not q4). A run
* recovers when it then shows eight states in order, a whole 2 GHz period.
    let st = vector(13)
    let n = 0
    while n le 12
      let ts = 15e-12 + 72.5e-12*(n gt 0) + 62.5e-12*(n - 1)*(n gt 0)
      let ix = floor(mean(time lt ts)*length(time) + 0.5)
      let st[n] = 8*(v(p0)[ix] gt v(p180)[ix]) + 4*(v(p45)[ix] gt v(p225)[ix]) + 2*(v(p90)[ix] gt v(p270)[ix]) + (v(p135)[ix] gt v(p315)[ix])
      let n = n + 1
    end
    let st0 = st[0]
    if st0 ne $s
      echo "ERROR: ck_div4 state run $s started from state $&st0"
      set bad = 1
    end
    let m = 13
    let n = 12
    while n ge 1
      let x = st[n]
      let legal = (x eq 0) or (x eq 8) or (x eq 12) or (x eq 14) or (x eq 15) or (x eq 7) or (x eq 3) or (x eq 1)
      let nextok = 1
      if n lt 12
        let y = st[n+1]
        let nextok = y eq (floor(x/2) + 8*(1 - (x - 2*floor(x/2))))
      end
      if legal and nextok and (m eq n + 1)
        let m = n
      end
      let n = n - 1
    end
    let settle = m/2
    echo "state $s settles in $&settle periods"
    let x = $nrec + (m le 5)
    set nrec = "$&x"
    let x = max($smax, settle)
    set smax = "$&x"
  end
end

* BUDGET
let nrecv = $nrec
let smaxv = $smax
let ok = $mainok and ($nrec eq 16) and ($smax le 2) and ($bad eq 0)
echo "div4_states_recovered = $&nrecv"
echo "div4_settle_max_periods = $&smaxv"
echo "div4_pass = $&ok"
echo "tend = $&tstop"
.endc
.end
