.subckt tx_wire dA0 dA1 dA2 dA3 dB0 dB1 dB2 dB3 ck0 ck90 ck180 ck270
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss
XmA dA0 dA1 dA2 dA3 ck0 ck90 ck180 ck270 la vdd vss tx_mux4
XmB dB0 dB1 dB2 dB3 ck0 ck90 ck180 ck270 lb vdd vss tx_mux4
Xdrv la lb pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss tx_sst
Xpad pad vdd vss pad
Cw_la la vss {cwire*cfac}
Cw_lb lb vss {cwire*cfac}
.ends tx_wire
