* rx_mic_ab: multi-input comparator front end for SC0 (a=w0, b=w1) and SC1 (a=w3, b=w4):
*   op - on = gain*(a - b).
* Topology: source-degenerated NMOS pair in weak inversion over one tail from rx_bias, Thevenin
*   resistor loads.
*   - vtt is 0.33 V at ss and the input common mode moves +-100 mV with the codeword (R8), so the pair
*     runs at 0.16 uA/fin (Vgs 0.105 V at ss, table gm/ID 28): the tail node stays at 0.09..0.11 V
*     at the lowest input common mode, near the tail's Vdsat (0.10 V), where the tail current falls
*     13 %: that fall is the output common-mode shift.
*   - One common tail: its mismatch moves no differential current (split tails would add ~14 mV of
*     input offset at gm/ID 20), so only the pair's delvtrand sets the offset.
*   - The degeneration resistors (500 ohm a side, gm*R 0.6..0.9) cut the gain's spread over corner and
*     input common mode (1.75..2.31 over ss..ff and vtt+-100 mV) and widen the linear range: a gain
*     near 2 keeps the MIC's offset at the sampler (gain x 10 mV pair sigma) inside the trim budget.
*   - The tail current is V/R (rx_bias), so the load drop R*I/2 is a fixed share of vdd at every
*     corner; the divider load (2.3k Thevenin to 0.87*vdd) places the output common mode at 0.47 V (tt).
* ports: a b    wires at vtt +- 100 mV (gates only: 360 fins each)
*        vbn    tail bias from rx_bias (nmos_slvt diode at 3 uA/fin)
*        op on  to four rx_sa inputs; common mode 0.469 V tt, 0.445 V ss, 0.489 V ff
*        vdd vss
* Figures (transistors, with four rx_sa as load, benches/rx_mic_ab.sp through
*   `signoff sim signoff/lane.toml rx_mic_ab --corner tt|ss|ff`):
*   gain at vtt        2.14 tt, 1.87 ss, 2.29 ff (6.63, 5.45, 7.21 dB)
*   gain, worst of vtt+-100 mV and codeword classes  1.75 ss (4.84 dB), 2.00 tt, 2.15 ff
*   output cm shift over vtt+-100 mV  18.8 mV tt, 16.7 ss, 17.4 ff (R8 limit 30)
*   -3 dB bandwidth   20.2 GHz tt, 21.3 ss, 21.6 ff;  power 122 uW tt, 96 ss, 161 ff
.subckt rx_mic_ab a b vbn op on vdd vss dvt_a=0 dvt_b=0
Nma on a s1 vss nmos_slvt l=20n nfin=360 delvtrand={dvt_a}           $ 360 fins at 0.16 uA/fin (nmos_slvt table): gm/ID 35 tt, 28 ss; gm 2.0 mS, Cgg 8.8 fF
Nmb op b s2 vss nmos_slvt l=20n nfin=360 delvtrand={dvt_b}           $ matched to Nma
Rsa s1 s {500*rfac}                                                  $ degeneration: gm*R 0.9 tt, 0.6 ss (gm 1.25 mS at vtt-100 mV); 30 mV DC drop
Rsb s2 s {500*rfac}                                                  $ as Rsa
Nt  s vbn vss vss nmos_slvt l=20n nfin=40                            $ tail: 40 x 3 uA/fin (vbn) = 120 uA tt; table gm/ID 19, Vdsat 0.10 V
Rua vdd on {2.65k*rfac}                                              $ Thevenin load: 2.65k || 17.6k = 2.3k to 0.608 V (tt)
Rda on vss {17.6k*rfac}                                              $ with 60 uA a side: on = 0.608 - 2.3k*60u = 0.47 V (tt)
Rub vdd op {2.65k*rfac}                                              $ as Rua
Rdb op vss {17.6k*rfac}                                              $ as Rda
Cw_s1 s1 vss {cwire*cfac}                                            $ estimated wire load, every local net
Cw_s2 s2 vss {cwire*cfac}
Cw_s s vss {cwire*cfac}
Cw_op op vss {cwire*cfac}
Cw_on on vss {cwire*cfac}
.ends rx_mic_ab
