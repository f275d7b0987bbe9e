.subckt rx_front w0 w1 w2 w3 w4 w5 vtt o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn_ck ibd
+ tx0 tx1 tx2 tx3 tx4 tx5 lb_en lb_enb vdd vss

* TERMINATIONS
Xt0 w0 vtt vdd vss rx_term
Xt1 w1 vtt vdd vss rx_term
Xt2 w2 vtt vdd vss rx_term
Xt3 w3 vtt vdd vss rx_term
Xt4 w4 vtt vdd vss rx_term
Xt5 w5 vtt vdd vss rx_term

* NEAR-END LOOPBACK
* tx<K> is this die's own TX pad of wire K; the switch is off in mission mode.
Xlb0 tx0 w0 lb_en lb_enb vdd vss lb_sw
Xlb1 tx1 w1 lb_en lb_enb vdd vss lb_sw
Xlb2 tx2 w2 lb_en lb_enb vdd vss lb_sw
Xlb3 tx3 w3 lb_en lb_enb vdd vss lb_sw
Xlb4 tx4 w4 lb_en lb_enb vdd vss lb_sw
Xlb5 tx5 w5 lb_en lb_enb vdd vss lb_sw

* BIAS
Xbias vbn_ck vbp ibd vdd vss rx_bias

* COMPARATORS
Xm0 w0 w1 vbn_ck o0p o0n vdd vss rx_mic_ab                     $ SC0 w0 - w1
Xm1 w3 w4 vbn_ck o1p o1n vdd vss rx_mic_ab                     $ SC1 w3 - w4
Xm2 w0 w1 w2 vbn_ck o2p o2n vdd vss rx_mic_avg                 $ SC2 (w0 + w1)/2 - w2
Xm3 w3 w4 w5 vbn_ck o3p o3n vdd vss rx_mic_avg                 $ SC3 (w3 + w4)/2 - w5
Xm4 w0 w1 w2 w3 w4 w5 vbn_ck o4p o4n vdd vss rx_mic_mean       $ SC4 mean(w0..w2) - mean(w3..w5)
.ends rx_front
