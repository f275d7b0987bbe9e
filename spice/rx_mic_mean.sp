.subckt rx_mic_mean a b c d e f vbn op on vdd vss dvt_a=0 dvt_b=0 dvt_c=0 dvt_d=0 dvt_e=0 dvt_f=0

* INPUT DEVICES
Nma on a s1 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_a}   $ weight 1/3 of a 360-fin side at 0.10 uA/fin
Nmb on b s1 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_b}
Nmc on c s1 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_c}
Nmd op d s2 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_d}
Nme op e s2 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_e}
Nmf op f s2 vss nmos_slvt l=20n nfin=120 delvtrand={dvt_f}
Rsa s1 s {500*rfac}                                          $ gm*R 0.5..0.7, as rx_mic_ab
Rsb s2 s {500*rfac}

* TAIL
Nt s vbn vss vss nmos_slvt l=20n nfin=24 delvtrand=0                     $ 3.1 uA/fin from vbn: 74 uA tt, gm/ID 18, Vdsat 0.10 V

* LOADS
Rua vdd on {3.76k*rfac}                                      $ as rx_mic_ab: output common mode 0.47 V tt
Rda on vss {19.6k*rfac}
Rub vdd op {3.76k*rfac}
Rdb op vss {19.6k*rfac}

* WIRE LOAD
Cw_s1 s1 vss {cwire*cfac}
Cw_s2 s2 vss {cwire*cfac}
Cw_s s vss {cwire*cfac}
Cw_op op vss {cwire*cfac}
Cw_on on vss {cwire*cfac}
.ends rx_mic_mean
