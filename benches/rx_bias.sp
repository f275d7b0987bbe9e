rx_bias bench: bias voltages and currents against corner, supply current, start-up
* rx_bias loaded as in the lane: vbn drives the tails of the five MICs (40 nmos_slvt fins each, drains
* held at 0.18 V, the MICs' tail node at vtt) and ck_rx's tail (stand-in: 32 fins, drain at 0.18 V);
* ibd drives a delay-cell current source (stand-in: 8 fins, drain at 0.35 V). The held drains are
* voltage sources so the mirrored currents read directly.
* Analyses: op (bias values, currents, power); tran start-up: vdd ramps 0 -> vdd in 200 ps through
* the supply source, run 40 ns, vbn must settle within 1 % of its op value with no overshoot beyond 5 %.
* Figures: bias_vbn_mv, bias_vbp_mv, bias_ibd_mv, bias_iref_ua (the reference current, from Rb's
* voltage), bias_tail_ua (one MIC tail), bias_ibd_fin_ua (current per fin on ibd), bias_power_uw
* (rx_bias alone), bias_settle_ps (start-up to within 1 %), bias_overshoot_pct, bias_tran_end_ps.
.include spice/rx_bias.sp

Vdd vdd 0 dc {vdd} pwl(0 0 100p 0 300p {vdd})
Xb vbn vbp ibd vdd 0 rx_bias
* five MIC tails and the ck_rx tail on vbn, a delay-cell source on ibd
Vt1 t1 0 0.18
Vt2 t2 0 0.18
Vtc tc 0 0.18
Vtd td 0 0.35
Nt1 t1 vbn 0 0 nmos_slvt l=20n nfin=40
Nt2 t2 vbn 0 0 nmos_slvt l=20n nfin=160
Ntc tc vbn 0 0 nmos_slvt l=20n nfin=32
Ntd td ibd 0 0 nmos_slvt l=20n nfin=8

.control
set noaskquit
op
let m_vbn = 1000*v(vbn)
let m_vbp = 1000*v(vbp)
let m_vib = 1000*v(ibd)
let iref = 1e6*v(xb.x)/@r.xb.rb[resistance]
let itail = -1e6*i(vt1)
let ifin = -1e6*i(vtd)/8
let pw = -1e6*i(vdd)*v(vdd)
echo "bias_vbn_mv = $&m_vbn"
echo "bias_vbp_mv = $&m_vbp"
echo "bias_ibd_mv = $&m_vib"
echo "bias_iref_ua = $&iref"
echo "bias_tail_ua = $&itail"
echo "bias_ibd_fin_ua = $&ifin"
echo "bias_power_uw = $&pw"
let vbn0 = v(vbn)
set vbn0 = "$&vbn0"
tran 5p 40n
let err = abs(v(vbn) - $vbn0)/$vbn0
* the last time vbn leaves the 1 % band: the settling time
meas tran tset when err=0.01 cross=last
let tsp = 1e12*tset
let n = length(time)
let os = 100*(vecmax(v(vbn)) - $vbn0)/$vbn0
echo "bias_settle_ps = $&tsp"
echo "bias_overshoot_pct = $&os"
let tend = 1e12*time[n-1]
echo "bias_tran_end_ps = $&tend"
.endc
.end
