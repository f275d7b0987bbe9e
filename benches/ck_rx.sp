* ck_rx bench: duty, delay and supply current of the forwarded-clock receiver, zero and +-10 mV pair offset
* The clock wires' receive ends: source through 50 ohm, 200 fF pad, 50 ohm*rfac to vtt = vdd/2; 4 GHz,
* 35 ps edges, +-100 mV per wire at the pin. vbn from a resistor and a diode-connected NMOS (stands in for
* rx_bias). Load: the gate of ck_dly's first stage (6+6 fins on each of o, ob), as an inverter.
.include spice/rx_bias.sp
.include spice/ck_rx.sp
.include spice/pad.sp
.param off=0
Vdd vdd 0 {vdd}
Vtt vtt 0 {vdd/2}
Vsp sp 0 pulse({vdd/2-0.2} {vdd/2+0.2} 0 35p 35p 90p 250p)
Vsn sn 0 pulse({vdd/2+0.2} {vdd/2-0.2} 0 35p 35p 90p 250p)
Rsp sp inp 50
Rsn sn inn 50
Xpp inp vdd 0 pad
Xpn inn vdd 0 pad
Rtp inp vtt {50*rfac}
Rtn inn vtt {50*rfac}
Xbias vbn vbp ibd vdd 0 rx_bias                          $ the lane's own bias block (V/R)
Xrx inp inn vbn o ob vddrx 0 ck_rx dvt_p={off/2} dvt_n={-off/2}
Nlp lo o vdd vdd pmos_slvt l=20n nfin=6
Nln lo o 0 0 nmos_slvt l=20n nfin=6
Nlbp lob ob vdd vdd pmos_slvt l=20n nfin=6
Nlbn lob ob 0 0 nmos_slvt l=20n nfin=6
Vmeas vdd vddrx 0
.option rshunt=1e10 method=gear
.tran 1p 10n
.control
set noaskquit
foreach v 0 0.01 -0.01
  alterparam off=$v
  reset
  run
  let hv = v(vdd)[0]/2
  meas tran tr1 when v(o)=$&hv rise=30
  meas tran tf1 when v(o)=$&hv fall=30
  meas tran tr2 when v(o)=$&hv rise=31
  meas tran trb when v(ob)=$&hv rise=30
  meas tran tin when v(inp)=$&hv rise=30
  meas tran irx avg i(Vmeas) from=6n to=10n
  let pw = abs(irx)*v(vdd)[0]*1e6
  let tlast = time[length(time)-1]*1e9
  let duty = 100*(tf1-tr1)/(tr2-tr1)
  let dly = (tr1-tin)*1e12
  let skew = (trb-tr1)*1e12 - 125
  if $v = 0
    echo "rx_duty_pct = $&duty"
    echo "rx_delay_ps = $&dly"
    echo "rx_obskew_ps = $&skew"
    echo "rx_power_uw = $&pw"
    echo "rx_tstop_ns = $&tlast"
  end
  if $v = 0.01
    echo "rx_duty_p10mv_pct = $&duty"
  end
  if $v = -0.01
    echo "rx_duty_m10mv_pct = $&duty"
  end
end
.endc
