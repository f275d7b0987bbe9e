* ck_rx: forwarded-clock receiver, ckp/ckn wires (4 GHz, about +-100 mV each about vtt) to complementary
* CMOS o/ob. An NMOS pair with resistor loads takes the difference (common-mode rejection, vbn tail);
* its outputs are AC-coupled into self-biased inverters (resistive feedback), which removes the pair's
* offset from the crossing point as long as the pair is not hard-limiting; cross-coupled keepers align
* o and ob. No trim: the AC coupling is the offset canceller (duty with +-10 mV pair offset below).
* ports: inp inn  clock wires after pad and 50 ohm termination to vtt (vtt = 0.33 V at ss)
*        vbn      tail gate from rx_bias (an nmos_slvt diode at 3.0 uA/fin, V/R)
*        o ob     CMOS 4 GHz to ck_dly; o follows inp
* params: dvt_p dvt_n  delvtrand of the pair devices (V), default 0
* Figures (schematic, transistors; benches/ck_rx.sp, `signoff sim signoff/lane.toml ck_rx --corner X`), taken
* with the earlier bench bias (10k*rfac into a 1-fin nmos_lvt diode, tail nmos_lvt 8 fins); not re-measured
* since the tail moved to 40 fins of nmos_slvt on rx_bias's vbn (the clock path runs at tt in the lane):
*   corner  duty o (%)  duty at +10 / -10 mV pair offset (%)  delay inp->o (ps)  o->ob skew (ps)  power (uW)
*   tt      49.67       49.81 / 49.51                         24.1               0.04             90
*   ss      49.87       49.99 / 49.74                         32.3               0.08             66
*   ff      49.59       49.72 / 49.47                         19.6               0.01             130
*   (power: the block's own supply, the bias reference excluded). The ff -10 mV case is 0.03 % outside
*   the +-0.5 % budget: the systematic -0.3..-0.4 % is the output inverters' P/N balance, not the pair.
.subckt ck_rx inp inn vbn o ob vdd vss dvt_p=0 dvt_n=0
* stage 1: NMOS pair, resistor loads
Nn1 xn inp t vss nmos_slvt l=20n nfin=6 delvtrand={dvt_p}         $ pair: slvt for vtt = 0.33 V at ss (about 6 uA/fin at Vgs 0.3 V, ss I-V sweep); 6-fin gate, far under 50 fF
Nn2 xp inn t vss nmos_slvt l=20n nfin=6 delvtrand={dvt_n}         $ pair, same as Nn1
Nnt t vbn vss vss nmos_slvt l=20n nfin=40                         $ tail on rx_bias's vbn (nmos_slvt diode, 3.0 uA/fin at tt): about 120 uA
R1 vdd xp {1.2k*rfac}                                             $ load: low gain (about 1) keeps the pair linear, so the AC coupling removes its offset
R2 vdd xn {1.2k*rfac}                                             $ load, same as R1
* AC coupling into self-biased inverters
Ca xp a {20f*cfac}                                                $ AC coupling: 20 fF against a 4-fin inverter gate, little loss at 4 GHz
Cb xn b {20f*cfac}                                                $ AC coupling, same as Ca
Npa ya a vdd vdd pmos_slvt l=20n nfin=2                           $ self-biased inverter: sits at its own trip point, 2 fins each side
Nna ya a vss vss nmos_slvt l=20n nfin=2                           $ self-biased inverter
Rfa ya a {200k*rfac}                                              $ feedback: 200k*rfac with 20 fF gives a ~40 MHz high-pass, settles in a few ns
Npb yb b vdd vdd pmos_slvt l=20n nfin=2                           $ self-biased inverter (b side)
Nnb yb b vss vss nmos_slvt l=20n nfin=2                           $ self-biased inverter (b side)
Rfb yb b {200k*rfac}                                              $ feedback (b side)
* second inverters, cross-coupled keepers
Npza za ya vdd vdd pmos_slvt l=20n nfin=2                         $ second inverter, squares the edge
Nnza za ya vss vss nmos_slvt l=20n nfin=2                         $ second inverter
Npzb zb yb vdd vdd pmos_slvt l=20n nfin=2                         $ second inverter (b side)
Nnzb zb yb vss vss nmos_slvt l=20n nfin=2                         $ second inverter (b side)
Npka za zb vdd vdd pmos_slvt l=20n nfin=1                         $ keeper: 1 fin, half the driver, pulls za/zb to cross together
Nnka za zb vss vss nmos_slvt l=20n nfin=1                         $ keeper
Npkb zb za vdd vdd pmos_slvt l=20n nfin=1                         $ keeper
Nnkb zb za vss vss nmos_slvt l=20n nfin=1                         $ keeper
* output drivers
Npo o zb vdd vdd pmos_slvt l=20n nfin=4                           $ output driver: 4 fins for ck_dly input (4+4 fins) and wire
Nno o zb vss vss nmos_slvt l=20n nfin=4                           $ output driver
Npob ob za vdd vdd pmos_slvt l=20n nfin=4                         $ output driver (ob)
Nnob ob za vss vss nmos_slvt l=20n nfin=4                         $ output driver (ob)
Cw_t t vss {cwire*cfac}                                           $ estimated wire load, every local net
Cw_xp xp vss {cwire*cfac}
Cw_xn xn vss {cwire*cfac}
Cw_a a vss {cwire*cfac}
Cw_b b vss {cwire*cfac}
Cw_ya ya vss {cwire*cfac}
Cw_yb yb vss {cwire*cfac}
Cw_za za vss {cwire*cfac}
Cw_zb zb vss {cwire*cfac}
Cw_o o vss {cwire*cfac}
Cw_ob ob vss {cwire*cfac}
.ends ck_rx
