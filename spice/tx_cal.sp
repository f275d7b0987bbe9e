.subckt tx_cal rref pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 sel chop clk cmp vdd vss
+ dvt_ip=0 dvt_in=0 dvt_lnp=0 dvt_lnn=0 dvt_lpp=0 dvt_lpn=0

* SELECT AND CHOP INVERTERS
Nn_sel selb sel vss vss nmos_slvt l=20n nfin=8                  $ drives 1380 fins of slice gates: about 0.2 ns to settle, tt
Np_sel selb sel vdd vdd pmos_slvt l=20n nfin=8
Nn_sep selp selb vss vss nmos_slvt l=20n nfin=8                 $ 690 fins, so the sel pin sees 16
Np_sep selp selb vdd vdd pmos_slvt l=20n nfin=8
Nn_cho chopb chop vss vss nmos_slvt l=20n nfin=1
Np_cho chopb chop vdd vdd pmos_slvt l=20n nfin=1

* PULL-UP REPLICA AGAINST RREF
* Legs A and B of tx_sst at code pu, on while sel is low. The pull-down halves have their enables tied off.
Xua0 selb pu0 vss rref vdd vss tx_slice ngp=2 ngn=2 nsp=6 nsn=4 rp=7661.7 rn=7517.5
Xua1 selb pu1 vss rref vdd vss tx_slice ngp=2 ngn=2 nsp=12 nsn=8 rp=3830.8 rn=3758.8
Xua2 selb pu2 vss rref vdd vss tx_slice ngp=4 ngn=2 nsp=24 nsn=16 rp=1915.4 rn=1879.4
Xua3 selb pu3 vss rref vdd vss tx_slice ngp=6 ngn=4 nsp=48 nsn=32 rp=957.7 rn=939.7
Xua4 selb pu4 vss rref vdd vss tx_slice ngp=12 ngn=8 nsp=96 nsn=64 rp=478.9 rn=469.8
Xua5 selb pu5 vss rref vdd vss tx_slice ngp=24 ngn=16 nsp=192 nsn=128 rp=239.4 rn=234.9
Xuabase selb vdd vss rref vdd vss tx_slice ngp=40 ngn=26 nsp=312 nsn=206 rp=147.3 rn=144.3
Xub0 selb pu0 vss rref vdd vss tx_slice ngp=2 ngn=2 nsp=2 nsn=2 rp=14210.0 rn=15035.0
Xub1 selb pu1 vss rref vdd vss tx_slice ngp=2 ngn=2 nsp=6 nsn=4 rp=7661.7 rn=7517.5
Xub2 selb pu2 vss rref vdd vss tx_slice ngp=2 ngn=2 nsp=12 nsn=8 rp=3830.8 rn=3758.8
Xub3 selb pu3 vss rref vdd vss tx_slice ngp=4 ngn=2 nsp=24 nsn=16 rp=1915.4 rn=1879.4
Xub4 selb pu4 vss rref vdd vss tx_slice ngp=6 ngn=4 nsp=48 nsn=32 rp=957.7 rn=939.7
Xub5 selb pu5 vss rref vdd vss tx_slice ngp=12 ngn=8 nsp=96 nsn=64 rp=478.9 rn=469.8
Xubbase selb vdd vss rref vdd vss tx_slice ngp=20 ngn=12 nsp=156 nsn=104 rp=294.7 rn=289.1

* PULL-UP COPY AND PULL-DOWN REPLICA
* Both on while sel is high, so mid sits at vdd/2 when the pull-down matches the calibrated pull-up.
Xca0 selp pu0 vss mid vdd vss tx_slice ngp=2 ngn=2 nsp=6 nsn=4 rp=7661.7 rn=7517.5
Xca1 selp pu1 vss mid vdd vss tx_slice ngp=2 ngn=2 nsp=12 nsn=8 rp=3830.8 rn=3758.8
Xca2 selp pu2 vss mid vdd vss tx_slice ngp=4 ngn=2 nsp=24 nsn=16 rp=1915.4 rn=1879.4
Xca3 selp pu3 vss mid vdd vss tx_slice ngp=6 ngn=4 nsp=48 nsn=32 rp=957.7 rn=939.7
Xca4 selp pu4 vss mid vdd vss tx_slice ngp=12 ngn=8 nsp=96 nsn=64 rp=478.9 rn=469.8
Xca5 selp pu5 vss mid vdd vss tx_slice ngp=24 ngn=16 nsp=192 nsn=128 rp=239.4 rn=234.9
Xcabase selp vdd vss mid vdd vss tx_slice ngp=40 ngn=26 nsp=312 nsn=206 rp=147.3 rn=144.3
Xcb0 selp pu0 vss mid vdd vss tx_slice ngp=2 ngn=2 nsp=2 nsn=2 rp=14210.0 rn=15035.0
Xcb1 selp pu1 vss mid vdd vss tx_slice ngp=2 ngn=2 nsp=6 nsn=4 rp=7661.7 rn=7517.5
Xcb2 selp pu2 vss mid vdd vss tx_slice ngp=2 ngn=2 nsp=12 nsn=8 rp=3830.8 rn=3758.8
Xcb3 selp pu3 vss mid vdd vss tx_slice ngp=4 ngn=2 nsp=24 nsn=16 rp=1915.4 rn=1879.4
Xcb4 selp pu4 vss mid vdd vss tx_slice ngp=6 ngn=4 nsp=48 nsn=32 rp=957.7 rn=939.7
Xcb5 selp pu5 vss mid vdd vss tx_slice ngp=12 ngn=8 nsp=96 nsn=64 rp=478.9 rn=469.8
Xcbbase selp vdd vss mid vdd vss tx_slice ngp=20 ngn=12 nsp=156 nsn=104 rp=294.7 rn=289.1
Xda0 selb vss pd0 mid vdd vss tx_slice ngp=2 ngn=2 nsp=6 nsn=4 rp=7661.7 rn=7517.5
Xda1 selb vss pd1 mid vdd vss tx_slice ngp=2 ngn=2 nsp=12 nsn=8 rp=3830.8 rn=3758.8
Xda2 selb vss pd2 mid vdd vss tx_slice ngp=4 ngn=2 nsp=24 nsn=16 rp=1915.4 rn=1879.4
Xda3 selb vss pd3 mid vdd vss tx_slice ngp=6 ngn=4 nsp=48 nsn=32 rp=957.7 rn=939.7
Xda4 selb vss pd4 mid vdd vss tx_slice ngp=12 ngn=8 nsp=96 nsn=64 rp=478.9 rn=469.8
Xda5 selb vss pd5 mid vdd vss tx_slice ngp=24 ngn=16 nsp=192 nsn=128 rp=239.4 rn=234.9
Xdabase selb vss vdd mid vdd vss tx_slice ngp=40 ngn=26 nsp=312 nsn=206 rp=147.3 rn=144.3
Xdb0 selb vss pd0 mid vdd vss tx_slice ngp=2 ngn=2 nsp=2 nsn=2 rp=14210.0 rn=15035.0
Xdb1 selb vss pd1 mid vdd vss tx_slice ngp=2 ngn=2 nsp=6 nsn=4 rp=7661.7 rn=7517.5
Xdb2 selb vss pd2 mid vdd vss tx_slice ngp=2 ngn=2 nsp=12 nsn=8 rp=3830.8 rn=3758.8
Xdb3 selb vss pd3 mid vdd vss tx_slice ngp=4 ngn=2 nsp=24 nsn=16 rp=1915.4 rn=1879.4
Xdb4 selb vss pd4 mid vdd vss tx_slice ngp=6 ngn=4 nsp=48 nsn=32 rp=957.7 rn=939.7
Xdb5 selb vss pd5 mid vdd vss tx_slice ngp=12 ngn=8 nsp=96 nsn=64 rp=478.9 rn=469.8
Xdbbase selb vss vdd mid vdd vss tx_slice ngp=20 ngn=12 nsp=156 nsn=104 rp=294.7 rn=289.1

* REFERENCE DIVIDER
Rv1 vdd vref {20k*rfac}                                          $ ratioed, so vref = vdd/2 at every rfac; 17.5 uA
Rv2 vref vss {20k*rfac}
Cv vref vss {500f*cfac}                                          $ 5 ns with the divider, so vref holds through the clock edge's kick

* INPUT SELECT
* sel low passes rref, sel high passes mid. The comparator gates draw no current, so the gates drop nothing.
Nn_s0 sig selb rref vss nmos_slvt l=20n nfin=2
Np_s0 sig selp rref vdd pmos_slvt l=20n nfin=2
Nn_s1 sig selp mid vss nmos_slvt l=20n nfin=2
Np_s1 sig selb mid vdd pmos_slvt l=20n nfin=2
Nn_sr ref vdd vref vss nmos_slvt l=20n nfin=2                    $ always on: vref sees the same gate in its path as sig
Np_sr ref vss vref vdd pmos_slvt l=20n nfin=2

* INPUT CHOP
* chop high swaps sig and vref at the pair and inverts the output below, so the pair offset changes sign.
Nn_c0p inp chopb sig vss nmos_slvt l=20n nfin=2
Np_c0p inp chop sig vdd pmos_slvt l=20n nfin=2
Nn_c0n inn chopb ref vss nmos_slvt l=20n nfin=2
Np_c0n inn chop ref vdd pmos_slvt l=20n nfin=2
Nn_c1p inp chop ref vss nmos_slvt l=20n nfin=2
Np_c1p inp chopb ref vdd pmos_slvt l=20n nfin=2
Nn_c1n inn chop sig vss nmos_slvt l=20n nfin=2
Np_c1n inn chopb sig vdd pmos_slvt l=20n nfin=2

* INPUT HOLD CAPACITORS
* The pair kicks its gates by a few mV when clk rises. Equal capacitors on both gates keep that kick
* common, so the node that sits behind two pass gates reads no different from vref.
Cip inp vss {10f*cfac}                                           $ 24 times the pair's 0.42 fF gate
Cin inn vss {10f*cfac}

* STRONGARM COMPARATOR
Ntail tl clk vss vss nmos_slvt l=20n nfin=6                      $ clocked tail, 42 uA a fin at VGS = vdd (slvt table)
Nip xp inp tl vss nmos_slvt l=20n nfin=8 delvtrand={dvt_ip}      $ gm/ID about 9 at VGS = 0.35 V (slvt table, tt); 10 mV pair sigma
Nin xn inn tl vss nmos_slvt l=20n nfin=8 delvtrand={dvt_in}
Nlnp a b xp vss nmos_slvt l=20n nfin=4 delvtrand={dvt_lnp}       $ latch nmos, half the input fins
Nlnn b a xn vss nmos_slvt l=20n nfin=4 delvtrand={dvt_lnn}
Nlpp a b vdd vdd pmos_slvt l=20n nfin=3 delvtrand={dvt_lpp}
Nlpn b a vdd vdd pmos_slvt l=20n nfin=3 delvtrand={dvt_lpn}
Nrca a clk vdd vdd pmos_slvt l=20n nfin=2                        $ precharge while clk is low
Nrcb b clk vdd vdd pmos_slvt l=20n nfin=2
Nrxp xp clk vdd vdd pmos_slvt l=20n nfin=1
Nrxn xn clk vdd vdd pmos_slvt l=20n nfin=1

* SR LATCH
* Inverters isolate a and b from the latch, whose state would otherwise load them unequally and leave an
* offset that depends on the last decision. a falls when inp is above inn, which sets q.
Nn_ia ia a vss vss nmos_slvt l=20n nfin=1                        $ minimum size: equal 2-fin loads on a and b
Np_ia ia a vdd vdd pmos_slvt l=20n nfin=1
Nn_ib ib b vss vss nmos_slvt l=20n nfin=1
Np_ib ib b vdd vdd pmos_slvt l=20n nfin=1
Np_q1 nq ib vdd vdd pmos_slvt l=20n nfin=2                       $ NOR2 pair
Np_q2 q qb nq vdd pmos_slvt l=20n nfin=2
Nn_q1 q ib vss vss nmos_slvt l=20n nfin=1
Nn_q2 q qb vss vss nmos_slvt l=20n nfin=1
Np_r1 nr ia vdd vdd pmos_slvt l=20n nfin=2
Np_r2 qb q nr vdd pmos_slvt l=20n nfin=2
Nn_r1 qb ia vss vss nmos_slvt l=20n nfin=1
Nn_r2 qb q vss vss nmos_slvt l=20n nfin=1

* OUTPUT CHOP
Nn_m0 m chopb qb vss nmos_slvt l=20n nfin=1                      $ m = qb, or q when chop is high
Np_m0 m chop qb vdd pmos_slvt l=20n nfin=1
Nn_m1 m chop q vss nmos_slvt l=20n nfin=1
Np_m1 m chopb q vdd pmos_slvt l=20n nfin=1
Nn_o cmp m vss vss nmos_slvt l=20n nfin=2                        $ drives the logic's input
Np_o cmp m vdd vdd pmos_slvt l=20n nfin=2

* WIRE LOAD
Cw_selb selb vss {cwire*cfac}
Cw_selp selp vss {cwire*cfac}
Cw_chopb chopb vss {cwire*cfac}
Cw_mid mid vss {cwire*cfac}
Cw_sig sig vss {cwire*cfac}
Cw_ref ref vss {cwire*cfac}
Cw_inp inp vss {cwire*cfac}
Cw_inn inn vss {cwire*cfac}
Cw_tl tl vss {cwire*cfac}
Cw_xp xp vss {cwire*cfac}
Cw_xn xn vss {cwire*cfac}
Cw_a a vss {cwire*cfac}
Cw_ia ia vss {cwire*cfac}
Cw_b b vss {cwire*cfac}
Cw_ib ib vss {cwire*cfac}
Cw_q q vss {cwire*cfac}
Cw_qb qb vss {cwire*cfac}
Cw_nq nq vss {cwire*cfac}
Cw_nr nr vss {cwire*cfac}
Cw_m m vss {cwire*cfac}
Cw_cmp cmp vss {cwire*cfac}
.ends tx_cal
