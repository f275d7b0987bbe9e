tx_mux4: window widths, latency, launch and capture margins, slot order, power of the 4:1 mux
* The mux is clocked by four 2 GHz phases (pulse sources with 20 ps edges through kit INVx4 cells, one
* per phase; the kit BUFx4 crawls at ff: design failures log) and fed by four kit INVx2 cells from PWL
* sources that change 100 ps after each ck0 edge, as
* the RTL launches d0..d3 on ck0 (launch delays of 40..200 ps: benches/tx_wire_r6.sp). q drives an
* equivalent of tx_sst's leg input: its first inverter (n5 + p5 slvt) loaded by the 44 fins of its second.
* Nibbles d0 d1 d2 d3 launched at ck0 edge c = 0..11:
*   c0..c2 1010: q toggles every UI; widths of c1's slots (d0, d2 high pulses, d1, d3 low)
*   c3..c5 0101: the same slots with the other polarity (c4); the mean is the window, the half difference
*                the duty distortion of the mux; c3 toggles every input: launch and capture timing
*   c6     1010: every input toggles again: hold (c5's slots) and setup (c6's slots) of each branch input
*   c7..c10 1100 0110 1001 0111: the slot order, q sampled in the middle of each UI
* Figures (echo name = value): mux_latency_ps (ck0 rising at the mux pin to the start of d0's slot at q),
* mux_win<k>_ps, mux_skew_ps (largest |window - 125 ps|), mux_duty_ps (largest half difference),
* mux_launch_max_ps (latest d_k after ck0), mux_capture_margin_ps (ck180 rising minus the latest master
* output), mux_setup_margin_ps / mux_hold_margin_ps (branch inputs against their windows), mux_order_ok,
* mux_phase_pair_skew_ps (ck0 rising minus ck180 falling at the pins: the phase source's share of the
* duty figure), mux_order_errors, mux_power_uw (the mux's own supply over four cycles of c7..c10's slots).
.include spice/tx_mux4.sp
.include build/kitcells/bench.sp
Vdd vdd 0 {vdd}
Vdm vdm 0 {vdd}
Vss vss 0 0
* 2 GHz phases (inverted by the INVx4 cells): 50 % points of ck0 at 50 ps + n*500 ps at the source, 20 ps
* edges, 125 ps apart; ck180 and ck270 are the complements of ck0 and ck90, so that the four phases start
* in a consistent state
Vc0 c0s 0 pulse({vdd} 0 40p 20p 20p 230p 500p)
Vc1 c1s 0 pulse({vdd} 0 165p 20p 20p 230p 500p)
Vc2 c2s 0 pulse(0 {vdd} 40p 20p 20p 230p 500p)
Vc3 c3s 0 pulse(0 {vdd} 165p 20p 20p 230p 500p)
Xb0 vss vdd c0s ck0 INVx4_ASAP7_75t_R
Xb1 vss vdd c1s ck90 INVx4_ASAP7_75t_R
Xb2 vss vdd c2s ck180 INVx4_ASAP7_75t_R
Xb3 vss vdd c3s ck270 INVx4_ASAP7_75t_R
* launch: the RTL's nibble, 20 ps edges from PWL sources through kit INVx2 cells (PWL = not bit),
* changing 100 ps after each ck0 50 % point at the source; the d pins settle ~100 ps after ck0 at the mux
Vdk0 dk0s 0 pwl(0 0 1640p 0 1660p {vdd} 3140p {vdd} 3160p 0 4140p 0 4160p {vdd} 4640p {vdd} 4660p 0 5140p 0 5160p {vdd})
Vdk1 dk1s 0 pwl(0 {vdd} 1640p {vdd} 1660p 0 3140p 0 3160p {vdd} 3640p {vdd} 3660p 0 4640p 0 4660p {vdd} 5140p {vdd} 5160p 0 5640p 0 5660p {vdd})
Vdk2 dk2s 0 pwl(0 0 1640p 0 1660p {vdd} 3140p {vdd} 3160p 0 3640p 0 3660p {vdd} 4140p {vdd} 4160p 0 4640p 0 4660p {vdd} 5140p {vdd} 5160p 0 5640p 0 5660p {vdd})
Vdk3 dk3s 0 pwl(0 {vdd} 1640p {vdd} 1660p 0 3140p 0 3160p {vdd} 4640p {vdd} 4660p 0 5640p 0 5660p {vdd})
Xi0 vss vdd dk0s d0 INVx2_ASAP7_75t_R
Xi1 vss vdd dk1s d1 INVx2_ASAP7_75t_R
Xi2 vss vdd dk2s d2 INVx2_ASAP7_75t_R
Xi3 vss vdd dk3s d3 INVx2_ASAP7_75t_R
Xdut d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdm vss tx_mux4
* load: tx_sst's leg-input inverter and the gate load of its second inverter (44 fins x 0.061 fF)
Nln ql q vss vss nmos_slvt l=20n nfin=5
Nlp ql q vdd vdd pmos_slvt l=20n nfin=5
Cl ql vss {2.7f*cfac}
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
* ---- ck0 rising edges at the mux pin
meas tran tk1 when v(ck0)=$vh rise=1 td=500p
meas tran tk3 when v(ck0)=$vh rise=1 td=1500p
meas tran tk4 when v(ck0)=$vh rise=1 td=2000p
meas tran tk6 when v(ck0)=$vh rise=1 td=3000p
* ---- c1 slots (1010) and c4 slots (0101) at q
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
* high pulses of c1 (slots d0, d2) against the same slots low in c4: > 0 when q rises early or falls late
let hd = 1e12*((w[0] - wp[0]) + (w[2] - wp[2]))/4
echo "mux_high_excess_ps = $&hd"
* the phases' own rise/fall mismatch at the pins: ck0 rising against ck180 falling (a window opens on the
* nmos side with a rising phase and on the pmos side with its complement falling)
meas tran tkf when v(ck180)=$vh fall=1 td=500p
let pps = 1e12*(tk1 - tkf)
echo "mux_phase_pair_skew_ps = $&pps"
let skew = vecmax(abs(win_ps - 125))
let dut = 1e12*vecmax(duty)
echo "mux_skew_ps = $&skew"
echo "mux_duty_ps = $&dut"
* ---- launch (d_k after ck0) and capture (ck180 rising minus master output) in c3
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
* ---- branch inputs against their windows: c5's slots (hold), c6's slots (setup)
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
* ---- slot order: c7..c10, q sampled mid-UI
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
* ---- the mux's own power over four cycles (its supply vdm; clock and data cells not counted)
let t1 = tk1 + 6*500e-12 + 375e-12
let t2 = tk1 + 10*500e-12 + 375e-12
meas tran idm avg i(vdm) from=$&t1 to=$&t2
let pw = -1e6*idm*v(vdd)[0]
echo "mux_power_uw = $&pw"
.endc
.end
