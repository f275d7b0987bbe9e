* rx_mic_mean: multi-input comparator front end for SC4 (a b c = w0 w1 w2, d e f = w3 w4 w5):
*   op - on = gain*((a + b + c)/3 - (d + e + f)/3), the weights set by fin ratio (120 fins an input).
* Topology as rx_mic_ab (see there for the reasons): source-degenerated NMOS pair in weak inversion,
*   one common V/R tail from rx_bias, Thevenin resistor loads. Each side carries 360 fins and the same
*   degeneration, so the operating point and output common mode equal rx_mic_ab's; the input common
*   mode is fixed at vtt by the code.
* ports: a b c d e f  wires at vtt +- 100 mV (gates only: 120 fins each)
*        vbn          tail bias from rx_bias (nmos_slvt diode at 3 uA/fin)
*        op on        to four rx_sa inputs; common mode 0.469 V tt, 0.445 V ss, 0.489 V ff
*        vdd vss
* Figures (transistors, with four rx_sa as load, benches/rx_mic_mean.sp through
*   `signoff sim signoff/lane.toml rx_mic_mean --corner tt|ss|ff`):
*   gain at vtt        2.14 tt, 1.87 ss, 2.29 ff (6.63, 5.45, 7.21 dB)
*   gain, worst of vtt+-100 mV and all 32 codewords  1.98 tt, 1.73 ss, 2.12 ff (5.94, 4.75, 6.53 dB)
*   output cm shift over vtt+-100 mV  18.8 mV tt, 16.7 ss, 17.4 ff; over the codewords <= 3.8 mV
*   -3 dB bandwidth   20.2 GHz tt, 21.3 ss, 21.6 ff;  power 122 uW tt, 96 ss, 161 ff
.subckt rx_mic_mean a b c d e f vbn op on vdd vss dvt_a=0 dvt_b=0 dvt_c=0 dvt_d=0 dvt_e=0 dvt_f=0
Nma on a s1 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_a}           $ weight 1/3 of the 360-fin side, 0.16 uA/fin
Nmb on b s1 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_b}           $ weight 1/3
Nmc on c s1 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_c}           $ weight 1/3
Nmd op d s2 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_d}           $ weight 1/3, other side
Nme op e s2 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_e}           $ weight 1/3
Nmf op f s2 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_f}           $ weight 1/3
Rsa s1 s {500*rfac}                                                  $ degeneration: gm*R 0.9 tt, 0.6 ss (gm 1.25 mS at vtt-100 mV); 30 mV DC drop
Rsb s2 s {500*rfac}                                                  $ as Rsa
Nt  s vbn vss vss nmos_slvt l=20n nfin=40                            $ tail: 40 x 3 uA/fin (vbn) = 120 uA tt; table gm/ID 19, Vdsat 0.10 V
Rua vdd on {2.65k*rfac}                                              $ Thevenin load: 2.65k || 17.6k = 2.3k to 0.608 V (tt)
Rda on vss {17.6k*rfac}                                              $ with 60 uA a side: 0.47 V (tt)
Rub vdd op {2.65k*rfac}                                              $ as Rua
Rdb op vss {17.6k*rfac}                                              $ as Rda
Cw_s1 s1 vss {cwire*cfac}                                            $ estimated wire load, every local net
Cw_s2 s2 vss {cwire*cfac}
Cw_s s vss {cwire*cfac}
Cw_op op vss {cwire*cfac}
Cw_on on vss {cwire*cfac}
.ends rx_mic_mean
