* ck_dly bench: delay from i to o at every code 0..63 (steady-state third edge), range, steps, DNL
* i/ib from kit inverters (INVx2, real edges) at 4 GHz; ibd from rx_bias, the lane's own bias block;
* load on o/ob: a running ck_div, as in the clock path (14 fins on each input).
* Codes are static V sources of 0 or {vdd}, set per run by alterparam.
* Writes ck_dly.txt: one line per code, "code rise_delay_ps fall_delay_ps".
* A code whose run failed keeps -1000 ps, so the steps and the range fail loudly instead of reusing an old value.
* rshunt: the decoder's stack nodes float when both devices are off, as do the loads and fine banks
* behind open switches, and the kit's gate-leakage model drives such a node far out of range in the
* operating point (see the failure notes). At ss 0 C the operating point at code 0 needed 1 Gohm, not
* 10 Gohm.
.include spice/rx_bias.sp
.include spice/ck_dly.sp
.include spice/ck_div.sp
.include build/kitcells/bench.sp
.param code=0
Vdd vdd 0 {vdd}
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Xbias vbn vbp ibd vdd 0 rx_bias                          $ the lane's own bias block (V/R)
Vs s 0 pulse(0 {vdd} 20p 25p 25p 100p 250p)
Vsb sb 0 pulse({vdd} 0 20p 25p 25p 100p 250p)
Xdi 0 vdd sb i INVx2_ASAP7_75t_R
Xdib 0 vdd s ib INVx2_ASAP7_75t_R
Xdl i ib ibd c0 c1 c2 c3 c4 c5 o ob vddl 0 ck_dly
Vmeas vdd vddl 0
Vr rst 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)                  $ reset held through the operating point, so the latches start known
Xdv o ob rst p0 p90 p180 p270 vdd 0 ck_div
.save v(i) v(o) v(ob) v(vdd) i(Vmeas)
.option rshunt=1e9
.tran 2p 1.25n
.control
set noaskquit
let dr = vector(64)*0 - 1000
let df = vector(64)*0 - 1000
let k = 0
let nbad = 0
let ip = vector(64)
echo "* code rise_delay_ps fall_delay_ps" > ck_dly.txt
while k < 64
  alterparam code = $&k
  reset
  run
  let hv = v(vdd)[0]/2
  let tr = -1
  let tf = -1
  meas tran ti when v(i)=$&hv rise=3
  meas tran to when v(o)=$&hv rise=3
  meas tran tif when v(i)=$&hv fall=3
  meas tran tof when v(o)=$&hv fall=3
  let tlast = time[length(time)-1]
  if tlast lt 1.24e-9
    let nbad = nbad + 1
  end
  let dr[k] = (to-ti)*1e12
  let df[k] = (tof-tif)*1e12
  meas tran idl avg i(Vmeas) from=0.5n to=1.0n
  let ip[k] = abs(idl)*v(vdd)[0]*1e6
  let d1 = dr[k]
  let d2 = df[k]
  echo "$&k $&d1 $&d2" >> ck_dly.txt
  let k = k + 1
end
let st = dr[1,63] - dr[0,62]
let lsb = (dr[63]-dr[0])/63
let rng = dr[63]-dr[0]
let smax = vecmax(st)
let smin = vecmin(st)
let dnl = st/lsb - 1
let dnlmax = vecmax(abs(dnl))
let dutyerr = vecmax(abs(dr-df))
let d0 = dr[0]
let pw0 = ip[0]
let pw63 = ip[63]
echo "dl_delay0_ps = $&d0"
echo "dl_range_ps = $&rng"
echo "dl_lsb_ps = $&lsb"
echo "dl_step_max_ps = $&smax"
echo "dl_step_min_ps = $&smin"
echo "dl_dnl_max_lsb = $&dnlmax"
echo "dl_rise_fall_diff_max_ps = $&dutyerr"
echo "dl_power0_uw = $&pw0"
echo "dl_power63_uw = $&pw63"
echo "dl_short_runs = $&nbad"
.endc
