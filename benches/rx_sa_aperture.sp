rx_sa_aperture: sampling instant and aperture of rx_sa
.include spice/rx_sa.sp
.include build/kitcells/bench.sp

* The decision flips where b*(1 - F(ts)) = a*F(ts), F being the share of the sampling weight
* before the step time ts: (a, b) = (9, 1), (5, 5), (1, 9) mV give F = 0.1, 0.5, 0.9.

.param vcm=0.45 amv=5 bmv=5 ts=60p
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ckb vss pulse({vdd} 0 30p 15p 15p 235p 500p)
Xck vss vdd ckb clk INVx2_ASAP7_75t_R
Vp sp vss pwl(0 'vcm-amv*0.0005' 'ts-5p' 'vcm-amv*0.0005' 'ts+5p' 'vcm+bmv*0.0005')
Vn sn vss pwl(0 'vcm+amv*0.0005' 'ts-5p' 'vcm+amv*0.0005' 'ts+5p' 'vcm-bmv*0.0005')
Rp sp inp {500*rfac}
Rn sn inn {500*rfac}
Xsa inp inn clk vss vss vss vss vss vss vdd q qb vdd vss rx_sa
Nlqn lq q  vss vss nmos_rvt l=20n nfin=4                             $ gate load on q: a DFFHQNx1 D pin
Nlqp lq q  vdd vdd pmos_rvt l=20n nfin=4
Nlbn lb qb vss vss nmos_rvt l=20n nfin=4                             $ the same on qb
Nlbp lb qb vdd vdd pmos_rvt l=20n nfin=4

.control
save v(clk) v(xsa.a) v(xsa.b) v(vdd)
set tck = 0
foreach am 9 5 1
  let bm = 10 - $am
  set bv = $&bm
  alterparam amv = $am
  alterparam bmv = $bv
  * early step (q = 1) at lo, late step (q = 0) at hi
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
  if $am eq 9
    set t10 = $&tf
  end
  if $am eq 5
    set t50 = $&tf
  end
  if $am eq 1
    set t90 = $&tf
  end
end
let sd = 1e12*($t50 - $tck)
let ap = 1e12*($t90 - $t10)
let e10 = 1e12*($t10 - $tck)
let e90 = 1e12*($t90 - $tck)
echo "sample_delay_ps = $&sd"
echo "aperture_ps = $&ap"
echo "f10_after_clk_ps = $&e10"
echo "f90_after_clk_ps = $&e90"
.endc
.end
