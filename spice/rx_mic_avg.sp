.subckt rx_mic_avg a b c vbn op on vdd vss dvt_a=0 dvt_b=0 dvt_c=0

* INPUT DEVICES
* a and b share the source node s1 with half the fins each, so their currents add with weight 1/2.
Nma on a s1 vss nmos_slvt l=20n nfin=180 delvtrand={dvt_a}   $ weight 1/2 at 0.10 uA/fin
Nmb on b s1 vss nmos_slvt l=20n nfin=180 delvtrand={dvt_b}
Nmc op c s2 vss nmos_slvt l=20n nfin=360 delvtrand={dvt_c}   $ weight 1: gm/ID 36 tt, 29 ss 100 C (nmos_slvt table)
Rsa s1 s {500*rfac}                                          $ gm*R 0.5..0.7
Rsb s2 s {500*rfac}

* TAIL
Nt s vbn vss vss nmos_slvt l=20n nfin=24 delvtrand=0                     $ 3.1 uA/fin from vbn: 74 uA tt, gm/ID 18, Vdsat 0.10 V

* LOADS
* The loads are 30 % above rx_mic_ab's because a full outer-level input (c at +-1) compresses the
* pair, and the codeword-class gain must stay above 1.5 at ss.
Rua vdd on {4.6k*rfac}                                       $ Thevenin 4.09k to 0.89 vdd: output common mode 0.47 V tt
Rda on vss {36.6k*rfac}
Rub vdd op {4.6k*rfac}
Rdb op vss {36.6k*rfac}

* WIRE LOAD
Cw_s1 s1 vss {cwire*cfac}
Cw_s2 s2 vss {cwire*cfac}
Cw_s s vss {cwire*cfac}
Cw_op op vss {cwire*cfac}
Cw_on on vss {cwire*cfac}

* DELAY MATCH
* As in rx_mic_ab: these eyes centre about 2.5 ps before the mean comparator's in the lane.
Cm_op op vss {0.5f*cfac}                                     $ about 1.5 ps later at tt; costs 1 % of the eye height
Cm_on on vss {0.5f*cfac}
.ends rx_mic_avg
