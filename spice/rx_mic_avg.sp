* rx_mic_avg: multi-input comparator front end for SC2 (a=w0, b=w1, c=w2) and SC3 (a=w3, b=w4, c=w5):
*   op - on = gain*((a + b)/2 - c), the weights set by fin ratio (a, b: 180 fins each; c: 360).
* Topology as rx_mic_ab (see there for the reasons): source-degenerated NMOS pair in weak inversion,
*   one common V/R tail from rx_bias, Thevenin resistor loads. Each side carries 360 fins and the same
*   degeneration, so the operating point and output common mode equal rx_mic_ab's; the loads are 10 %
*   larger, since the +-1 outer-level input (100 mV) compresses the pair's current; a and b share
*   their side's source node, so their currents add with the weights of their fin counts. The input
*   common mode moves +-1/2 of the outer level with the codeword.
* ports: a b c  wires at vtt +- 100 mV (gates only: a, b 180 fins; c 360 fins)
*        vbn    tail bias from rx_bias (nmos_slvt diode at 3 uA/fin)
*        op on  to four rx_sa inputs; common mode 0.469 V tt, 0.445 V ss, 0.489 V ff
*        vdd vss
* Figures (transistors, with four rx_sa as load, benches/rx_mic_avg.sp through
*   `signoff sim signoff/lane.toml rx_mic_avg --corner tt|ss|ff`):
*   gain at vtt        2.34 tt, 2.04 ss, 2.50 ff (7.38, 6.20, 7.96 dB)
*   gain, worst of vtt+-100 mV and codeword classes (a class's +-100 mV input compresses)
*                      1.82 tt, 1.57 ss, 1.93 ff (5.18, 3.94, 5.72 dB)
*   output cm shift over vtt+-100 mV  20.6 mV tt, 18.3 ss, 19.1 ff (R8 limit 30)
*   -3 dB bandwidth   17.5 GHz tt, 17.8 ss, 18.9 ff;  power 114 uW tt, 89 ss, 150 ff
.subckt rx_mic_avg a b c vbn op on vdd vss dvt_a=0 dvt_b=0 dvt_c=0
Nma on a s1 vss nmos_slvt l=20n nfin=180 delvtrand={dvt_a}           $ weight 1/2: half of the 360-fin side, 0.16 uA/fin
Nmb on b s1 vss nmos_slvt l=20n nfin=180 delvtrand={dvt_b}           $ weight 1/2, matched to Nma
Nmc op c s2 vss nmos_slvt l=20n nfin=360 delvtrand={dvt_c}           $ weight 1: 360 fins at 0.16 uA/fin (table: gm/ID 35 tt, 28 ss), Cgg 8.8 fF
Rsa s1 s {500*rfac}                                                  $ degeneration: gm*R 0.9 tt, 0.6 ss (gm 1.25 mS at vtt-100 mV); 30 mV DC drop
Rsb s2 s {500*rfac}                                                  $ as Rsa
Nt  s vbn vss vss nmos_slvt l=20n nfin=40                            $ tail: 40 x 3 uA/fin (vbn) = 120 uA tt; table gm/ID 19, Vdsat 0.10 V
Rua vdd on {2.85k*rfac}                                              $ Thevenin load: 2.85k || 22.7k = 2.53k to 0.622 V (tt), 10 % above
Rda on vss {22.7k*rfac}                                              $ rx_mic_ab's: +-1 outer level inputs compress; 0.47 V with 60 uA (tt)
Rub vdd op {2.85k*rfac}                                              $ as Rua
Rdb op vss {22.7k*rfac}                                              $ as Rda
Cw_s1 s1 vss {cwire*cfac}                                            $ estimated wire load, every local net
Cw_s2 s2 vss {cwire*cfac}
Cw_s s vss {cwire*cfac}
Cw_op op vss {cwire*cfac}
Cw_on on vss {cwire*cfac}
.ends rx_mic_avg
