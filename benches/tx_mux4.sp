tx_mux4: window widths, latency, launch and capture margins, slot order, power of the 4:1 mux
.include spice/tx_mux4.sp
.include build/kitcells/bench.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vdm vdm 0 {vdd}
Vss vss 0 0

* PHASES
* ck180 and ck270 start as the complements of ck0 and ck90, so the four phases start in a consistent state.
Vc0 c0s 0 pulse({vdd} 0 40p 20p 20p 230p 500p)
Vc1 c1s 0 pulse({vdd} 0 165p 20p 20p 230p 500p)
Vc2 c2s 0 pulse(0 {vdd} 40p 20p 20p 230p 500p)
Vc3 c3s 0 pulse(0 {vdd} 165p 20p 20p 230p 500p)
Xb0 vss vdd c0s ck0 INVx4_ASAP7_75t_R
Xb1 vss vdd c1s ck90 INVx4_ASAP7_75t_R
Xb2 vss vdd c2s ck180 INVx4_ASAP7_75t_R
Xb3 vss vdd c3s ck270 INVx4_ASAP7_75t_R

* NIBBLES
* Each source holds the inverted bit and changes 100 ps after ck0, as the logic launches on ck0.
Vdk0 dk0s 0 pwl(0 0 1640p 0 1660p {vdd} 3140p {vdd} 3160p 0 4140p 0 4160p {vdd} 4640p {vdd} 4660p 0 5140p 0 5160p {vdd})
Vdk1 dk1s 0 pwl(0 {vdd} 1640p {vdd} 1660p 0 3140p 0 3160p {vdd} 3640p {vdd} 3660p 0 4640p 0 4660p {vdd} 5140p {vdd} 5160p 0 5640p 0 5660p {vdd})
Vdk2 dk2s 0 pwl(0 0 1640p 0 1660p {vdd} 3140p {vdd} 3160p 0 3640p 0 3660p {vdd} 4140p {vdd} 4160p 0 4640p 0 4660p {vdd} 5140p {vdd} 5160p 0 5640p 0 5660p {vdd})
Vdk3 dk3s 0 pwl(0 {vdd} 1640p {vdd} 1660p 0 3140p 0 3160p {vdd} 4640p {vdd} 4660p 0 5640p 0 5660p {vdd})
Xi0 vss vdd dk0s d0 INVx2_ASAP7_75t_R
Xi1 vss vdd dk1s d1 INVx2_ASAP7_75t_R
Xi2 vss vdd dk2s d2 INVx2_ASAP7_75t_R
Xi3 vss vdd dk3s d3 INVx2_ASAP7_75t_R

* MUX
Xdut d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdm vss tx_mux4

* LOAD: TX_SST LEG INPUT
Nln ql q vss vss nmos_slvt l=20n nfin=10
Nlp ql q vdd vdd pmos_slvt l=20n nfin=10
Cl ql vss {5.4f*cfac}                                            $ gate load of the second inverter, 88 fins
.control
set noaskquit
tran 2p 6.1n
let tstop = time[length(time)-1]
if tstop lt 6.09e-9
  echo "ERROR: tx_mux4 transient stopped early"
  quit 1
end
let vh = v(vdd)[0]/2
set vh = "$&vh"

* CK0 EDGES AT THE MUX PIN
meas tran tk1 when v(ck0)=$vh rise=1 td=500p
meas tran tk3 when v(ck0)=$vh rise=1 td=1500p
meas tran tk4 when v(ck0)=$vh rise=1 td=2000p
meas tran tk6 when v(ck0)=$vh rise=1 td=3000p

* WINDOWS FROM C1 (1010) AND C4 (0101)
let t = tk1 + 320e-12
meas tran e0 when v(q)=$vh rise=1 td=$&t
meas tran e1 when v(q)=$vh fall=1 td=$&e0
meas tran e2 when v(q)=$vh rise=1 td=$&e1
meas tran e3 when v(q)=$vh fall=1 td=$&e2
meas tran e4 when v(q)=$vh rise=1 td=$&e3
let t = tk4 + 320e-12
meas tran h0 when v(q)=$vh fall=1 td=$&t
meas tran h1 when v(q)=$vh rise=1 td=$&h0
meas tran h2 when v(q)=$vh fall=1 td=$&h1
meas tran h3 when v(q)=$vh rise=1 td=$&h2
meas tran h4 when v(q)=$vh fall=1 td=$&h3
let w = vector(4)
let wp = vector(4)
let w[0] = e1 - e0
let w[1] = e2 - e1
let w[2] = e3 - e2
let w[3] = e4 - e3
let wp[0] = h1 - h0
let wp[1] = h2 - h1
let wp[2] = h3 - h2
let wp[3] = h4 - h3
let win = (w + wp)/2
let duty = abs(w - wp)/2
let lat = 1e12*(e0 - tk1)
let lat4 = 1e12*(h0 - tk4)
echo "mux_latency_ps = $&lat"
echo "mux_latency_c4_ps = $&lat4"
let win_ps = 1e12*win
let x0 = win_ps[0]
let x1 = win_ps[1]
let x2 = win_ps[2]
let x3 = win_ps[3]
echo "mux_win0_ps = $&x0"
echo "mux_win1_ps = $&x1"
echo "mux_win2_ps = $&x2"
echo "mux_win3_ps = $&x3"
* excess of the high pulses
let hd = 1e12*((w[0] - wp[0]) + (w[2] - wp[2]))/4
echo "mux_high_excess_ps = $&hd"
* phase pair skew at the pins
meas tran tkf when v(ck180)=$vh fall=1 td=500p
let pps = 1e12*(tk1 - tkf)
echo "mux_phase_pair_skew_ps = $&pps"
let skew = vecmax(abs(win_ps - 125))
let dut = 1e12*vecmax(duty)
echo "mux_skew_ps = $&skew"
echo "mux_duty_ps = $&dut"

* LAUNCH AND CAPTURE IN C3
meas tran tc180 when v(ck180)=$vh rise=1 td=$&tk3
meas tran td0 when v(d0)=$vh cross=1 td=$&tk3
meas tran td1 when v(d1)=$vh cross=1 td=$&tk3
meas tran td2 when v(d2)=$vh cross=1 td=$&tk3
meas tran td3 when v(d3)=$vh cross=1 td=$&tk3
meas tran tm0 when v(xdut.m0q)=$vh cross=1 td=$&tk3
meas tran tm1 when v(xdut.m1q)=$vh cross=1 td=$&tk3
meas tran tm2 when v(xdut.m2q)=$vh cross=1 td=$&tk3
meas tran tm3 when v(xdut.m3q)=$vh cross=1 td=$&tk3
let lmax = 1e12*(max(max(td0, td1), max(td2, td3)) - tk3)
let lmin = 1e12*(min(min(td0, td1), min(td2, td3)) - tk3)
let cmar = 1e12*(tc180 - max(max(tm0, tm1), max(tm2, tm3)))
echo "mux_launch_min_ps = $&lmin"
echo "mux_launch_max_ps = $&lmax"
echo "mux_capture_margin_ps = $&cmar"

* BRANCH HOLD (C5) AND SETUP (C6)
meas tran tf0 when v(xdut.f0)=$vh cross=1 td=$&tk6
meas tran tf1 when v(xdut.f1)=$vh cross=1 td=$&tk6
meas tran tg2 when v(xdut.g2)=$vh cross=1 td=$&tk6
meas tran tg3 when v(xdut.g3)=$vh cross=1 td=$&tk6
let t = tk6 - 100e-12
meas tran cl0 when v(ck180)=$vh fall=1 td=$&t
meas tran cl1 when v(ck270)=$vh fall=1 td=$&tk6
let t = tk6 + 100e-12
meas tran cl2 when v(ck0)=$vh fall=1 td=$&t
let t = tk6 + 200e-12
meas tran cl3 when v(ck90)=$vh fall=1 td=$&t
meas tran op0 when v(ck270)=$vh rise=1 td=$&tk6
let t = tk6 + 100e-12
meas tran op1 when v(ck0)=$vh rise=1 td=$&t
let t = tk6 + 200e-12
meas tran op2 when v(ck90)=$vh rise=1 td=$&t
let t = tk6 + 300e-12
meas tran op3 when v(ck180)=$vh rise=1 td=$&t
let smar = 1e12*min(min(op0 - tf0, op1 - tf1), min(op2 - tg2, op3 - tg3))
let hmar = 1e12*min(min(tf0 - cl0, tf1 - cl1), min(tg2 - cl2, tg3 - cl3))
echo "mux_setup_margin_ps = $&smar"
echo "mux_hold_margin_ps = $&hmar"

* SLOT ORDER, C7..C10 MID-UI
set bits = ( 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 )
let nerr = 0
let n = 0
foreach b $bits
  let c = 7 + floor(n/4)
  let k = n - 4*floor(n/4)
  let ts = tk1 + (c - 1)*500e-12 + lat*1e-12 + k*125e-12 + 62.5e-12
  meas tran vs find v(q) at=$&ts
  let got = vs gt $vh
  if got ne $b
    let nerr = nerr + 1
  end
  let n = n + 1
end
let ok = nerr eq 0
echo "mux_order_ok = $&ok"
echo "mux_order_errors = $&nerr"

* MUX POWER ON ITS OWN SUPPLY
let t1 = tk1 + 6*500e-12 + 375e-12
let t2 = tk1 + 10*500e-12 + 375e-12
meas tran idm avg i(vdm) from=$&t1 to=$&t2
let pw = -1e6*idm*v(vdd)[0]
echo "mux_power_uw = $&pw"
.endc
.end
