.subckt rx_mic_ab a b vbn op on vdd vss dvt_a=0 dvt_b=0

* INPUT PAIR
Nma on a s1 vss nmos_slvt l=20n nfin=360 delvtrand={dvt_a}   $ 0.10 uA/fin: gm/ID 36 tt, 29 ss 100 C (nmos_slvt table); Cgg 8.6 fF
Nmb op b s2 vss nmos_slvt l=20n nfin=360 delvtrand={dvt_b}
Rsa s1 s {500*rfac}                                          $ gm*R 0.5..0.7: holds the gain over corner and input common mode
Rsb s2 s {500*rfac}

* TAIL
* The tail is 24 fins rather than 40 so that the pair runs at a lower current density and the
* degeneration drops less: the tail node then stays 30 to 40 mV higher at vtt - 100 mV cold.
Nt s vbn vss vss nmos_slvt l=20n nfin=24 delvtrand=0                     $ 3.1 uA/fin from vbn: 74 uA tt, gm/ID 18, Vdsat 0.10 V

* LOADS
Rua vdd on {3.76k*rfac}                                      $ Thevenin 3.16k to 0.84 vdd: output common mode 0.47 V tt
Rda on vss {19.6k*rfac}
Rub vdd op {3.76k*rfac}
Rdb op vss {19.6k*rfac}

* WIRE LOAD
Cw_s1 s1 vss {cwire*cfac}
Cw_s2 s2 vss {cwire*cfac}
Cw_s s vss {cwire*cfac}
Cw_op op vss {cwire*cfac}
Cw_on on vss {cwire*cfac}

* DELAY MATCH
* One delay code serves all twenty samplers, and in the lane the two-wire comparators' eyes centre
* about 6 ps before the mean comparator's, so their outputs carry extra load to move the eyes later.
* At 2.5 fF the training took every code a step later, and SC4 then sat late in its eye at ff.
Cm_op op vss {1.5f*cfac}                                     $ 3.9 ps later at tt; costs 2 % of the eye height
Cm_on on vss {1.5f*cfac}
.ends rx_mic_ab
