.subckt tx_sst a b pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss

* INPUT CHAINS
* Leg B runs at about half the size of leg A. A dummy inverter on b makes both mux outputs see 10 fins.
Nn_i1a ia a vss vss nmos_slvt l=20n nfin=5                      $ 10 fins on the mux output; p = n, balanced inverter (44.7 / 49.1 uA a fin, tables, tt)
Np_i1a ia a vdd vdd pmos_slvt l=20n nfin=5
Nn_i2a xa ia vss vss nmos_slvt l=20n nfin=22                    $ drives 222 fins of slice gates at FO 5.0; I1 at FO 4.4
Np_i2a xa ia vdd vdd pmos_slvt l=20n nfin=22
Nn_i1b ib b vss vss nmos_slvt l=20n nfin=3                      $ FO 4.0
Np_i1b ib b vdd vdd pmos_slvt l=20n nfin=3
Nn_db bd b vss vss nmos_slvt l=20n nfin=2                       $ dummy load, output unused
Np_db bd b vdd vdd pmos_slvt l=20n nfin=2
Nn_i2b xb ib vss vss nmos_slvt l=20n nfin=12                    $ drives 120 fins of slice gates at FO 5.0
Np_i2b xb ib vdd vdd pmos_slvt l=20n nfin=12

* LEG A
* G(code) = (52 + code) LSB, so the span G(63)/G(0) is 2.21 and a step at most 1/52 = 1.92 %.
* The switch is about a quarter of each slice, so the code also trims the resistor spread.
* The base slice has its enables tied on.
Xa0 xa pu0 pd0 pad vdd vss tx_slice ngp=1 ngn=1 nsp=3 nsn=2 rp=7100.5 rn=6812.1                      $ 1 LSB, 9450.0 ohm: switch 24 % (p), 27 % (n)
Xa1 xa pu1 pd1 pad vdd vss tx_slice ngp=1 ngn=1 nsp=6 nsn=4 rp=3550.2 rn=3406.1
Xa2 xa pu2 pd2 pad vdd vss tx_slice ngp=2 ngn=1 nsp=12 nsn=8 rp=1775.1 rn=1703.0
Xa3 xa pu3 pd3 pad vdd vss tx_slice ngp=3 ngn=2 nsp=24 nsn=16 rp=887.6 rn=851.5
Xa4 xa pu4 pd4 pad vdd vss tx_slice ngp=6 ngn=4 nsp=48 nsn=32 rp=443.8 rn=425.8
Xa5 xa pu5 pd5 pad vdd vss tx_slice ngp=12 ngn=8 nsp=96 nsn=64 rp=221.9 rn=212.9
Xabase xa vdd vdd pad vdd vss tx_slice ngp=20 ngn=13 nsp=156 nsn=103 rp=136.5 rn=130.5               $ 52 LSB, 181.7 ohm: switch 24 % (p), 27 % (n)

* LEG B
* Each slice is leg A's next smaller one (1 LSB of leg B is the smallest switch, 1 fin).
Xb0 xb pu0 pd0 pad vdd vss tx_slice ngp=1 ngn=1 nsp=1 nsn=1 rp=11974.3 rn=13624.3                    $ 1 LSB, 18900.0 ohm: switch 35 % (p), 27 % (n)
Xb1 xb pu1 pd1 pad vdd vss tx_slice ngp=1 ngn=1 nsp=3 nsn=2 rp=7100.5 rn=6812.1                      $ 2 LSB, 9450.0 ohm: switch 24 % (p), 27 % (n)
Xb2 xb pu2 pd2 pad vdd vss tx_slice ngp=1 ngn=1 nsp=6 nsn=4 rp=3550.2 rn=3406.1
Xb3 xb pu3 pd3 pad vdd vss tx_slice ngp=2 ngn=1 nsp=12 nsn=8 rp=1775.1 rn=1703.0
Xb4 xb pu4 pd4 pad vdd vss tx_slice ngp=3 ngn=2 nsp=24 nsn=16 rp=887.6 rn=851.5
Xb5 xb pu5 pd5 pad vdd vss tx_slice ngp=6 ngn=4 nsp=48 nsn=32 rp=443.8 rn=425.8
Xbbase xb vdd vdd pad vdd vss tx_slice ngp=10 ngn=6 nsp=78 nsn=52 rp=273.1 rn=262.0                  $ 52 LSB, 363.5 ohm: switch 24 % (p), 27 % (n)

* WIRE LOAD
Cw_ia ia vss {cwire*cfac}
Cw_ib ib vss {cwire*cfac}
Cw_bd bd vss {cwire*cfac}
Cw_xa xa vss {cwire*cfac}
Cw_xb xb vss {cwire*cfac}
Cw_pad pad vss {cwire*cfac}
.ends tx_sst
