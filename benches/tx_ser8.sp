tx_ser8: slot widths, slot order, output edge, latency and power of the 8:1 serialiser at 16 GBd
.include spice/tx_ser8.sp
.include build/kitcells/bench.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vdm vdm 0 {vdd}
Vss vss 0 0

* PHASES
* t0 first rises at 200 ps and t(45j) 62.5j ps later. t180..t315 start high, as the complements of t0..t135.
Vt0 t0 0 pulse(0 {vdd} 192.5p 15p 15p 235p 500p)
Vt45 t45 0 pulse(0 {vdd} 255p 15p 15p 235p 500p)
Vt90 t90 0 pulse(0 {vdd} 317.5p 15p 15p 235p 500p)
Vt135 t135 0 pulse(0 {vdd} 380p 15p 15p 235p 500p)
Vt180 t180 0 pulse({vdd} 0 192.5p 15p 15p 235p 500p)
Vt225 t225 0 pulse({vdd} 0 255p 15p 15p 235p 500p)
Vt270 t270 0 pulse({vdd} 0 317.5p 15p 15p 235p 500p)
Vt315 t315 0 pulse({vdd} 0 380p 15p 15p 235p 500p)

* BYTES
* Each source holds the inverted bit and changes 100 ps after t0, as the logic launches on t0. Cycles 0
* and 1 send zeros, cycles 2..9 a walking one (d_k in cycle 2 + k), cycle 10 zeros, cycle 11 ones,
* cycles 12..19 the walking zero and cycle 20 ones, so every leading edge follows at least seven equal bits.
Vdk0 dk0s 0 pwl(0 {vdd} 1290p {vdd} 1310p 0 1790p 0 1810p {vdd} 5790p {vdd} 5810p 0 6290p 0 6310p {vdd} 6790p {vdd} 6810p 0)
Vdk1 dk1s 0 pwl(0 {vdd} 1790p {vdd} 1810p 0 2290p 0 2310p {vdd} 5790p {vdd} 5810p 0 6790p 0 6810p {vdd} 7290p {vdd} 7310p 0)
Vdk2 dk2s 0 pwl(0 {vdd} 2290p {vdd} 2310p 0 2790p 0 2810p {vdd} 5790p {vdd} 5810p 0 7290p 0 7310p {vdd} 7790p {vdd} 7810p 0)
Vdk3 dk3s 0 pwl(0 {vdd} 2790p {vdd} 2810p 0 3290p 0 3310p {vdd} 5790p {vdd} 5810p 0 7790p 0 7810p {vdd} 8290p {vdd} 8310p 0)
Vdk4 dk4s 0 pwl(0 {vdd} 3290p {vdd} 3310p 0 3790p 0 3810p {vdd} 5790p {vdd} 5810p 0 8290p 0 8310p {vdd} 8790p {vdd} 8810p 0)
Vdk5 dk5s 0 pwl(0 {vdd} 3790p {vdd} 3810p 0 4290p 0 4310p {vdd} 5790p {vdd} 5810p 0 8790p 0 8810p {vdd} 9290p {vdd} 9310p 0)
Vdk6 dk6s 0 pwl(0 {vdd} 4290p {vdd} 4310p 0 4790p 0 4810p {vdd} 5790p {vdd} 5810p 0 9290p 0 9310p {vdd} 9790p {vdd} 9810p 0)
Vdk7 dk7s 0 pwl(0 {vdd} 4790p {vdd} 4810p 0 5290p 0 5310p {vdd} 5790p {vdd} 5810p 0 9790p 0 9810p {vdd} 10290p {vdd} 10310p 0)
Xi0 vss vdd dk0s d0 INVx2_ASAP7_75t_R
Xi1 vss vdd dk1s d1 INVx2_ASAP7_75t_R
Xi2 vss vdd dk2s d2 INVx2_ASAP7_75t_R
Xi3 vss vdd dk3s d3 INVx2_ASAP7_75t_R
Xi4 vss vdd dk4s d4 INVx2_ASAP7_75t_R
Xi5 vss vdd dk5s d5 INVx2_ASAP7_75t_R
Xi6 vss vdd dk6s d6 INVx2_ASAP7_75t_R
Xi7 vss vdd dk7s d7 INVx2_ASAP7_75t_R

* SERIALISER
Xdut d0 d1 d2 d3 d4 d5 d6 d7 t0 t45 t90 t135 t180 t225 t270 t315 q vdm vss tx_ser8

* LOAD: TX_SST LEG INPUT
* The 10 + 10 fin first inverter of leg A with the gate load of its second inverter.
Nln ql q vss vss nmos_slvt l=20n nfin=10
Nlp ql q vdd vdd pmos_slvt l=20n nfin=10
Cl ql vss {5.4f*cfac}                                            $ gate load of the second inverter, 88 fins
Cwl q vss {cwire*cfac}                                            $ route to tx_sst

.control
set noaskquit
tran 1p 11.7n
let tstop = time[length(time)-1]
echo "tend = $&tstop"
if tstop lt 11.69e-9
  echo "ERROR: tx_ser8 transient stopped early"
  quit 1
end
let vl = 0.2*v(vdd)[0]
let vh = 0.5*v(vdd)[0]
let vu = 0.8*v(vdd)[0]
set vl = "$&vl"
set vh = "$&vh"
set vu = "$&vu"

* ISOLATED ONES (CYCLES 2..9) AND ZEROS (CYCLES 12..19)
* Slot k of cycle c opens nominally 375 + 62.5k ps after t0 rises in that cycle. Every crossing is searched
* from 30 ps before it, and one found earlier than that is a stale result of a failed search.
let wone = vector(8)
let wzero = vector(8)
let latr = vector(8)
let latf = vector(8)
let trise = vector(16)
let tfall = vector(16)
let nbad = 0
let k = 0
while k lt 8
  let ts = 200e-12 + 500e-12*(2 + k) + 375e-12 + 62.5e-12*k
  let td = ts - 30e-12
  meas tran a1 when v(q)=$vh rise=1 td=$&td
  meas tran a2 when v(q)=$vh fall=1 td=$&a1
  meas tran r20 when v(q)=$vl rise=1 td=$&td
  meas tran r80 when v(q)=$vu rise=1 td=$&td
  meas tran f80 when v(q)=$vu fall=1 td=$&a1
  meas tran f20 when v(q)=$vl fall=1 td=$&a1
  if (a1 lt td) or (a2 lt a1) or (r20 lt td) or (r80 lt r20) or (f80 lt a1) or (f20 lt f80)
    let nbad = nbad + 1
  end
  let wone[k] = a2 - a1
  let latr[k] = a1 - ts
  let trise[k] = r80 - r20
  let tfall[k] = f20 - f80
  let ts = ts + 5000e-12
  let td = ts - 30e-12
  meas tran b1 when v(q)=$vh fall=1 td=$&td
  meas tran b2 when v(q)=$vh rise=1 td=$&b1
  meas tran g80 when v(q)=$vu fall=1 td=$&td
  meas tran g20 when v(q)=$vl fall=1 td=$&td
  meas tran h20 when v(q)=$vl rise=1 td=$&b1
  meas tran h80 when v(q)=$vu rise=1 td=$&b1
  if (b1 lt td) or (b2 lt b1) or (g80 lt td) or (g20 lt g80) or (h20 lt b1) or (h80 lt h20)
    let nbad = nbad + 1
  end
  let wzero[k] = b2 - b1
  let latf[k] = b1 - ts
  let tfall[k + 8] = g20 - g80
  let trise[k + 8] = h80 - h20
  let k = k + 1
end

* SLOT WIDTHS
* A slot runs from its own leading edge to the next slot's, each after seven equal bits and taken as the
* mean of the rising and the falling edge, so the width is the window alone. The isolated pulses add the
* intersymbol interference of qb and q; half the rise-to-fall offset is the duty error.
let lat = 1e12*(latr + latf)/2
let slot = vector(8)
let k = 0
while k lt 7
  let slot[k] = 62.5 + lat[k + 1] - lat[k]
  let k = k + 1
end
let slot[7] = 62.5 + lat[0] - lat[7]
let s0 = slot[0]
echo "ser8_slot0_ps = $&s0"
let s1 = slot[1]
echo "ser8_slot1_ps = $&s1"
let s2 = slot[2]
echo "ser8_slot2_ps = $&s2"
let s3 = slot[3]
echo "ser8_slot3_ps = $&s3"
let s4 = slot[4]
echo "ser8_slot4_ps = $&s4"
let s5 = slot[5]
echo "ser8_slot5_ps = $&s5"
let s6 = slot[6]
echo "ser8_slot6_ps = $&s6"
let s7 = slot[7]
echo "ser8_slot7_ps = $&s7"
let smin = vecmin(slot)
let smax = vecmax(slot)
let serr = vecmax(abs(slot - 62.5))
let duty = 1e12*vecmax(abs(latr - latf))/2
let imin = 1e12*min(vecmin(wone), vecmin(wzero))
let imax = 1e12*max(vecmax(wone), vecmax(wzero))
let latency = mean(lat)
echo "ser8_slot_min_ps = $&smin"
echo "ser8_slot_max_ps = $&smax"
echo "ser8_slot_err_ps = $&serr"
echo "ser8_duty_err_ps = $&duty"
echo "ser8_isolated_min_ps = $&imin"
echo "ser8_isolated_max_ps = $&imax"
echo "ser8_latency_ps = $&latency"

* OUTPUT EDGE, 20 TO 80 %
let er = 1e12*vecmax(trise)
let ef = 1e12*vecmax(tfall)
let edge = max(er, ef)
echo "ser8_edge_rise_ps = $&er"
echo "ser8_edge_fall_ps = $&ef"
echo "ser8_edge_ps = $&edge"

* SLOT ORDER, CYCLES 2..20 MID-SLOT
let nerr = 0
let c = 2
while c lt 21
  let j = 0
  while j lt 8
    let tm = 200e-12 + 500e-12*c + 375e-12 + 62.5e-12*j + 31.25e-12 + latency*1e-12
    meas tran vs find v(q) at=$&tm
    let got = vs gt $vh
    let want = 1
    if c lt 10
      let want = (j eq (c - 2))
    end
    if c eq 10
      let want = 0
    end
    if (c gt 11) and (c lt 20)
      let want = (j ne (c - 12))
    end
    if got ne want
      let nerr = nerr + 1
    end
    let j = j + 1
  end
  let c = c + 1
end
let ok = nerr eq 0
echo "ser8_order_ok = $&ok"
echo "ser8_order_errors = $&nerr"

* CAPTURE, SETUP AND HOLD, CYCLES 2..9
* Each bit's master output is timed against the t180 edge that captures it, and each branch's data
* against its own slot: settled before the slot opens (setup) and held past its close (hold).
let cmar = vector(8)
let smar = vector(8)
let hmar = vector(8)
let k = 0
foreach nd xdut.f0 xdut.f1 xdut.f2 xdut.f3 xdut.g4 xdut.g5 xdut.g6 xdut.g7
  let tc = 200e-12 + 500e-12*(2 + k)
  let ts = tc + 375e-12 + 62.5e-12*k
  let te = ts + 62.5e-12
  meas tran tf when v($nd)=$vh rise=1 td=$&tc
  meas tran th when v($nd)=$vh fall=1 td=$&ts
  if (tf lt tc) or (th lt ts)
    let nbad = nbad + 1
  end
  let smar[k] = 1e12*(ts - tf)
  let hmar[k] = 1e12*(th - te)
  let k = k + 1
end
let k = 0
foreach nd xdut.m0q xdut.m1q xdut.m2q xdut.m3q xdut.m4q xdut.m5q xdut.m6q xdut.m7q
  let tc = 200e-12 + 500e-12*(2 + k)
  meas tran tm when v($nd)=$vh rise=1 td=$&tc
  if tm lt tc
    let nbad = nbad + 1
  end
  let cmar[k] = 1e12*(tc + 250e-12 - tm)
  let k = k + 1
end
let cm = vecmin(cmar)
let sm = vecmin(smar)
let hm = vecmin(hmar)
echo "ser8_capture_margin_ps = $&cm"
echo "ser8_setup_margin_ps = $&sm"
echo "ser8_hold_margin_ps = $&hm"

* SERIALISER POWER ON ITS OWN SUPPLY, CYCLES 12..19
meas tran idm avg i(vdm) from=6.2n to=10.2n
let pw = -1e6*idm*v(vdd)[0]
echo "ser8_power_uw = $&pw"

echo "ser8_meas_failures = $&nbad"

* BUDGET
* Slot width 62.5 +- 1 ps, slot order d0..d7, output edge at most 15 ps (20 to 80 %).
let pass = (serr le 1) and ok and (edge le 15) and (nbad eq 0)
echo "ser8_budget_pass = $&pass"
.endc
.end
