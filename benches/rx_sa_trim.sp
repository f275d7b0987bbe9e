rx_sa_trim: rx_sa toggle point against its 7-bit trim code (design review R3)
* The toggle point of a code is the differential input vid = inp - inn at which the decision
* changes; a higher code moves it down. For each code a secant search on the latch's early
* differential (a - b when a + b has fallen to 1.6 vdd) proposes the toggle point; the search
* ends when two decisions at most 0.2 mV apart differ (q = 1 above, q = 0 below), and the toggle
* point is their middle. The decision of a trial is the sign of a - b 45 ps after the clock edge
* (fully regenerated: |a - b| > 0.6 V), which is what the SR latch takes. Each trial is one clock
* edge from a settled precharge. The search starts from the toggle point predicted by the codes
* already measured, steps out (1, 2, 4 .. mV) until the decision flips, then bisects. (The latch's
* early differential is no proxy for the decision: far from code 64 the trim pair and the input
* pair race, and the early sign of a - b can differ from the final one.)
* Figures (also trim_trials, trim_unresolved: trials with |a - b| < 0.3 V at 45 ps): trim_step_max_mv (largest step between adjacent measured codes), trim_range_pos_mv
* (toggle(0) - toggle(64)), trim_range_neg_mv (toggle(64) - toggle(127)), trim_zero_mv
* (toggle(64)), trim_monotonic_ok (every measured code below its predecessor), trim_search_fail
* (codes whose two bracketing decisions never differed). Raw data: rx_sa_trim.txt (code, mV).
* Codes: every 8th code and the code before it (so every carry into bit 3 and above is a
* measured step), and 0 1 2 62 63 64 65 66 126 127.
* Sources: clock from a kit INVx2 (15 ps edges into it), inputs from DC sources through
* 500 ohm (a MIC output), code bits tied to vdd or vss through 1 ohm (the other side 1 Gohm),
* q and qb each loaded by a 4+4 fin inverter gate (about the 0.56 fF of a DFFHQNx1 D pin).
.include spice/rx_sa.sp
.include build/kitcells/bench.sp

.param vcm=0.45 vid=0 code=64
.param b0='floor(code/1)-2*floor(code/2)'   b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'   b3='floor(code/8)-2*floor(code/16)'
.param b4='floor(code/16)-2*floor(code/32)' b5='floor(code/32)-2*floor(code/64)'
.param b6='floor(code/64)-2*floor(code/128)'

Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ckb vss pulse({vdd} 0 30p 15p 15p 235p 500p)
Xck vss vdd ckb clk INVx2_ASAP7_75t_R
Vp sp vss {vcm+vid/2}
Vn sn vss {vcm-vid/2}
Rp sp inp {500*rfac}
Rn sn inn {500*rfac}
Rh0 vdd t0 {1+1e9*(1-b0)}
Rl0 t0 vss {1+1e9*b0}
Rh1 vdd t1 {1+1e9*(1-b1)}
Rl1 t1 vss {1+1e9*b1}
Rh2 vdd t2 {1+1e9*(1-b2)}
Rl2 t2 vss {1+1e9*b2}
Rh3 vdd t3 {1+1e9*(1-b3)}
Rl3 t3 vss {1+1e9*b3}
Rh4 vdd t4 {1+1e9*(1-b4)}
Rl4 t4 vss {1+1e9*b4}
Rh5 vdd t5 {1+1e9*(1-b5)}
Rl5 t5 vss {1+1e9*b5}
Rh6 vdd t6 {1+1e9*(1-b6)}
Rl6 t6 vss {1+1e9*b6}
Xsa inp inn clk t0 t1 t2 t3 t4 t5 t6 q qb vdd vss rx_sa
Nlqn lq q  vss vss nmos_rvt l=20n nfin=4                             $ gate load on q: 0.56 fF, a DFFHQNx1 D pin
Nlqp lq q  vdd vdd pmos_rvt l=20n nfin=4
Nlbn lb qb vss vss nmos_rvt l=20n nfin=4                             $ the same on qb
Nlbp lb qb vdd vdd pmos_rvt l=20n nfin=4

.control
set codes = ( 0 1 2 7 8 15 16 23 24 31 32 39 40 47 48 55 56 62 63 64 65 66 71 72 79 80 87 88 95 96 103 104 111 112 119 120 126 127 )
save v(clk) v(xsa.a) v(xsa.b) v(vdd)
set nunres = 0
set slope = -0.0021
set lastc = 64
set lastt = 0.0
set nfail = 0
set mono = 1
set stepmax = 0.0
set ntrial = 0
echo "# rx_sa toggle point against trim code: code toggle_mv" > rx_sa_trim.txt
foreach c $codes
  alterparam code = $c
  let x = $lastt + $slope*($c - $lastc)
  set lo = -10
  set hi = 10
  set st = 0.001
  set n = 0
  set found = 0
  while $n lt 16
    * one trial at vid = x: the decision is the sign of a - b 45 ps after the clock edge
    set xv = $&x
    alterparam vid = $xv
    reset
    tran 1p 110p
    let vh = v(vdd)[0]/2
    let dab = v(xsa.a)-v(xsa.b)
    meas tran tck when v(clk)=vh rise=1
    let tlate = tck+45p
    meas tran dlate find dab at=tlate
    let qdec = dlate lt 0
    if abs(dlate) lt 0.3
      let nu = $nunres + 1
      set nunres = $&nu
    end
    set decv = $&qdec
    destroy all
    let n = $n + 1
    set n = $&n
    if $decv gt 0
      set hi = $xv
    else
      set lo = $xv
    end
    let w = $hi - $lo
    if w lt 0.00021
      set found = 1
      break
    end
    if w gt 5
      * no bracket yet: step out, doubling
      if $decv gt 0
        let x = $xv - $st
      else
        let x = $xv + $st
      end
      let st2 = 2*$st
      set st = $&st2
    else
      * bisection
      let x = ($lo + $hi)/2
    end
  end
  let nt = $ntrial + $n
  set ntrial = $&nt
  let tog = ($lo + $hi)/2
  if $found eq 0
    let nf = $nfail + 1
    set nfail = $&nf
  end
  set t = $&tog
  let togmv = 1000*tog
  echo "code $c toggle_mv $&togmv trials $n bracketed $found"
  echo "$c $&togmv" >> rx_sa_trim.txt
  if $c eq 0
    set t0v = $t
  end
  if $c eq 64
    set t64v = $t
  end
  if $c eq 127
    set t127v = $t
  end
  if $c gt 0
    let dstep = ($t - $lastt)/($c - $lastc)
    if dstep ge 0
      set mono = 0
    end
    if $c - $lastc eq 1
      let stp = abs($t - $lastt)
      if stp gt $stepmax
        set stepmax = $&stp
      end
    end
    set slope = $&dstep
  end
  set lastc = $c
  set lastt = $t
end
let stepmv = 1000*$stepmax
let rpos = 1000*($t0v - $t64v)
let rneg = 1000*($t64v - $t127v)
let zmv = 1000*$t64v
echo "trim_step_max_mv = $&stepmv"
echo "trim_range_pos_mv = $&rpos"
echo "trim_range_neg_mv = $&rneg"
echo "trim_zero_mv = $&zmv"
echo "trim_monotonic_ok = $mono"
echo "trim_search_fail = $nfail"
echo "trim_trials = $ntrial"
echo "trim_unresolved = $nunres"
.endc
.end
