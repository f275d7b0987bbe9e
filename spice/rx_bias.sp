.subckt rx_bias vbn vbp ibd vdd vss dvt_oa=0 dvt_ob=0
* REFERENCE VOLTAGE
* vdd/2 from a ratioed divider, so rfac drops out.
Rd1 vdd vref {50k*rfac}                                              $ upper half; 7 uA at tt, small against I
Rd2 vref vss {50k*rfac}                                              $ lower half: vref = vdd/2 = 0.35 V at tt

* OTA
* NMOS pair at 0.35 V inputs, PMOS mirror load; its diode sits near the reference PMOS gate, so the
* output rests where the loop needs it and the systematic offset stays small.
Rot c vss {15k*rfac}                                                 $ OTA tail: c sits at 0.12 V (tt), 8 uA; a resistor needs no start-up
Nna da x    c vss nmos_slvt l=20n nfin=2 delvtrand={dvt_oa}       $ + input (x): ~2 uA/fin, weak inversion (gm/ID ~21)
Nnb vbp vref c vss nmos_slvt l=20n nfin=2 delvtrand={dvt_ob}      $ - input (vref), matched; 7 mV offset moves I by 2 %
Npa da da vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0                              $ mirror diode: lvt like the reference PMOS, so da (0.40 V) ~ vbp (0.38 V)
Npb vbp da vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0                             $ mirror output: raises vbp when x > vref

* V/R
* The OTA forces x = vref, so the reference PMOS carries vref/Rb = vdd/(2*Rb).
Npr x vbp vdd vdd pmos_lvt l=20n nfin=8 delvtrand=0                              $ reference PMOS: 24 uA = 3.0 uA/fin (pmos_lvt table: Vsg 0.325 V, gm/ID 15)
Rb x vss {14.6k*rfac}                                                $ the reference resistor: I = vref/Rb = vdd/(2*Rb)
Cc vbp vdd {100f*cfac}                                               $ MOM cap: dominant pole of the loop on vbp; start-up monotonic

* COPIES
Npn vbn vbp vdd vdd pmos_lvt l=20n nfin=8 delvtrand=0                           $ 1:1 copy into the vbn diode
Nnd vbn vbn vss vss nmos_slvt l=20n nfin=8 delvtrand=0                           $ vbn diode: 3.0 uA/fin (nmos_slvt table: gm/ID 19 tt, 16 ss; Vdsat 0.10 V)
Cn vbn vss {500f*cfac}                                               $ MOM cap: holds vbn against the tail-node kicks of the five MICs
Npi ibd vbp vdd vdd pmos_lvt l=20n nfin=8 delvtrand=0                           $ 1:1 copy into the ibd diode
Nni ibd ibd vss vss nmos_slvt l=20n nfin=8 delvtrand=0                           $ ibd diode: 3.0 uA/fin
Ci ibd vss {500f*cfac}                                               $ MOM cap: holds ibd against delay-cell switching

Cw_vref vref vss {cwire*cfac}
Cw_c c vss {cwire*cfac}
Cw_da da vss {cwire*cfac}
Cw_x x vss {cwire*cfac}
Cw_vbp vbp vss {cwire*cfac}
Cw_vbn vbn vss {cwire*cfac}
Cw_ibd ibd vss {cwire*cfac}
.ends rx_bias
