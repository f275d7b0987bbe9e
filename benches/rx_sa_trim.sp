rx_sa_trim: toggle point of rx_sa against its trim code over the input common-mode window
.include spice/rx_sa.sp
.include build/kitcells/bench.sp

* The window is 0.67 vdd +-30 mV, the MIC output common mode at every corner with its shift over
* input common mode and codeword.
.param vcmo=0 vid=0 code=64 ckon=1 prev=0
.param vcm={0.67*vdd + vcmo}
.param b0='floor(code/1)-2*floor(code/2)'   b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'   b3='floor(code/8)-2*floor(code/16)'
.param b4='floor(code/16)-2*floor(code/32)' b5='floor(code/32)-2*floor(code/64)'
.param b6='floor(code/64)-2*floor(code/128)'

Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ckb vss pulse({vdd} {vdd*(1-ckon)} 30p 15p 15p 235p 500p)
Xck vss vdd ckb clk INVx2_ASAP7_75t_R
Vp sp vss {vcm+vid/2}
Vn sn vss {vcm-vid/2}
Rp sp inp {4.09k*rfac}                                              $ rx_mic_avg output, Thevenin
Rn sn inn {4.09k*rfac}
Cw_inp inp vss {cwire*cfac}
Cw_inn inn vss {cwire*cfac}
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

* OTHER THREE PHASES ON THE NODE
* Phase 2 resets on the DUT's rising edge, phase 3 is evaluating and phase 1 rises 125 ps later.
* Phases 2 and 3 start decided by .ic (on prev, the earlier data), because from their metastable
* operating point the transient crawls until an edge. With the clocks held low the .ic lines
* follow the precharge.
Vck1 ckb1 vss pulse({vdd} {vdd*(1-ckon)} 155p 15p 15p 235p 500p)
Xck1 vss vdd ckb1 clk1 INVx2_ASAP7_75t_R
Vck2 ckb2 vss pulse({vdd*(1-ckon)} {vdd} 30p 15p 15p 235p 500p)
Xck2 vss vdd ckb2 clk2 INVx2_ASAP7_75t_R
Vck3 ckb3 vss pulse({vdd*(1-ckon)} {vdd} 155p 15p 15p 235p 500p)
Xck3 vss vdd ckb3 clk3 INVx2_ASAP7_75t_R
Xs1 inp inn clk1 vss vss vss vss vss vss vdd q1 qb1 vdd vss rx_sa
Xs2 inp inn clk2 vss vss vss vss vss vss vdd q2 qb2 vdd vss rx_sa
Xs3 inp inn clk3 vss vss vss vss vss vss vdd q3 qb3 vdd vss rx_sa
.ic v(q1)=0 v(qb1)={vdd} v(q2)={vdd*prev} v(qb2)={vdd*(1-prev)} v(q3)={vdd*prev} v(qb3)={vdd*(1-prev)}
.ic v(xs2.a)={vdd*(1-ckon*prev)} v(xs2.b)={vdd*(1-ckon*(1-prev))}
.ic v(xs3.a)={vdd*(1-ckon*prev)} v(xs3.b)={vdd*(1-ckon*(1-prev))}

.control
set full = ( 0 1 2 7 8 15 16 23 24 31 32 39 40 47 48 55 56 62 63 64 65 66 71 72 79 80 87 88 95 96 103 104 111 112 119 120 126 127 )
set ends = ( 0 1 63 64 65 126 127 )
save v(clk) v(xsa.a) v(xsa.b) v(vdd) v(inp) v(inn)

* NODE SHARE OF THE SOURCE
* The four samplers' common-mode taps load the node, so every toggle is referred to the node, as
* the MIC fit's gains are.
alterparam ckon = 0
alterparam vid = 0.02
reset
op
let ng = (v(inp)-v(inn))/0.02
set gnode = $&ng
destroy all
alterparam ckon = 1
alterparam vid = 0

set nunres = 0
set nfail = 0
set mono = 1
set stepmax = 0.0
set ntrial = 0
set rposmin = 1000
set rnegmin = 1000
echo "# rx_sa toggle point against trim code: vcm_offset_mv code toggle_mv" > rx_sa_trim.txt
foreach cmo 0 -0.03 0.03
  alterparam vcmo = $cmo
  if $cmo = 0
    set codes = ( $full )
  else
    set codes = ( $ends )
  end
  set slope = -0.0021
  set lastc = 64
  set lastt = 0.0

  * SEARCH EACH CODE
  foreach c $codes
    alterparam code = $c
    let x = ($lastt + $slope*($c - $lastc))/$gnode
    set lo = -10
    set hi = 10
    set st = 0.001
    set n = 0
    set found = 0
    while $n lt 16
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
        if $decv gt 0
          let x = $xv - $st
        else
          let x = $xv + $st
        end
        let st2 = 2*$st
        set st = $&st2
      else
        let x = ($lo + $hi)/2
      end
    end
    let nt = $ntrial + $n
    set ntrial = $&nt
    let tog = $gnode*($lo + $hi)/2
    if $found eq 0
      let nf = $nfail + 1
      set nfail = $&nf
    end
    set t = $&tog
    let togmv = 1000*tog
    let cmomv = 1000*$cmo
    echo "vcm offset $&cmomv mV code $c toggle_mv $&togmv trials $n bracketed $found"
    echo "$&cmomv $c $&togmv" >> rx_sa_trim.txt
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

  * RANGE AT THIS COMMON MODE
  let rpos = 1000*($t0v - $t64v)
  let rneg = 1000*($t64v - $t127v)
  echo "vcm offset $&cmomv mV: range +$&rpos / -$&rneg mV, code 64 at $t64v V"
  if rpos lt $rposmin
    set rposmin = $&rpos
  end
  if rneg lt $rnegmin
    set rnegmin = $&rneg
  end
  if $cmo = 0
    set t64z = $t64v
  end
end

* CODE 64 AFTER THE OTHER EARLIER DECISION
* The reset of phase 2 on the DUT's edge kicks the node by the side it decided, so the toggle moves
* with the earlier data. The zero is the mean over both.
alterparam vcmo = 0
alterparam code = 64
alterparam prev = 1
let x = $t64z/$gnode
set lo = -10
set hi = 10
set st = 0.001
set n = 0
set found = 0
while $n lt 16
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
    if $decv gt 0
      let x = $xv - $st
    else
      let x = $xv + $st
    end
    let st2 = 2*$st
    set st = $&st2
  else
    let x = ($lo + $hi)/2
  end
end
let nt = $ntrial + $n
set ntrial = $&nt
if $found eq 0
  let nf = $nfail + 1
  set nfail = $&nf
end
let t64p = $gnode*($lo + $hi)/2
let zmv = 500*(t64p + $t64z)
set zero = $&zmv
let noffmv = 1000*(t64p - $t64z)
let stepmv = 1000*$stepmax
echo "trim_step_max_mv = $&stepmv"
echo "trim_range_pos_mv = $rposmin"
echo "trim_range_neg_mv = $rnegmin"
echo "trim_zero_mv = $zero"
echo "neighbour_offset_mv = $&noffmv"
echo "node_gain = $gnode"
echo "trim_monotonic_ok = $mono"
echo "trim_search_fail = $nfail"
echo "trim_trials = $ntrial"
echo "trim_unresolved = $nunres"
.endc
.end
