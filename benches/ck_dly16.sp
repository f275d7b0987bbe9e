ck_dly16 bench: delays of both chains over a representative code set, range, steps, monotonicity and o/ob skew
.include spice/rx_bias.sp
.include spice/ck_dly16.sp
.param code=0

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vmeas vdd vddl 0
Xbias vbn vbp ibd vdd 0 rx_bias

* CODE
* Static sources of 0 or vdd, set per run by alterparam.
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vc6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}

* CLOCK
* Complementary 8 GHz clocks with 15 ps edges, crossing at vdd/2 every 62.5 ps.
Vi i 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
Vib ib 0 pulse({vdd} 0 20p 15p 15p 47.5p 125p)
Xdl i ib ibd c0 c1 c2 c3 c4 c5 c6 o ob vddl 0 ck_dly16

* DIVIDER LOAD
* ck_div4's clock gates: 20 nmos and 8 pmos fins on each of i and ib, and the pin's wire.
Nlon 0 o 0 0 nmos_slvt l=20n nfin=20
Nlop vdd o vdd vdd pmos_slvt l=20n nfin=8
Nlbn 0 ob 0 0 nmos_slvt l=20n nfin=20
Nlbp vdd ob vdd vdd pmos_slvt l=20n nfin=8
Clo o 0 {cwire*cfac}
Clb ob 0 {cwire*cfac}

* The decoder's stack nodes and the loads behind open switches float in DC, and the kit's gate
* leakage drives such a node far out of range without a shunt.
.option rshunt=1e9 method=gear maxord=2

* The stop time holds the third edges at tt and ff. At ss the delay at code 127 passes 420 ps and
* the stop time must be 0.9 ns.
.tran 2p 0.7n

.control
set noaskquit

* CODES
* A representative set rather than all 128 codes, to keep the scan near 12 CPU-minutes at tt: every
* fine step of row 1, every carry from code 8k-1 to 8k with the fine step after four of them, and the
* last two steps of row 16, whose stage is next to the output buffers.
compose clist values 0 1 2 3 4 5 6 7 8 9 15 16 17 23 24 31 32 39 40 47 48 55 56 63 64 65 71 72 79 80 87 88 95 96 103 104 111 112 119 120 121 125 126 127
let ncode = length(clist)

* RUNS
* Each edge is timed on the third clock period. A code whose run failed keeps -1000 ps, so its
* steps fail loudly.
let dr = vector(ncode)*0 - 1000
let df = vector(ncode)*0 - 1000
let dbr = vector(ncode)*0 - 1000
let dbf = vector(ncode)*0 - 1000
let skew = vector(ncode)*0 + 1000
let split = vector(ncode)*0 + 1000
let ip = vector(ncode)
let tmin = 1
let k = 0
while k lt ncode
  let cc = clist[k]
  alterparam code = $&cc
  reset
  run
  let tlast = time[length(time)-1]
  let tmin = min(tmin, tlast)
  let hv = v(vdd)[0]/2
  meas tran tir when v(i)=$&hv rise=3
  meas tran tif when v(i)=$&hv fall=3
  meas tran tor when v(o)=$&hv rise=3
  meas tran tof when v(o)=$&hv fall=3
  meas tran tbr when v(ob)=$&hv rise=3
  meas tran tbf when v(ob)=$&hv fall=3
  meas tran idl avg i(Vmeas) from=0.3n to=0.675n
  let dr[k] = (tor - tir)*1e12
  let df[k] = (tof - tif)*1e12
  let dbr[k] = (tbr - tif)*1e12
  let dbf[k] = (tbf - tir)*1e12
  let skew[k] = max(abs(tor - tbf), abs(tof - tbr))*1e12
  let split[k] = abs((tbr - tor)*1e12 - 62.5)
  let ip[k] = abs(idl)*v(vdd)[0]*1e6
  let d1 = dr[k]
  let d2 = df[k]
  let d3 = dbr[k]
  let d4 = dbf[k]
  echo "code $&cc: o rise $&d1 fall $&d2, ob rise $&d3 fall $&d4 ps"
  let k = k + 1
end

* STEPS
* Range and LSB from the rising delay of o; the step limits and monotonicity over all four edges,
* between neighbouring codes of the set only.
let n1 = ncode - 1
let rng = dr[n1] - dr[0]
let lsb = rng/(clist[n1] - clist[0])
let smax = -1000
let smin = 1000
let dnl = 0
let nstep = 0
let m = 0
while m lt n1
  if clist[m+1] - clist[m] eq 1
    let s1 = dr[m+1] - dr[m]
    let s2 = df[m+1] - df[m]
    let s3 = dbr[m+1] - dbr[m]
    let s4 = dbf[m+1] - dbf[m]
    let hi = max(max(s1, s2), max(s3, s4))
    let lo = min(min(s1, s2), min(s3, s4))
    let smax = max(smax, hi)
    let smin = min(smin, lo)
    let dnl = max(dnl, abs(s1/lsb - 1))
    let nstep = nstep + 1
    echo "step $&m: largest $&hi smallest $&lo ps"
  end
  let m = m + 1
end

* FIGURES
let mono = smin gt 0
let skmax = vecmax(skew)
let spmax = vecmax(split)
let rfmax = vecmax(abs(dr - df))
let d0 = dr[0]
let pw0 = ip[0]
let pwn = ip[n1]
let nbad = (tmin lt 0.7e-9 - 1e-15)
let ok = (rng ge 100) and (smax le 4) and mono and (nbad eq 0) and (nstep eq 28)
echo "dl16_codes = $&ncode"
echo "dl16_steps = $&nstep"
echo "dl16_delay0_ps = $&d0"
echo "dl16_range_ps = $&rng"
echo "dl16_lsb_ps = $&lsb"
echo "dl16_step_max_ps = $&smax"
echo "dl16_step_min_ps = $&smin"
echo "dl16_dnl_max_lsb = $&dnl"
echo "dl16_monotonic_ok = $&mono"
echo "dl16_skew_max_ps = $&skmax"
echo "dl16_split_err_max_ps = $&spmax"
echo "dl16_rise_fall_diff_max_ps = $&rfmax"
echo "dl16_power0_uw = $&pw0"
echo "dl16_power127_uw = $&pwn"
echo "dl16_short_runs = $&nbad"
echo "dl16_pass = $&ok"
echo "tend = $&tmin"
.endc
.end
