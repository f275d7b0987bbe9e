ck_rx bench: duty and delay of the forwarded-clock receiver against input offset and common mode
.include spice/ck_rx.sp
.include spice/pad.sp
.include spice/rx_term.sp
.param cm=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vtt vtt 0 {vdd/2}
Vmeas vdd vddrx 0

* CLOCK PAIR
* +-0.2 V behind 50 ohm gives +-100 mV at each pin; the source's own level sits 2*cm off vtt, so the
* pins' common mode is vtt + cm. Both wires start at their mean, so the AC coupling starts settled.
Vsp sp 0 pwl(0 {vdd/2+2*cm} 15p {vdd/2+2*cm+0.2} 110p {vdd/2+2*cm+0.2} 140p {vdd/2+2*cm-0.2} 235p {vdd/2+2*cm-0.2} 265p {vdd/2+2*cm+0.2} r=15p)
Vsn sn 0 pwl(0 {vdd/2+2*cm} 15p {vdd/2+2*cm-0.2} 110p {vdd/2+2*cm-0.2} 140p {vdd/2+2*cm+0.2} 235p {vdd/2+2*cm+0.2} 265p {vdd/2+2*cm-0.2} r=15p)
Rsp sp inp 50
Rsn sn inn 50
Xpp inp vdd 0 pad
Xpn inn vdd 0 pad
Xtp inp vtt vdd 0 rx_term
Xtn inn vtt vdd 0 rx_term

Xrx inp inn vbn o ob vddrx 0 ck_rx
Vbn vbn 0 0

* LOAD
* ck_dly's first stage on each output: 6-fin input switches.
Nlp lo o vdd vdd pmos_slvt l=20n nfin=6
Nln lo o 0 0 nmos_slvt l=20n nfin=6
Nlbp lob ob vdd vdd pmos_slvt l=20n nfin=6
Nlbn lob ob 0 0 nmos_slvt l=20n nfin=6

.option rshunt=1e10 method=gear maxord=2
.tran 1p 4n

.control
* Each run is one case: no offset, +-10 mV on side a's input inverter (both devices), then +-30 mV of
* common mode on the pair.
let duty = vector(5)
let k = 0
foreach off 0 0.01 -0.01 0 0
  if k = 3
    alterparam cm = 0.03
    reset
  end
  if k = 4
    alterparam cm = -0.03
    reset
  end
  alter @n.xrx.nna[delvtrand] = $off
  alter @n.xrx.npa[delvtrand] = $off
  tran 1p 4n
  let hv = v(vdd)[0]/2
  meas tran tin when v(inp)=v(inn) rise=10
  meas tran tr1 when v(o)=hv rise=1 td=tin
  meas tran tf1 when v(o)=hv fall=1 td=tr1
  meas tran tr2 when v(o)=hv rise=1 td=tf1
  meas tran irx avg i(Vmeas) from=2n to=4n
  let duty[k] = 100*(tf1-tr1)/(tr2-tr1)
  if k = 0
    let dly = (tr1-tin)*1e12
    let pw = abs(irx)*v(vdd)[0]*1e6
    let d0 = duty[0]
    echo "rx_duty_pct = $&d0"
    echo "rx_delay_ps = $&dly"
    echo "rx_power_uw = $&pw"
  end
  let tlast = time[length(time)-1]*1e9
  echo "rx_tstop_ns = $&tlast"
  let k = k + 1
end
let d1 = duty[1]
let d2 = duty[2]
let d3 = duty[3]
let d4 = duty[4]
let derr = vecmax(abs(duty - 50))
echo "rx_duty_p10mv_pct = $&d1"
echo "rx_duty_m10mv_pct = $&d2"
echo "rx_duty_p30mvcm_pct = $&d3"
echo "rx_duty_m30mvcm_pct = $&d4"
echo "rx_duty_err_max_pct = $&derr"
.endc
