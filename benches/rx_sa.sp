rx_sa: clock-to-q at 1, 10 and 100 mV, power, clock-pin load, kickback
.include spice/rx_sa.sp
.include build/kitcells/bench.sp

* The input changes sign every cycle, so each decision starts from the opposite one: -10, +1, -1,
* +1, -10, +10, -10, +100, -100, +100 mV. tcq is clk 50 % to q 50 %, the slower edge.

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
save v(clk) v(q) v(qb) v(inp) v(inn) v(sp) v(sn) i(vda) i(vckm) v(vdd)
tran 1p 5.05n
let vh = v(vdd)[0]/2
let vdi = v(inp)-v(inn)-v(sp)+v(sn)
let vci = (v(inp)+v(inn)-v(sp)-v(sn))/2
set ok = 1
meas tran tc2 when v(clk)=vh rise=2
meas tran tq2 when v(q)=vh rise=1 td=$&tc2
let tcq2 = tq2 - tc2
let tend2 = tc2 + 400p
meas tran qe2 find v(q) at=$&tend2
if (qe2 lt vh) or (tcq2 gt 300p) or (tcq2 lt 0)
  set ok = 0
end
meas tran tc3 when v(clk)=vh rise=3
meas tran tq3 when v(q)=vh fall=1 td=$&tc3
let tcq3 = tq3 - tc3
let tend3 = tc3 + 400p
meas tran qe3 find v(q) at=$&tend3
if (qe3 gt vh) or (tcq3 gt 300p) or (tcq3 lt 0)
  set ok = 0
end
meas tran tc4 when v(clk)=vh rise=4
meas tran tq4 when v(q)=vh rise=1 td=$&tc4
let tcq4 = tq4 - tc4
let tend4 = tc4 + 400p
meas tran qe4 find v(q) at=$&tend4
if (qe4 lt vh) or (tcq4 gt 300p) or (tcq4 lt 0)
  set ok = 0
end
meas tran tc5 when v(clk)=vh rise=5
meas tran tq5 when v(q)=vh fall=1 td=$&tc5
let tcq5 = tq5 - tc5
let tend5 = tc5 + 400p
meas tran qe5 find v(q) at=$&tend5
if (qe5 gt vh) or (tcq5 gt 300p) or (tcq5 lt 0)
  set ok = 0
end
meas tran tc6 when v(clk)=vh rise=6
meas tran tq6 when v(q)=vh rise=1 td=$&tc6
let tcq6 = tq6 - tc6
let tend6 = tc6 + 400p
meas tran qe6 find v(q) at=$&tend6
if (qe6 lt vh) or (tcq6 gt 300p) or (tcq6 lt 0)
  set ok = 0
end
meas tran tc7 when v(clk)=vh rise=7
meas tran tq7 when v(q)=vh fall=1 td=$&tc7
let tcq7 = tq7 - tc7
let tend7 = tc7 + 400p
meas tran qe7 find v(q) at=$&tend7
if (qe7 gt vh) or (tcq7 gt 300p) or (tcq7 lt 0)
  set ok = 0
end
meas tran tc8 when v(clk)=vh rise=8
meas tran tq8 when v(q)=vh rise=1 td=$&tc8
let tcq8 = tq8 - tc8
let tend8 = tc8 + 400p
meas tran qe8 find v(q) at=$&tend8
if (qe8 lt vh) or (tcq8 gt 300p) or (tcq8 lt 0)
  set ok = 0
end
meas tran tc9 when v(clk)=vh rise=9
meas tran tq9 when v(q)=vh fall=1 td=$&tc9
let tcq9 = tq9 - tc9
let tend9 = tc9 + 400p
meas tran qe9 find v(q) at=$&tend9
if (qe9 gt vh) or (tcq9 gt 300p) or (tcq9 lt 0)
  set ok = 0
end
meas tran tc10 when v(clk)=vh rise=10
meas tran tq10 when v(q)=vh rise=1 td=$&tc10
let tcq10 = tq10 - tc10
let tend10 = tc10 + 400p
meas tran qe10 find v(q) at=$&tend10
if (qe10 lt vh) or (tcq10 gt 300p) or (tcq10 lt 0)
  set ok = 0
end
let f1 = 1e12*max(max(tcq2, tcq3), tcq4)
let f10 = 1e12*max(max(tcq5, tcq6), tcq7)
let f100 = 1e12*max(max(tcq8, tcq9), tcq10)
let f1min = 1e12*min(min(tcq2, tcq3), tcq4)
* kickback onto the inputs around the 1 mV edges 3 and 4
let kd = 0
let kc = 0
let ka = tc3 - 20p
let kb = tc3 + 150p
meas tran kdmax3 max vdi from=$&ka to=$&kb
meas tran kdmin3 min vdi from=$&ka to=$&kb
meas tran kcmax3 max vci from=$&ka to=$&kb
meas tran kcmin3 min vci from=$&ka to=$&kb
let kd = max(kd, max(abs(kdmax3), abs(kdmin3)))
let kc = max(kc, max(abs(kcmax3), abs(kcmin3)))
let ka = tc4 - 20p
let kb = tc4 + 150p
meas tran kdmax4 max vdi from=$&ka to=$&kb
meas tran kdmin4 min vdi from=$&ka to=$&kb
meas tran kcmax4 max vci from=$&ka to=$&kb
meas tran kcmin4 min vci from=$&ka to=$&kb
let kd = max(kd, max(abs(kdmax4), abs(kdmin4)))
let kc = max(kc, max(abs(kcmax4), abs(kcmin4)))
* power of rx_sa's own supply over nine cycles, and the clock pin's charge on edge 6
meas tran ida avg i(vda) from=0.3n to=4.8n
let pw = -1e6*ida*v(vdd)[0]
let qa = tc6 - 60p
let qb6 = tc6 + 60p
meas tran qck integ i(vckm) from=$&qa to=$&qb6
let cck = 1e15*qck/v(vdd)[0]
let kdmv = 1000*kd
let kcmv = 1000*kc
echo "tcq_1mv_ps = $&f1"
echo "tcq_1mv_min_ps = $&f1min"
echo "tcq_10mv_ps = $&f10"
echo "tcq_100mv_ps = $&f100"
echo "power_uw = $&pw"
echo "clk_cap_ff = $&cck"
echo "kick_dm_mv = $&kdmv"
echo "kick_cm_mv = $&kcmv"
echo "sequence_ok = $ok"
.endc
.end
