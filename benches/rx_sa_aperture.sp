rx_sa_aperture: sampling instant and aperture of rx_sa, driven and clocked as in the lane
.include spice/rx_sa.sp
.include spice/hier/clk_path.sp

* The decision flips where b*(1 - F(ts)) = a*F(ts), F being the share of the sampling weight
* before the step time ts: (a, b) = (9, 1), (5, 5), (1, 9) times 4 mV give F = 0.1, 0.5, 0.9. The
* unit is 4 mV rather than 1 mV, because the earlier phases' reset kick reads as an offset of more
* than 1 mV and would pin the small side's search to its window's end. Each split is
* the mean over the two decisions the earlier phases may have taken, since the lane's data are random.
* The source sits behind the MIC's Thevenin resistance, so the node lags it. Each split is referred
* to the node by the time the node crosses zero in the same clocked run, because the sampler's input
* capacitance changes once it decides and the neighbours kick the node. The aperture is the spread of
* the source's split times, since the node's lag is common to all three. The source is rx_mic_ab's
* and rx_mic_mean's 3.16 kOhm; the fit runs also take rx_mic_avg's 4.09 kOhm.

.param vcm={0.67*vdd} amv=5 bmv=5 ts=60p rmic=3.16k
Vdd vdd 0 {vdd}
Vss vss 0 0
Vld ldp vss {vcm}
Vldn ldn vss {vcm}
Vp sp vss pwl(0 'vcm-amv*0.002' 'ts-5p' 'vcm-amv*0.002' 'ts+5p' 'vcm+bmv*0.002')
Vn sn vss pwl(0 'vcm+amv*0.002' 'ts-5p' 'vcm+amv*0.002' 'ts+5p' 'vcm-bmv*0.002')
Rp sp inp {rmic*rfac}
Rn sn inn {rmic*rfac}
Cw_inp inp vss {cwire*cfac}
Cw_inn inn vss {cwire*cfac}
Xsa inp inn clk vss vss vss vss vss vss vdd q qb vdd vss rx_sa
Nlqn lq q  vss vss nmos_rvt l=20n nfin=4                             $ gate load on q: a DFFHQNx1 D pin
Nlqp lq q  vdd vdd pmos_rvt l=20n nfin=4
Nlbn lb qb vss vss nmos_rvt l=20n nfin=4                             $ the same on qb
Nlbp lb qb vdd vdd pmos_rvt l=20n nfin=4

* PHASE DRIVERS
* Each phase as ck_div drives it: its 4-fin buffer and 8-fin driver, loaded by the other four
* subchannels' samplers, the logic's clock root and p0's route (3.49 fF, the longest).
Vck cks vss pulse(0 {vdd} 30p 15p 15p 235p 500p)
Nb0p m0 cks vdd vdd pmos_slvt l=20n nfin=4
Nb0n m0 cks vss vss nmos_slvt l=20n nfin=4
No0p clk m0 vdd vdd pmos_slvt l=20n nfin=8
No0n clk m0 vss vss nmos_slvt l=20n nfin=8
Xr0 clk vdd vss ck_root
Cr0 clk vss {3.49f*cfac}
Cw_m0 m0 vss {cwire*cfac}
Cw_clk clk vss {cwire*cfac}
Xl0a ldp ldn clk vss vss vss vss vss vss vdd ql0a qbl0a vdd vss rx_sa
Xl0b ldp ldn clk vss vss vss vss vss vss vdd ql0b qbl0b vdd vss rx_sa
Xl0c ldp ldn clk vss vss vss vss vss vss vdd ql0c qbl0c vdd vss rx_sa
Xl0d ldp ldn clk vss vss vss vss vss vss vdd ql0d qbl0d vdd vss rx_sa

* OTHER THREE PHASES ON THE NODE
* Phase 2 resets on the DUT's rising edge, phase 3 is evaluating and phase 1 rises 125 ps later.
* Phases 2 and 3 start decided by .ic (on prev, the earlier data), because from their metastable
* operating point the transient crawls until an edge.
.param prev=0
Vck1 cks1 vss pulse(0 {vdd} 155p 15p 15p 235p 500p)
Vck2 cks2 vss pulse({vdd} 0 30p 15p 15p 235p 500p)
Vck3 cks3 vss pulse({vdd} 0 155p 15p 15p 235p 500p)
Nb1p m1 cks1 vdd vdd pmos_slvt l=20n nfin=4
Nb1n m1 cks1 vss vss nmos_slvt l=20n nfin=4
No1p clk1 m1 vdd vdd pmos_slvt l=20n nfin=8
No1n clk1 m1 vss vss nmos_slvt l=20n nfin=8
Nb2p m2 cks2 vdd vdd pmos_slvt l=20n nfin=4
Nb2n m2 cks2 vss vss nmos_slvt l=20n nfin=4
No2p clk2 m2 vdd vdd pmos_slvt l=20n nfin=8
No2n clk2 m2 vss vss nmos_slvt l=20n nfin=8
Nb3p m3 cks3 vdd vdd pmos_slvt l=20n nfin=4
Nb3n m3 cks3 vss vss nmos_slvt l=20n nfin=4
No3p clk3 m3 vdd vdd pmos_slvt l=20n nfin=8
No3n clk3 m3 vss vss nmos_slvt l=20n nfin=8
Xr1 clk1 vdd vss ck_root
Xr2 clk2 vdd vss ck_root
Xr3 clk3 vdd vss ck_root
Cr1 clk1 vss {3.49f*cfac}
Cr2 clk2 vss {3.49f*cfac}
Cr3 clk3 vss {3.49f*cfac}
Xl1a ldp ldn clk1 vss vss vss vss vss vss vdd ql1a qbl1a vdd vss rx_sa
Xl1b ldp ldn clk1 vss vss vss vss vss vss vdd ql1b qbl1b vdd vss rx_sa
Xl1c ldp ldn clk1 vss vss vss vss vss vss vdd ql1c qbl1c vdd vss rx_sa
Xl1d ldp ldn clk1 vss vss vss vss vss vss vdd ql1d qbl1d vdd vss rx_sa
Xl2a ldp ldn clk2 vss vss vss vss vss vss vdd ql2a qbl2a vdd vss rx_sa
Xl2b ldp ldn clk2 vss vss vss vss vss vss vdd ql2b qbl2b vdd vss rx_sa
Xl2c ldp ldn clk2 vss vss vss vss vss vss vdd ql2c qbl2c vdd vss rx_sa
Xl2d ldp ldn clk2 vss vss vss vss vss vss vdd ql2d qbl2d vdd vss rx_sa
Xl3a ldp ldn clk3 vss vss vss vss vss vss vdd ql3a qbl3a vdd vss rx_sa
Xl3b ldp ldn clk3 vss vss vss vss vss vss vdd ql3b qbl3b vdd vss rx_sa
Xl3c ldp ldn clk3 vss vss vss vss vss vss vdd ql3c qbl3c vdd vss rx_sa
Xl3d ldp ldn clk3 vss vss vss vss vss vss vdd ql3d qbl3d vdd vss rx_sa
Xs1 inp inn clk1 vss vss vss vss vss vss vdd q1 qb1 vdd vss rx_sa
Xs2 inp inn clk2 vss vss vss vss vss vss vdd q2 qb2 vdd vss rx_sa
Xs3 inp inn clk3 vss vss vss vss vss vss vdd q3 qb3 vdd vss rx_sa
.ic v(q1)=0 v(qb1)={vdd} v(q2)={vdd*prev} v(qb2)={vdd*(1-prev)} v(q3)={vdd*prev} v(qb3)={vdd*(1-prev)}
.ic v(xs2.a)={vdd*(1-prev)} v(xs2.b)={vdd*prev}
.ic v(xs3.a)={vdd*(1-prev)} v(xs3.b)={vdd*prev}

.control
save v(clk) v(xsa.a) v(xsa.b) v(vdd) v(inp) v(inn)
set tck = 0
set npin = 0
foreach am 9 5 1
  let bm = 10 - $am
  set bv = $&bm
  alterparam amv = $am
  alterparam bmv = $bv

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

    * NODE CROSSING IN THE CLOCKED RUN AT THE EVEN SPLIT
    if $am eq 5
      set tv = $&tf
      alterparam ts = $tv
      reset
      tran 0.25p 110p
      let vdi = v(inp)-v(inn)
      let tdn = tf - 5p
      set tdv = $&tdn
      meas tran tx when vdi=0 td=$tdv cross=1
      if $pv eq 0
        set tx0 = $&tx
      else
        set tx1 = $&tx
      end
      destroy all
    end
  end
  let tf = ($tf0 + $tf1)/2
  if $am eq 9
    set s10 = $&tf
  end
  if $am eq 5
    set s50 = $&tf
    let tn = ($tx0 + $tx1)/2
    set t50 = $&tn
    let sh = $tf1 - $tf0
    set shift = $&sh
  end
  if $am eq 1
    set s90 = $&tf
  end
end
let sd = 1e12*($t50 - $tck)
let ap = 1e12*($s90 - $s10)
let nd = 1e12*($t50 - $s50)
let nsh = 1e12*$shift
echo "sample_delay_ps = $&sd"
echo "aperture_ps = $&ap"
echo "node_delay_ps = $&nd"
echo "neighbour_shift_ps = $&nsh"
echo "search_pinned = $npin"
.endc
.end
