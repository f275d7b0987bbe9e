.subckt rx_mic16_mean a b c d e f vbn op on vdd vss dvt_a=0 dvt_b=0 dvt_c=0 dvt_d=0 dvt_e=0 dvt_f=0

* INPUT DEVICES
Nma on a s1 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_a}   $ weight 1/3 of a 360-fin side, rx_mic_mean's devices; 0.15 uA/fin
Nmb on b s1 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_b}
Nmc on c s1 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_c}
Nmd op d s2 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_d}
Nme op e s2 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_e}
Nmf op f s2 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_f}

* DEGENERATION
Rsa s1 s {441*rfac}                                          $ gm*Rs 0.78 a side, as rx_mic16_ab
Rsb s2 s {441*rfac}
Cs s1 s2 {72f*cfac}                                          $ zero at 2.5 GHz

* TAIL
Nt s vbn vss vss nmos_slvt l=20n nfin=36 delvtrand=0                     $ 3.1 uA/fin from vbn: 110 uA tt, as rx_mic16_ab

* LOADS
Rua vdd on {2.51k*rfac}                                      $ as rx_mic16_ab: output common mode 0.47 V tt
Rda on vss {13.07k*rfac}
Rub vdd op {2.51k*rfac}
Rdb op vss {13.07k*rfac}

* WIRE LOAD
Cw_s1 s1 vss {cwire*cfac}
Cw_s2 s2 vss {cwire*cfac}
Cw_s s vss {cwire*cfac}
Cw_op op vss {cwire*cfac}
Cw_on on vss {cwire*cfac}
.ends rx_mic16_mean
