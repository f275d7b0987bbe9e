rx_sa_cm: +-1 mV decisions over the input common mode
.include spice/rx_sa.sp
.include build/kitcells/bench.sp

.param vcm=0.45
Vdd vdd 0 {vdd}
Vss vss 0 0
Vda vdda 0 {vdd}
Vck ck0 vss pulse(0 {vdd} 32.5p 15p 15p 235p 500p)
Xck vss vdd ck0 clkb BUFx4_ASAP7_75t_R
Vckm clkb clk 0                                                     $ the DUT's clock-pin current
Nck4n ckl clkb vss vss nmos_slvt l=20n nfin=24                        $ four more samplers' clock pins (gates)
Nck4p ckl clkb vdd vdd pmos_slvt l=20n nfin=24
* differential input: clock edges at 0.05 + k*0.5 ns; the input changes at 0.3625 + k*0.5 ns,
* midway between the edges of phases 2 and 3 as a UI boundary of the lane.
* The first edge comes early: the operating point leaves the symmetric SR latch on its metastable
* point, and the transient crawls (30 Newton iterations a step) until an edge decides.
Vp sp vss pwl(0 'vcm-0.005' 0.3525n 'vcm-0.005' 0.3725n 'vcm+0.0005' 0.8525n 'vcm+0.0005' 0.8725n 'vcm-0.0005'
+ 1.3525n 'vcm-0.0005' 1.3725n 'vcm+0.0005' 1.8525n 'vcm+0.0005' 1.8725n 'vcm-0.005' 2.3525n 'vcm-0.005'
+ 2.3725n 'vcm+0.005' 2.8525n 'vcm+0.005' 2.8725n 'vcm-0.005' 3.3525n 'vcm-0.005' 3.3725n 'vcm+0.05'
+ 3.8525n 'vcm+0.05' 3.8725n 'vcm-0.05' 4.3525n 'vcm-0.05' 4.3725n 'vcm+0.05')
Vn sn vss pwl(0 'vcm+0.005' 0.3525n 'vcm+0.005' 0.3725n 'vcm-0.0005' 0.8525n 'vcm-0.0005' 0.8725n 'vcm+0.0005'
+ 1.3525n 'vcm+0.0005' 1.3725n 'vcm-0.0005' 1.8525n 'vcm-0.0005' 1.8725n 'vcm+0.005' 2.3525n 'vcm+0.005'
+ 2.3725n 'vcm-0.005' 2.8525n 'vcm-0.005' 2.8725n 'vcm+0.005' 3.3525n 'vcm+0.005' 3.3725n 'vcm-0.05'
+ 3.8525n 'vcm-0.05' 3.8725n 'vcm+0.05' 4.3525n 'vcm+0.05' 4.3725n 'vcm-0.05')
Rp sp inp {4.09k*rfac}                                              $ rx_mic_avg output, Thevenin
Rn sn inn {4.09k*rfac}
Cw_inp inp vss {cwire*cfac}
Cw_inn inn vss {cwire*cfac}
Xsa inp inn clk vss vss vss vss vss vss vdda q qb vdda vss rx_sa
Nlqn lq q  vss vss nmos_rvt l=20n nfin=4                             $ gate load on q: a DFFHQNx1 D pin
Nlqp lq q  vdd vdd pmos_rvt l=20n nfin=4
Nlbn lb qb vss vss nmos_rvt l=20n nfin=4                             $ the same on qb
Nlbp lb qb vdd vdd pmos_rvt l=20n nfin=4

* OTHER THREE PHASES ON THE NODE
* Phase j rises at 0.05 + j*0.125 ns. Phases 2 and 3 start decided by .ic on the first input (q = 0),
* because from their metastable operating point the transient crawls until an edge.
Vck1 ck1 vss pulse(0 {vdd} 157.5p 15p 15p 235p 500p)
Vck2 ck2 vss pulse({vdd} 0 32.5p 15p 15p 235p 500p)
Vck3 ck3 vss pulse({vdd} 0 157.5p 15p 15p 235p 500p)
Xck1 vss vdd ck1 clk1 BUFx4_ASAP7_75t_R
Xck2 vss vdd ck2 clk2 BUFx4_ASAP7_75t_R
Xck3 vss vdd ck3 clk3 BUFx4_ASAP7_75t_R
Xs1 inp inn clk1 vss vss vss vss vss vss vdd q1 qb1 vdd vss rx_sa
Xs2 inp inn clk2 vss vss vss vss vss vss vdd q2 qb2 vdd vss rx_sa
Xs3 inp inn clk3 vss vss vss vss vss vss vdd q3 qb3 vdd vss rx_sa
.ic v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd}
.ic v(xs2.a)={vdd} v(xs2.b)=0 v(xs3.a)={vdd} v(xs3.b)=0

.control
save v(clk) v(q) v(vdd)
* +-1 mV decisions over the input common mode: from 0.45 V down, then up, to the first failure
set cmlo = 0.45
set cmhi = 0.45
foreach cm 0.45 0.40 0.35 0.30 0.25
  alterparam vcm = $cm
  reset
  tran 1p 1.8n
  let vh = v(vdd)[0]/2
  set cok = 1
  meas tran tc2 when v(clk)=vh rise=2
  let te2 = tc2 + 200p
  meas tran qe2 find v(q) at=$&te2
  if qe2 lt vh
    set cok = 0
  end
  meas tran tc3 when v(clk)=vh rise=3
  let te3 = tc3 + 200p
  meas tran qe3 find v(q) at=$&te3
  if qe3 gt vh
    set cok = 0
  end
  meas tran tc4 when v(clk)=vh rise=4
  let te4 = tc4 + 200p
  meas tran qe4 find v(q) at=$&te4
  if qe4 lt vh
    set cok = 0
  end
  destroy all
  if $cok eq 0
    break
  end
  set cmlo = $cm
end
foreach cm 0.50 0.55 0.60 0.65
  alterparam vcm = $cm
  reset
  tran 1p 1.8n
  let vh = v(vdd)[0]/2
  set cok = 1
  meas tran tc2 when v(clk)=vh rise=2
  let te2 = tc2 + 200p
  meas tran qe2 find v(q) at=$&te2
  if qe2 lt vh
    set cok = 0
  end
  meas tran tc3 when v(clk)=vh rise=3
  let te3 = tc3 + 200p
  meas tran qe3 find v(q) at=$&te3
  if qe3 gt vh
    set cok = 0
  end
  meas tran tc4 when v(clk)=vh rise=4
  let te4 = tc4 + 200p
  meas tran qe4 find v(q) at=$&te4
  if qe4 lt vh
    set cok = 0
  end
  destroy all
  if $cok eq 0
    break
  end
  set cmhi = $cm
end
let cmlomv = 1000*$cmlo
let cmhimv = 1000*$cmhi
set dok = 0
if ($cmlo le 0.35) and ($cmhi ge 0.6)
  set dok = 1
end
echo "cm_ok_min_mv = $&cmlomv"
echo "cm_ok_max_mv = $&cmhimv"
echo "decide_1mv_ok = $dok"
.endc
.end
