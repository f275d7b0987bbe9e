* rx_front: the receive front end of the six data wires: six rx_term (50 ohm*rfac to vtt), five MICs
*   wired per the subchannel map and one rx_bias. The far-end pads (spice/pad.sp) are not in here: the
*   lane deck places them at the channel's far end. Included by decks; not a listed cell.
* Subchannel map (op - on = gain*(...)):
*   SC0 o0p/o0n  w0 - w1                       rx_mic_ab
*   SC1 o1p/o1n  w3 - w4                       rx_mic_ab
*   SC2 o2p/o2n  (w0 + w1)/2 - w2              rx_mic_avg
*   SC3 o3p/o3n  (w3 + w4)/2 - w5              rx_mic_avg
*   SC4 o4p/o4n  (w0+w1+w2)/3 - (w3+w4+w5)/3   rx_mic_mean
* ports: w0..w5   receive wires (pad nets), vtt +- 100 mV
*        vtt      termination rail, vdd/2
*        oKp oKn  MIC outputs to the four rx_sa of subchannel K, common mode ~0.47 V at tt
*        vbn_ck   rx_bias's vbn brought out for ck_rx (the same net as the MIC tails' bias;
*                 nmos_slvt diode at 3 uA/fin, tt)
*        ibd      rx_bias's ibd for ck_dly (own diode, nmos_slvt at 3 uA/fin, tt)
*        vdd vss
* Gate load a wire adds beyond pad and termination: w0, w1, w3, w4 360+180+120 fins, w2, w5 360+120
*   (Cgg 8.8 fF per 360 fins at tt): beyond the pad 18.0 fF tt, 16.2 ss, 19.7 ff on w0/w1/w3/w4,
*   13.6 fF tt on w2/w5 (budget 50); return loss with pad, 1 MHz..4 GHz, worst wire: 17.4 dB tt,
*   15.4 ss, 17.1 ff (benches/rx_rl.sp, transistors).
* PRBS7 codewords at 8 GBd, no channel, 1.8 fF a MIC output for the samplers' gates: 127 UI x 5
*   subchannels all right at tt, ss, ff; smallest |oKp - oKn| at mid-UI 121 mV tt (SC4), 98 ss,
*   137 ff; power 656 uW tt, 516 ss, 863 ff (benches/rx_front.sp, transistors).
* Mismatch: the input devices of MIC k take parameters dvt<k><input> (delvtrand, volts, default 0),
*   passed on the instance line of the deck that includes this file (e.g. dvt2c for SC2's c input).
.subckt rx_front w0 w1 w2 w3 w4 w5 vtt o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn_ck ibd vdd vss
+ dvt0a=0 dvt0b=0 dvt1a=0 dvt1b=0 dvt2a=0 dvt2b=0 dvt2c=0 dvt3a=0 dvt3b=0 dvt3c=0
+ dvt4a=0 dvt4b=0 dvt4c=0 dvt4d=0 dvt4e=0 dvt4f=0
Xt0 w0 vtt vdd vss rx_term
Xt1 w1 vtt vdd vss rx_term
Xt2 w2 vtt vdd vss rx_term
Xt3 w3 vtt vdd vss rx_term
Xt4 w4 vtt vdd vss rx_term
Xt5 w5 vtt vdd vss rx_term
Xbias vbn_ck vbp ibd vdd vss rx_bias
Xm0 w0 w1 vbn_ck o0p o0n vdd vss rx_mic_ab dvt_a={dvt0a} dvt_b={dvt0b}
Xm1 w3 w4 vbn_ck o1p o1n vdd vss rx_mic_ab dvt_a={dvt1a} dvt_b={dvt1b}
Xm2 w0 w1 w2 vbn_ck o2p o2n vdd vss rx_mic_avg dvt_a={dvt2a} dvt_b={dvt2b} dvt_c={dvt2c}
Xm3 w3 w4 w5 vbn_ck o3p o3n vdd vss rx_mic_avg dvt_a={dvt3a} dvt_b={dvt3b} dvt_c={dvt3c}
Xm4 w0 w1 w2 w3 w4 w5 vbn_ck o4p o4n vdd vss rx_mic_mean
+ dvt_a={dvt4a} dvt_b={dvt4b} dvt_c={dvt4c} dvt_d={dvt4d} dvt_e={dvt4e} dvt_f={dvt4f}
.ends rx_front
