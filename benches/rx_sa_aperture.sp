rx_sa_aperture: sampling instant and aperture of rx_sa, driven as rx_mic_avg drives it
.include spice/rx_sa.sp
.include build/kitcells/bench.sp

* The decision flips where b*(1 - F(ts)) = a*F(ts), F being the share of the sampling weight
* before the step time ts: (a, b) = (9, 1), (5, 5), (1, 9) times 4 mV give F = 0.1, 0.5, 0.9. The
* unit is 4 mV rather than 1 mV, because the earlier phases' reset kick reads as an offset of more
* than 1 mV and would pin the small side's search to its window's end. Each split is
* the mean over the two decisions the earlier phases may have taken, since the lane's data are random.
* The source sits behind rx_mic_avg's 4.09 kOhm, so the node lags it. Each split time is referred
* to the node by adding the time the node takes to cross zero after the same step with every clock
* held low, as in the MIC fit. The model's MIC pole already holds that lag.

.param vcm={0.67*vdd} amv=5 bmv=5 ts=60p ckon=1
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ckb vss pulse({vdd} {vdd*(1-ckon)} 30p 15p 15p 235p 500p)
Xck vss vdd ckb clk INVx2_ASAP7_75t_R
Vp sp vss pwl(0 'vcm-amv*0.002' 'ts-5p' 'vcm-amv*0.002' 'ts+5p' 'vcm+bmv*0.002')
Vn sn vss pwl(0 'vcm+amv*0.002' 'ts-5p' 'vcm+amv*0.002' 'ts+5p' 'vcm-bmv*0.002')
Rp sp inp {4.09k*rfac}                                              $ rx_mic_avg output, Thevenin
Rn sn inn {4.09k*rfac}
Cw_inp inp vss {cwire*cfac}
Cw_inn inn vss {cwire*cfac}
Xsa inp inn clk vss vss vss vss vss vss vdd q qb vdd vss rx_sa
Nlqn lq q  vss vss nmos_rvt l=20n nfin=4                             $ gate load on q: a DFFHQNx1 D pin
Nlqp lq q  vdd vdd pmos_rvt l=20n nfin=4
Nlbn lb qb vss vss nmos_rvt l=20n nfin=4                             $ the same on qb
Nlbp lb qb vdd vdd pmos_rvt l=20n nfin=4

* OTHER THREE PHASES ON THE NODE
* Phase 2 resets on the DUT's rising edge, phase 3 is evaluating and phase 1 rises 125 ps later.
* Phases 2 and 3 start decided by .ic (on prev, the earlier data), because from their metastable
* operating point the transient crawls until an edge. With the clocks held low the .ic lines
* follow the precharge.
.param prev=0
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
save v(clk) v(xsa.a) v(xsa.b) v(vdd) v(inp) v(inn)
set tck = 0
set npin = 0
foreach am 9 5 1
  let bm = 10 - $am
  set bv = $&bm
  alterparam amv = $am
  alterparam bmv = $bv

  * IDLE NODE DELAY
  alterparam ckon = 0
  alterparam ts = 60p
  reset
  tran 0.25p 110p
  let vdi = v(inp)-v(inn)
  meas tran tx when vdi=0 td=50p cross=1
  let dn = tx - 60p
  set dnode = $&dn
  destroy all
  alterparam ckon = 1

  * SPLIT TIME AFTER EITHER EARLIER DECISION
  * early step (q = 1) at lo, late step (q = 0) at hi
  foreach pv 0 1
    alterparam prev = $pv
    set lo = 10e-12
    set hi = 110e-12
    set n = 0
    while $n lt 9
      let tm = ($lo + $hi)/2
      set tv = $&tm
      alterparam ts = $tv
      reset
      tran 0.25p 110p
      let vh = v(vdd)[0]/2
      let dab = v(xsa.a)-v(xsa.b)
      meas tran tc when v(clk)=vh rise=1
      let tlate = tc+45p
      meas tran dl find dab at=tlate
      set tck = $&tc
      let qd = dl lt 0
      set qv = $&qd
      destroy all
      if $qv gt 0
        set lo = $tv
      else
        set hi = $tv
      end
      let n = $n + 1
      set n = $&n
    end
    let tf = ($lo + $hi)/2
    if (tf lt 10.5p) or (tf gt 109.5p)
      let np = $npin + 1
      set npin = $&np
    end
    if $pv eq 0
      set tf0 = $&tf
    else
      set tf1 = $&tf
    end
  end
  let tf = ($tf0 + $tf1)/2
  let tn = tf + $dnode
  if $am eq 9
    set s10 = $&tf
    set t10 = $&tn
  end
  if $am eq 5
    set s50 = $&tf
    set t50 = $&tn
    set d50 = $dnode
    let sh = $tf1 - $tf0
    set shift = $&sh
  end
  if $am eq 1
    set s90 = $&tf
    set t90 = $&tn
  end
end
let sd = 1e12*($t50 - $tck)
let ap = 1e12*($t90 - $t10)
let e10 = 1e12*($t10 - $tck)
let e90 = 1e12*($t90 - $tck)
let ssd = 1e12*($s50 - $tck)
let sap = 1e12*($s90 - $s10)
let nd = 1e12*$d50
let nsh = 1e12*$shift
echo "sample_delay_ps = $&sd"
echo "aperture_ps = $&ap"
echo "f10_after_clk_ps = $&e10"
echo "f90_after_clk_ps = $&e90"
echo "node_delay_ps = $&nd"
echo "source_delay_ps = $&ssd"
echo "source_aperture_ps = $&sap"
echo "neighbour_shift_ps = $&nsh"
echo "search_pinned = $npin"
.endc
.end
