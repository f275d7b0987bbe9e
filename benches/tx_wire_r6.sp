tx_wire_r6: design-review R6, the slot order at the pad with data launched 40, 100 and 200 ps after ck0
.include spice/tx_mux4.sp
.include spice/tx_sst.sp
.include spice/pad.sp
.include spice/hier/tx_wire.sp
.include build/kitcells/bench.sp

* Put 1 Gohm from every node to ground, because the operating point of the kit cells with the driver
* does not converge without it.
.option rshunt=1e9

* SUPPLIES AND PHASES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vt vtt 0 {vdd/2}
Vc0 c0s 0 pulse({vdd} 0 40p 20p 20p 230p 500p)
Vc1 c1s 0 pulse({vdd} 0 165p 20p 20p 230p 500p)
Vc2 c2s 0 pulse(0 {vdd} 40p 20p 20p 230p 500p)
Vc3 c3s 0 pulse(0 {vdd} 165p 20p 20p 230p 500p)
Xb0 vss vdd c0s ck0 INVx4_ASAP7_75t_R
Xb1 vss vdd c1s ck90 INVx4_ASAP7_75t_R
Xb2 vss vdd c2s ck180 INVx4_ASAP7_75t_R
Xb3 vss vdd c3s ck270 INVx4_ASAP7_75t_R

* NIBBLES OF LEGS A AND B
* They change 38 ps (c1..c3), 100 ps (c0, c4..c6, c10) and 206 ps (c7..c9) after ck0; every bit toggles in c2, c5, c8.
VA0 sA0 0 pwl(0 {vdd} 578p {vdd} 598p 0 1078p 0 1098p {vdd} 1578p {vdd} 1598p 0 2140p 0 2160p {vdd} 2640p {vdd} 2660p 0 3746p 0 3766p {vdd} 4246p {vdd} 4266p 0 4746p 0 4766p {vdd})
VA1 sA1 0 pwl(0 {vdd} 578p {vdd} 598p 0 1078p 0 1098p {vdd} 2140p {vdd} 2160p 0 2640p 0 2660p {vdd} 3140p {vdd} 3160p 0 4246p 0 4266p {vdd} 4746p {vdd} 4766p 0 5140p 0 5160p {vdd})
VA2 sA2 0 pwl(0 {vdd} 1078p {vdd} 1098p 0 1578p 0 1598p {vdd} 2140p {vdd} 2160p 0 2640p 0 2660p {vdd} 3140p {vdd} 3160p 0 3746p 0 3766p {vdd} 4246p {vdd} 4266p 0 5140p 0 5160p {vdd})
VA3 sA3 0 pwl(0 {vdd} 1078p {vdd} 1098p 0 2140p 0 2160p {vdd} 2640p {vdd} 2660p 0 3140p 0 3160p {vdd} 3746p {vdd} 3766p 0 4246p 0 4266p {vdd} 4746p {vdd} 4766p 0 5140p 0 5160p {vdd})
VB0 sB0 0 pwl(0 {vdd} 578p {vdd} 598p 0 1078p 0 1098p {vdd} 2140p {vdd} 2160p 0 2640p 0 2660p {vdd} 3140p {vdd} 3160p 0 4246p 0 4266p {vdd})
VB1 sB1 0 pwl(0 {vdd} 1078p {vdd} 1098p 0 2640p 0 2660p {vdd} 3746p {vdd} 3766p 0 4246p 0 4266p {vdd})
VB2 sB2 0 pwl(0 {vdd} 578p {vdd} 598p 0 1078p 0 1098p {vdd} 1578p {vdd} 1598p 0 2140p 0 2160p {vdd} 2640p {vdd} 2660p 0 3140p 0 3160p {vdd} 3746p {vdd} 3766p 0 4246p 0 4266p {vdd} 4746p {vdd} 4766p 0 5140p 0 5160p {vdd})
VB3 sB3 0 pwl(0 {vdd} 1078p {vdd} 1098p 0 1578p 0 1598p {vdd} 2640p {vdd} 2660p 0 3140p 0 3160p {vdd} 4246p {vdd} 4266p 0 4746p 0 4766p {vdd})
XiA0 vss vdd sA0 dA0 INVx2_ASAP7_75t_R
XiA1 vss vdd sA1 dA1 INVx2_ASAP7_75t_R
XiA2 vss vdd sA2 dA2 INVx2_ASAP7_75t_R
XiA3 vss vdd sA3 dA3 INVx2_ASAP7_75t_R
XiB0 vss vdd sB0 dB0 INVx2_ASAP7_75t_R
XiB1 vss vdd sB1 dB1 INVx2_ASAP7_75t_R
XiB2 vss vdd sB2 dB2 INVx2_ASAP7_75t_R
XiB3 vss vdd sB3 dB3 INVx2_ASAP7_75t_R

* ONE WIRE AT CODE 32
Xw dA0 dA1 dA2 dA3 dB0 dB1 dB2 dB3 ck0 ck90 ck180 ck270
+ vss vss vss vss vss vdd vss vss vss vss vss vdd pad vdd vss tx_wire
Rl pad vtt {50*rfac}
.control
set noaskquit
tran 2p 5.6n
let tstop = time[length(time)-1]
if tstop lt 5.59e-9
  echo "ERROR: tx_wire_r6 transient stopped early"
  quit 1
end
let vd = v(vdd)[0]
let vh = vd/2
set vh = "$&vh"
let thr = 0.1333*vd
meas tran tk1 when v(ck0)=$vh rise=1 td=500p
let t = tk1 + 300e-12
meas tran tl when v(pad)=$vh rise=1 td=$&t
let lat = tl - tk1
let x = 1e12*lat
echo "r6_latency_ps = $&x"

* LEVELS MID-UI, C1..C9
set lev = ( 3 1 -1 -3 -3 -1 1 3 1 -1 -1 1 -1 3 1 -3 1 -3 -1 3 3 1 1 -3 -1 3 -1 1 1 -3 1 -1 -3 1 3 1 )
let err = 0*vector(3)
let n = 0
foreach l $lev
  let c = 1 + floor(n/4)
  let k = n - 4*floor(n/4)
  let ts = tk1 + (c - 1)*500e-12 + lat + k*125e-12 + 62.5e-12
  meas tran vs find v(pad) at=$&ts
  let dv = vs - vh
  let got = -3
  if dv gt -thr
    let got = -1
  end
  if dv gt 0
    let got = 1
  end
  if dv gt thr
    let got = 3
  end
  let miss = abs(got - ($l))
  if miss gt 0.5
    let g = floor((c - 1)/3)
    let err[g] = err[g] + 1
  end
  let n = n + 1
end
let ok = err[0] eq 0
echo "r6_order_ok_d40 = $&ok"
let ok = err[1] eq 0
echo "r6_order_ok_d100 = $&ok"
let ok = err[2] eq 0
echo "r6_order_ok_d200 = $&ok"
let x = err[0] + err[1] + err[2]
echo "r6_errors = $&x"

* MARGINS AND ARRIVALS IN C2, C5, C8
let mmin = 1e6
foreach cyc 2 5 8
  let t = tk1 + ($cyc - 1)*500e-12 - 20e-12
  meas tran tk when v(ck0)=$vh rise=1 td=$&t
  meas tran tc when v(ck180)=$vh rise=1 td=$&tk
  let early = 1
  let late = 0
  let arr = 0
  foreach nd xw.xma.m0q xw.xma.m1q xw.xma.m2q xw.xma.m3q xw.xmb.m0q xw.xmb.m1q xw.xmb.m2q xw.xmb.m3q
    meas tran tm when v($nd)=$vh cross=1 td=$&tk
    let early = min(early, tm)
    let late = max(late, tm)
  end
  foreach nd dA0 dA1 dA2 dA3 dB0 dB1 dB2 dB3
    meas tran ta when v($nd)=$vh cross=1 td=$&tk
    let arr = max(arr, ta)
  end
  let hm = 1e12*(early - tk)
  let sm = 1e12*(tc - late)
  let ar = 1e12*(arr - tk)
  let mmin = min(mmin, min(hm, sm))
  if $cyc eq 2
    echo "r6_hold_margin_d40_ps = $&hm"
    echo "r6_setup_margin_d40_ps = $&sm"
    echo "r6_arrive_d40_ps = $&ar"
  end
  if $cyc eq 5
    echo "r6_hold_margin_d100_ps = $&hm"
    echo "r6_setup_margin_d100_ps = $&sm"
    echo "r6_arrive_d100_ps = $&ar"
  end
  if $cyc eq 8
    echo "r6_hold_margin_d200_ps = $&hm"
    echo "r6_setup_margin_d200_ps = $&sm"
    echo "r6_arrive_d200_ps = $&ar"
  end
end
echo "r6_margin_min_ps = $&mmin"
.endc
.end
