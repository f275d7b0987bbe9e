.subckt rx_mic16_ab a b vbn op on vdd vss dvt_a=0 dvt_b=0

* INPUT PAIR
Nma on a s1 vss nmos_slvt l=20n nfin=360 delvtrand={dvt_a}   $ rx_mic_ab's pair, the receive pin's gate budget; 0.15 uA/fin: gm/ID 35 tt, 28 ss (nmos_slvt table)
Nmb op b s2 vss nmos_slvt l=20n nfin=360 delvtrand={dvt_b}

* DEGENERATION
* Cs shorts the differential degeneration above the zero 1/(2 pi 2 Rs Cs), so the pair's full gm
* returns at the second pole, (1 + gm Rs) times higher.
Rsa s1 s {441*rfac}                                          $ gm*Rs 0.78 a side at 1.77 mS in the bench (table gm/ID 35 would give 400 ohm): 5 dB of peaking
Rsb s2 s {441*rfac}
Cs s1 s2 {72f*cfac}                                          $ zero at 2.5 GHz with 2 x 441 ohm

* TAIL
* The tail and the loads scale rx_mic_ab's by 1.5 at the same output common mode and DC gain, to
* lift the output pole past eight samplers' 5.2 fF and their route.
Nt s vbn vss vss nmos_slvt l=20n nfin=36 delvtrand=0                     $ 3.1 uA/fin from vbn as rx_mic_ab: 110 uA tt, gm/ID 18, Vdsat 0.10 V

* LOADS
Rua vdd on {2.51k*rfac}                                      $ Thevenin 2.11k to 0.84 vdd: output common mode 0.47 V tt
Rda on vss {13.07k*rfac}
Rub vdd op {2.51k*rfac}
Rdb op vss {13.07k*rfac}

* WIRE LOAD
Cw_s1 s1 vss {cwire*cfac}
Cw_s2 s2 vss {cwire*cfac}
Cw_s s vss {cwire*cfac}
Cw_op op vss {cwire*cfac}
Cw_on on vss {cwire*cfac}
.ends rx_mic16_ab
