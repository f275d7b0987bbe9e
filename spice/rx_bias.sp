* rx_bias: resistor-referenced receive bias. A ratioed divider sets vref = vdd/2; an OTA forces vref
* across Rb through a PMOS, so the reference current is I = (vdd/2)/Rb (V/R: it scales as vdd/R, so a
* current into a resistor of the same kind gives a voltage that is a fixed share of vdd, and a current
* into a capacitor gives a delay that tracks R*C). The current is copied to three mirror gates.
* ports: vbn  gate of an nmos_slvt l=20n diode at 3.0 uA per fin (tt): MIC tails and ck_rx
*             (a nmos_slvt with its gate on vbn and Vds >= 0.1 V carries the same current per fin)
*        vbp  gate of a pmos_lvt l=20n mirror at 3.0 uA per fin (tt), source at vdd
*        ibd  gate of a separate nmos_slvt l=20n diode at 3.0 uA per fin (tt): ck_dly delay cells
*             (own diode and decoupling so clock-path kicks do not reach the MIC tails)
*        vdd vss
* Figures (transistors, benches/rx_bias.sp through `signoff sim signoff/lane.toml rx_bias --corner C`):
*   reference current    23.9 uA tt, 19.7 ss, 29.5 ff (vdd/2/(14.6k*rfac): 24.0, 19.8, 29.6 by design)
*   vbn = ibd            248 mV tt, 238 ss, 249 ff;  vbp 376, 365, 405 mV
*   MIC tail (40 fins, Vds 0.18 V) 121 uA tt, 99 ss, 152 ff: 3.0, 2.5, 3.8 uA/fin
*   ibd into a delay-cell source (8 fins, Vds 0.35 V): 3.3, 2.7, 4.2 uA/fin (tt, ss, ff)
*   power 63 uW tt, 49 ss, 83 ff (budget 300);  start-up from a 200 ps supply ramp: vbn within 1 %
*   after 11.7 ns tt, 15.8 ss, 8.2 ff, monotonic (no overshoot)
.subckt rx_bias vbn vbp ibd vdd vss dvt_oa=0 dvt_ob=0

* --- reference voltage: vdd/2 from a ratioed divider (ratio, not absolute, so rfac drops out) -----
Rd1 vdd vref {50k*rfac}                                              $ upper half; 7 uA at tt, small against I
Rd2 vref vss {50k*rfac}                                              $ lower half: vref = vdd/2 = 0.35 V at tt

* --- OTA: NMOS pair at 0.35 V inputs, PMOS mirror load; its diode sits at the reference PMOS's gate
*     voltage, so the output rests where the loop needs it and the systematic offset stays small ------
Rot c vss {15k*rfac}                                                 $ OTA tail: c sits at 0.12 V (tt), 8 uA; a resistor needs no start-up
Nna da x    c vss nmos_slvt l=20n nfin=2 delvtrand={dvt_oa}       $ + input (x): ~2 uA/fin, weak inversion (gm/ID ~21)
Nnb vbp vref c vss nmos_slvt l=20n nfin=2 delvtrand={dvt_ob}      $ - input (vref), matched; 7 mV offset moves I by 2 %
Npa da da vdd vdd pmos_lvt l=20n nfin=2                              $ mirror diode: lvt like the reference PMOS, so da (0.40 V) ~ vbp (0.38 V)
Npb vbp da vdd vdd pmos_lvt l=20n nfin=2                             $ mirror output: raises vbp when x > vref

* --- V/R: the OTA forces x = vref, so the reference PMOS carries vref/Rb --------------------------
Npr x vbp vdd vdd pmos_lvt l=20n nfin=8                              $ reference PMOS: 24 uA = 3.0 uA/fin (pmos_lvt table: Vsg 0.325 V, gm/ID 15)
Rb x vss {14.6k*rfac}                                                $ the reference resistor: I = vref/Rb = vdd/(2*Rb)
Cc vbp vdd {100f*cfac}                                               $ MOM cap: dominant pole of the loop on vbp; start-up monotonic

* --- copies -------------------------------------------------------------------------------------
Npn vbn vbp vdd vdd pmos_lvt l=20n nfin=8                           $ 1:1 copy into the vbn diode
Nnd vbn vbn vss vss nmos_slvt l=20n nfin=8                           $ vbn diode: 3.0 uA/fin (nmos_slvt table: gm/ID 19 tt, 16 ss; Vdsat 0.10 V)
Cn vbn vss {500f*cfac}                                               $ MOM cap: holds vbn against tail-node kicks of five MICs and ck_rx
Npi ibd vbp vdd vdd pmos_lvt l=20n nfin=8                           $ 1:1 copy into the ibd diode
Nni ibd ibd vss vss nmos_slvt l=20n nfin=8                           $ ibd diode: 3.0 uA/fin
Ci ibd vss {500f*cfac}                                               $ MOM cap: holds ibd against delay-cell switching

Cw_vref vref vss {cwire*cfac}                                        $ estimated wire load, every local net
Cw_c c vss {cwire*cfac}
Cw_da da vss {cwire*cfac}
Cw_x x vss {cwire*cfac}
Cw_vbp vbp vss {cwire*cfac}
Cw_vbn vbn vss {cwire*cfac}
Cw_ibd ibd vss {cwire*cfac}
.ends rx_bias
