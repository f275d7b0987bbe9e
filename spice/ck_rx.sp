.subckt ck_rx inp inn vbn o ob vdd vss
* AC COUPLING INTO SELF-BIASED INVERTERS
* Each clock wire drives its own inverter through a capacitor. The clock is DC-balanced, so each inverter
* rests at its own trip point, and neither its threshold mismatch nor the wires' common mode moves the
* crossing. There is no tail to run out of headroom at ss, so vbn is left unconnected.
Ca inp a {20f*cfac}                                                    $ 20 fF against about 1.5 fF at a (gate, Miller, wire): 93 % of the swing
Cb inn b {20f*cfac}                                                    $ same as Ca
Npa ya a vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0                    $ at vdd/2 both halves near gm/ID 10 (ss table), gain about 15: +-100 mV saturates two stages
Nna ya a vss vss nmos_slvt l=20n nfin=2 delvtrand=0                    $ pmos and nmos slvt about equal per fin at vdd/2, so 2:2 sits at mid-rail
Rfa ya a {200k*rfac}                                                   $ with Ca a 4 ns time constant: flat from 40 MHz, far below 4 GHz
Npb yb b vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0                    $ as Npa
Nnb yb b vss vss nmos_slvt l=20n nfin=2 delvtrand=0                    $ as Nna
Rfb yb b {200k*rfac}                                                   $ as Rfa

* SECOND INVERTERS AND KEEPERS
Npza za ya vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0                  $ squares the edge, FO2 (inverter table)
Nnza za ya vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Npzb zb yb vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0
Nnzb zb yb vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Npka za zb vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0                  $ keepers at half the driver: za and zb cross together
Nnka za zb vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Npkb zb za vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0
Nnkb zb za vss vss nmos_slvt l=20n nfin=1 delvtrand=0

* OUTPUT DRIVERS
Npo o zb vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0                    $ drives ck_dly's first stage (6+6 fins) and its wire at FO3
Nno o zb vss vss nmos_slvt l=20n nfin=4 delvtrand=0
Npob ob za vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nnob ob za vss vss nmos_slvt l=20n nfin=4 delvtrand=0

Cw_a a vss {cwire*cfac}
Cw_b b vss {cwire*cfac}
Cw_ya ya vss {cwire*cfac}
Cw_yb yb vss {cwire*cfac}
Cw_za za vss {cwire*cfac}
Cw_zb zb vss {cwire*cfac}
Cw_o o vss {cwire*cfac}
Cw_ob ob vss {cwire*cfac}
.ends ck_rx
