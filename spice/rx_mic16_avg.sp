.subckt rx_mic16_avg a b c vbn op on vdd vss dvt_a=0 dvt_b=0 dvt_c=0

* INPUT DEVICES
* a and b share the source node s1 with half the fins each, so their currents add with weight 1/2.
Nma on a s1 vss nmos_slvt l=20n nfin=180 delvtrand={dvt_a}   $ weight 1/2, rx_mic_avg's devices; 0.15 uA/fin
Nmb on b s1 vss nmos_slvt l=20n nfin=180 delvtrand={dvt_b}
Nmc op c s2 vss nmos_slvt l=20n nfin=360 delvtrand={dvt_c}   $ weight 1: gm/ID 35 tt, 28 ss (nmos_slvt table)

* DEGENERATION
Rsa s1 s {441*rfac}                                          $ gm*Rs 0.78 a side, as rx_mic16_ab
Rsb s2 s {441*rfac}
Cs s1 s2 {72f*cfac}                                          $ zero at 2.5 GHz

* TAIL
Nt s vbn vss vss nmos_slvt l=20n nfin=36 delvtrand=0                     $ 3.1 uA/fin from vbn: 110 uA tt, as rx_mic16_ab

* LOADS
* rx_mic_avg keeps its loads 30 % above rx_mic_ab's for the codeword-class gain at ss. Here they
* stay 14 % above, because at 30 % (2.73k) the bandwidth at tt was 11.07 GHz, no room for ss.
Rua vdd on {2.78k*rfac}                                      $ Thevenin 2.40k to 0.86 vdd: output common mode 0.47 V tt
Rda on vss {17.5k*rfac}
Rub vdd op {2.78k*rfac}
Rdb op vss {17.5k*rfac}

* WIRE LOAD
Cw_s1 s1 vss {cwire*cfac}
Cw_s2 s2 vss {cwire*cfac}
Cw_s s vss {cwire*cfac}
Cw_op op vss {cwire*cfac}
Cw_on on vss {cwire*cfac}
.ends rx_mic16_avg
