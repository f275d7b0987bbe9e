* tx_wire: one transmit wire: two quarter-rate muxes (leg A, leg B), the four-level SST driver and the pad.
* dA0..dA3 / dB0..dB3: the nibbles of legs A and B, launched by the RTL on ck0 (valid 40..200 ps after
* its rising edge); slot order at the pad d0, d1, d2, d3, starting 375 ps after ck0 plus the mux and
* driver delays. Level per UI: (A,B) = (1,1) +1, (1,0) +1/3, (0,1) -1/3, (0,0) -1. A clock wire takes
* dA = dB = 1,0,1,0.
* Figures (schematic, transistors; benches/tx_wire_r6.sp, signoff sim ... tx_wire_r6 --corner tt|ss|ff,
* code 32, 50 ohm to vtt): ck0 rising at the mux to the start of d0's slot at the pad (vtt crossing)
* 418 / 431 / 412 ps (tt / ss / ff); slot order equal to the sent order for data arriving 33, 95 and
* 201 ps after ck0 at every corner; worst capture margin 32 ps (ss, data at 201 ps), worst hold margin
* 43 ps (ff, data at 34 ps).
* ports: dA0..dA3 dB0..dB3 (CMOS), ck0 ck90 ck180 ck270 (CMOS 2 GHz), pu0..pu5 pd0..pd5 (static codes),
*        pad (to the channel), vdd vss
* Includes: spice/tx_mux4.sp, spice/tx_sst.sp, spice/pad.sp (a deck includes this file after them, or
* lets signoff supply them as cells).
.subckt tx_wire dA0 dA1 dA2 dA3 dB0 dB1 dB2 dB3 ck0 ck90 ck180 ck270
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss
XmA dA0 dA1 dA2 dA3 ck0 ck90 ck180 ck270 la vdd vss tx_mux4
XmB dB0 dB1 dB2 dB3 ck0 ck90 ck180 ck270 lb vdd vss tx_mux4
Xdrv la lb pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss tx_sst
Xpad pad vdd vss pad
Cw_la la vss {cwire*cfac}
Cw_lb lb vss {cwire*cfac}
.ends tx_wire
