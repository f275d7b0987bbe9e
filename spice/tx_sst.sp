.subckt tx_sst a b pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss

* INPUT CHAINS
* Leg B runs at about half the size of leg A. A dummy inverter on b makes both mux outputs see 20 fins.
Nn_i1a ia a vss vss nmos_slvt l=20n nfin=10 delvtrand=0         $ p = n: balanced inverter (44.7 / 49.1 uA a fin at vdd, tables, tt)
Np_i1a ia a vdd vdd pmos_slvt l=20n nfin=10 delvtrand=0         $ drives 88 fins, FO 4.4
Nn_i2a xa ia vss vss nmos_slvt l=20n nfin=44 delvtrand=0        $ drives 450 fins of slice gates, FO 5.1
Np_i2a xa ia vdd vdd pmos_slvt l=20n nfin=44 delvtrand=0
Nn_i1b ib b vss vss nmos_slvt l=20n nfin=6 delvtrand=0          $ FO 4.0
Np_i1b ib b vdd vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nn_db bd b vss vss nmos_slvt l=20n nfin=4                       $ dummy load, output unused
Np_db bd b vdd vdd pmos_slvt l=20n nfin=4
Nn_i2b xb ib vss vss nmos_slvt l=20n nfin=24 delvtrand=0        $ drives 240 fins of slice gates, FO 5.0
Np_i2b xb ib vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0

* LEG A
* G(code) = (52 + code) LSB, so the span G(63)/G(0) is 2.21 and a step at most 1/52 = 1.92 %.
* The switch is an eighth of each slice, so the code trims the resistor spread and the levels stay
* linear. The base slice has its enables tied on.
Xa0 xa pu0 pd0 pad vdd vss tx_slice ngp=2 ngn=2 nsp=6 nsn=4 rp=7661.7 rn=7517.5                          $ 1 LSB, 8775 ohm at tt: switch 13 % (p), 14 % (n)
Xa1 xa pu1 pd1 pad vdd vss tx_slice ngp=2 ngn=2 nsp=12 nsn=8 rp=3830.8 rn=3758.8
Xa2 xa pu2 pd2 pad vdd vss tx_slice ngp=4 ngn=2 nsp=24 nsn=16 rp=1915.4 rn=1879.4
Xa3 xa pu3 pd3 pad vdd vss tx_slice ngp=6 ngn=4 nsp=48 nsn=32 rp=957.7 rn=939.7
Xa4 xa pu4 pd4 pad vdd vss tx_slice ngp=12 ngn=8 nsp=96 nsn=64 rp=478.9 rn=469.8
Xa5 xa pu5 pd5 pad vdd vss tx_slice ngp=24 ngn=16 nsp=192 nsn=128 rp=239.4 rn=234.9
Xabase xa vdd vdd pad vdd vss tx_slice ngp=40 ngn=26 nsp=312 nsn=206 rp=147.3 rn=144.3                   $ 52 LSB, 169 ohm at tt: switch 13 % (p), 14 % (n)

* LEG B
* Each slice is leg A's next smaller one (1 LSB of leg B is the smallest switch, 2 fins).
Xb0 xb pu0 pd0 pad vdd vss tx_slice ngp=2 ngn=2 nsp=2 nsn=2 rp=14210.0 rn=15035.0                        $ 1 LSB, 17550 ohm at tt: switch 19 % (p), 14 % (n)
Xb1 xb pu1 pd1 pad vdd vss tx_slice ngp=2 ngn=2 nsp=6 nsn=4 rp=7661.7 rn=7517.5
Xb2 xb pu2 pd2 pad vdd vss tx_slice ngp=2 ngn=2 nsp=12 nsn=8 rp=3830.8 rn=3758.8
Xb3 xb pu3 pd3 pad vdd vss tx_slice ngp=4 ngn=2 nsp=24 nsn=16 rp=1915.4 rn=1879.4
Xb4 xb pu4 pd4 pad vdd vss tx_slice ngp=6 ngn=4 nsp=48 nsn=32 rp=957.7 rn=939.7
Xb5 xb pu5 pd5 pad vdd vss tx_slice ngp=12 ngn=8 nsp=96 nsn=64 rp=478.9 rn=469.8
Xbbase xb vdd vdd pad vdd vss tx_slice ngp=20 ngn=12 nsp=156 nsn=104 rp=294.7 rn=289.1                   $ 52 LSB, 338 ohm at tt: switch 13 % (p), 14 % (n)

* WIRE LOAD
Cw_ia ia vss {cwire*cfac}
Cw_ib ib vss {cwire*cfac}
Cw_bd bd vss {cwire*cfac}
Cw_xa xa vss {cwire*cfac}
Cw_xb xb vss {cwire*cfac}
Cw_pad pad vss {cwire*cfac}
.ends tx_sst
