.subckt lb_sw tx rx en enb vdd vss
* The wire rests at vtt = vdd/2 with a swing of about 120 mV, so each device has only vdd/2 of gate
* drive and both conduct. Near VDS = 0 a fin conducts about its saturated gm at the same VGS.
Nn tx en rx vss nmos_slvt l=20n nfin=400                             $ 94 uS/fin at VGS = vdd/2 (nmos_slvt table, tt)
Np tx enb rx vdd pmos_slvt l=20n nfin=400                            $ 73 uS/fin (pmos_slvt): ~15 ohm tt, 22 ohm ss; off, each fin adds ~11 aF to the pin
.ends lb_sw
