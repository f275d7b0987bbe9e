rx_rl bench: input impedance and return loss of the six receive wires, DC to 4 GHz
.include spice/pad.sp
.include spice/rx_term.sp
.include spice/rx_bias.sp
.include spice/rx_mic_ab.sp
.include spice/rx_mic_avg.sp
.include spice/rx_mic_mean.sp
.include spice/lb_sw.sp
.include spice/hier/rx_front.sp

* rx_rl.txt (wrdata, one scale column, names on the first line): frequency, then Re and Im of
* each wire's input impedance (fz0 fi0 .. fz5 fi5), 81 points from 1 MHz to 4 GHz.

Vdd vdd 0 {vdd}
* vtt regulator behind its output resistance, with the on-die decoupling
Vtt vtt_reg 0 {vdd/2}
Rtt vtt_reg vtt {0.5*rfac}
Ctt vtt 0 {200p*cfac}
V0 s0 0 dc {vdd/2} ac 0
V1 s1 0 dc {vdd/2} ac 0
V2 s2 0 dc {vdd/2} ac 0
V3 s3 0 dc {vdd/2} ac 0
V4 s4 0 dc {vdd/2} ac 0
V5 s5 0 dc {vdd/2} ac 0
Rs0 s0 w0 50
Rs1 s1 w1 50
Rs2 s2 w2 50
Rs3 s3 w3 50
Rs4 s4 w4 50
Rs5 s5 w5 50
Xp0 w0 vdd 0 pad
Xp1 w1 vdd 0 pad
Xp2 w2 vdd 0 pad
Xp3 w3 vdd 0 pad
Xp4 w4 vdd 0 pad
Xp5 w5 vdd 0 pad
* the die's own TX pads behind the loopback switches, held off: pad and the driver's 75 ohm to vdd/2
Vh vh 0 {vdd/2}
Xpl0 l0 vdd 0 pad
Xpl1 l1 vdd 0 pad
Xpl2 l2 vdd 0 pad
Xpl3 l3 vdd 0 pad
Xpl4 l4 vdd 0 pad
Xpl5 l5 vdd 0 pad
Rdl0 l0 vh 75
Rdl1 l1 vh 75
Rdl2 l2 vh 75
Rdl3 l3 vh 75
Rdl4 l4 vh 75
Rdl5 l5 vh 75
Xrf w0 w1 w2 w3 w4 w5 vtt o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbnck ibd
+ l0 l1 l2 l3 l4 l5 0 vdd vdd 0 rx_front
* MIC outputs loaded by four samplers' input pairs each (8 nmos_slvt fins a side, ~0.45 fF): an
* output's load only reaches the wire through the input devices' Cgd
Co0p o0p 0 {1.8f*cfac}
Co0n o0n 0 {1.8f*cfac}
Co1p o1p 0 {1.8f*cfac}
Co1n o1n 0 {1.8f*cfac}
Co2p o2p 0 {1.8f*cfac}
Co2n o2n 0 {1.8f*cfac}
Co3p o3p 0 {1.8f*cfac}
Co3n o3n 0 {1.8f*cfac}
Co4p o4p 0 {1.8f*cfac}
Co4n o4n 0 {1.8f*cfac}
Cck vbnck 0 {20f*cfac}
Cdl ibd 0 {20f*cfac}

.control
set noaskquit
set rlall = 100
set cmax = 0
op
let cp = @c.xp0.cpad[capacitance]
set cpad = "$&cp"
foreach k 0 1 2 3 4 5
  alter v$k ac = 1
  ac lin 81 1e6 4e9
  let z = v(w$k)*50/(v(s$k) - v(w$k))
  let gam = (z - 50)/(z + 50)
  let rl = -20*log10(mag(gam))
  let rlmin = vecmin(rl)
  echo "rl_w{$k}_min_db = $&rlmin"
  if rlmin < $rlall
    set rlall = "$&rlmin"
  end
  * capacitance beyond the pad at ~1 GHz (point 20): imag(1/Zin)/(2 pi f) less the pad
  let yin = 1/z
  let cpin = imag(yin[20])/(2*pi*real(frequency[20]))
  let cbeyond = 1e15*(cpin - $cpad)
  echo "cin_w{$k}_ff = $&cbeyond"
  if cbeyond > $cmax
    set cmax = "$&cbeyond"
  end
  let zr$k = real(z)
  let zi$k = imag(z)
  alter v$k ac = 0
end
echo "rl_min_db = $rlall"
echo "cin_max_ff = $cmax"
* gather the six impedances into the last plot (the ac runs are plots ac1..ac6) and write them
let fz0 = ac1.zr0
let fi0 = ac1.zi0
let fz1 = ac2.zr1
let fi1 = ac2.zi1
let fz2 = ac3.zr2
let fi2 = ac3.zi2
let fz3 = ac4.zr3
let fi3 = ac4.zi3
let fz4 = ac5.zr4
let fi4 = ac5.zi4
let fz5 = ac6.zr5
let fi5 = ac6.zi5
let fhz = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata rx_rl.txt fz0 fi0 fz1 fi1 fz2 fi2 fz3 fi3 fz4 fi4 fz5 fi5
.endc
.end
