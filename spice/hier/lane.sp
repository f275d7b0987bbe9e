.subckt lane
+ d0a0 d0a1 d0a2 d0a3 d0b0 d0b1 d0b2 d0b3
+ d1a0 d1a1 d1a2 d1a3 d1b0 d1b1 d1b2 d1b3
+ d2a0 d2a1 d2a2 d2a3 d2b0 d2b1 d2b2 d2b3
+ d3a0 d3a1 d3a2 d3a3 d3b0 d3b1 d3b2 d3b3
+ d4a0 d4a1 d4a2 d4a3 d4b0 d4b1 d4b2 d4b3
+ d5a0 d5a1 d5a2 d5a3 d5b0 d5b1 d5b2 d5b3
+ ck0 ck90 ck180 ck270 rst c0 c1 c2 c3 c4 c5
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ t0_0_0 t0_0_1 t0_0_2 t0_0_3 t0_0_4 t0_0_5 t0_0_6
+ t0_1_0 t0_1_1 t0_1_2 t0_1_3 t0_1_4 t0_1_5 t0_1_6
+ t0_2_0 t0_2_1 t0_2_2 t0_2_3 t0_2_4 t0_2_5 t0_2_6
+ t0_3_0 t0_3_1 t0_3_2 t0_3_3 t0_3_4 t0_3_5 t0_3_6
+ t1_0_0 t1_0_1 t1_0_2 t1_0_3 t1_0_4 t1_0_5 t1_0_6
+ t1_1_0 t1_1_1 t1_1_2 t1_1_3 t1_1_4 t1_1_5 t1_1_6
+ t1_2_0 t1_2_1 t1_2_2 t1_2_3 t1_2_4 t1_2_5 t1_2_6
+ t1_3_0 t1_3_1 t1_3_2 t1_3_3 t1_3_4 t1_3_5 t1_3_6
+ t2_0_0 t2_0_1 t2_0_2 t2_0_3 t2_0_4 t2_0_5 t2_0_6
+ t2_1_0 t2_1_1 t2_1_2 t2_1_3 t2_1_4 t2_1_5 t2_1_6
+ t2_2_0 t2_2_1 t2_2_2 t2_2_3 t2_2_4 t2_2_5 t2_2_6
+ t2_3_0 t2_3_1 t2_3_2 t2_3_3 t2_3_4 t2_3_5 t2_3_6
+ t3_0_0 t3_0_1 t3_0_2 t3_0_3 t3_0_4 t3_0_5 t3_0_6
+ t3_1_0 t3_1_1 t3_1_2 t3_1_3 t3_1_4 t3_1_5 t3_1_6
+ t3_2_0 t3_2_1 t3_2_2 t3_2_3 t3_2_4 t3_2_5 t3_2_6
+ t3_3_0 t3_3_1 t3_3_2 t3_3_3 t3_3_4 t3_3_5 t3_3_6
+ t4_0_0 t4_0_1 t4_0_2 t4_0_3 t4_0_4 t4_0_5 t4_0_6
+ t4_1_0 t4_1_1 t4_1_2 t4_1_3 t4_1_4 t4_1_5 t4_1_6
+ t4_2_0 t4_2_1 t4_2_2 t4_2_3 t4_2_4 t4_2_5 t4_2_6
+ t4_3_0 t4_3_1 t4_3_2 t4_3_3 t4_3_4 t4_3_5 t4_3_6
+ q0_0 q0_1 q0_2 q0_3 q1_0 q1_1 q1_2 q1_3 q2_0 q2_1 q2_2 q2_3 q3_0 q3_1 q3_2 q3_3 q4_0 q4_1 q4_2 q4_3
+ vddtx vddrx vddck vtt vss

* TRANSMITTER
Xtw0 d0a0 d0a1 d0a2 d0a3 d0b0 d0b1 d0b2 d0b3 ck0 ck90 ck180 ck270
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 tx0 vddtx vss tx_wire
Xtw1 d1a0 d1a1 d1a2 d1a3 d1b0 d1b1 d1b2 d1b3 ck0 ck90 ck180 ck270
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 tx1 vddtx vss tx_wire
Xtw2 d2a0 d2a1 d2a2 d2a3 d2b0 d2b1 d2b2 d2b3 ck0 ck90 ck180 ck270
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 tx2 vddtx vss tx_wire
Xtw3 d3a0 d3a1 d3a2 d3a3 d3b0 d3b1 d3b2 d3b3 ck0 ck90 ck180 ck270
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 tx5 vddtx vss tx_wire
Xtw4 d4a0 d4a1 d4a2 d4a3 d4b0 d4b1 d4b2 d4b3 ck0 ck90 ck180 ck270
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 tx6 vddtx vss tx_wire
Xtw5 d5a0 d5a1 d5a2 d5a3 d5b0 d5b1 d5b2 d5b3 ck0 ck90 ck180 ck270
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 tx7 vddtx vss tx_wire
* forwarded clock: slots 1010 on both legs give the 4 GHz clock at +-1, edge-aligned with the data
Xtwp vddtx vss vddtx vss vddtx vss vddtx vss ck0 ck90 ck180 ck270
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 tx3 vddtx vss tx_wire
Xtwn vss vddtx vss vddtx vss vddtx vss vddtx ck0 ck90 ck180 ck270
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 tx4 vddtx vss tx_wire

* CHANNEL
Xch tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 rw0 rw1 rw2 rckp rckn rw3 rw4 rw5 vss chan8

* RECEIVE FRONT END AND CLOCK PATH
Xpr0 rw0 vddrx vss pad
Xpr1 rw1 vddrx vss pad
Xpr2 rw2 vddrx vss pad
Xpr3 rw3 vddrx vss pad
Xpr4 rw4 vddrx vss pad
Xpr5 rw5 vddrx vss pad
Xprp rckp vddck vss pad
Xprn rckn vddck vss pad
Xrf rw0 rw1 rw2 rw3 rw4 rw5 vtt o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbnck ibd
+ ltx0 ltx1 ltx2 ltx3 ltx4 ltx5 vss vddrx vddrx vss rx_front
Xtcp rckp vtt vddck vss rx_term
Xtcn rckn vtt vddck vss rx_term
Xck rckp rckn vbnck ibd rst c0 c1 c2 c3 c4 c5 p0 p90 p180 p270 vddck vss clk_path
* The receiving die's own TX pads sit behind its loopback switches, which are off. Each is a pad and
* the driver's 75 ohm to vdd/2, without transmit data.
Xpl0 ltx0 vddrx vss pad
Xpl1 ltx1 vddrx vss pad
Xpl2 ltx2 vddrx vss pad
Xpl3 ltx3 vddrx vss pad
Xpl4 ltx4 vddrx vss pad
Xpl5 ltx5 vddrx vss pad
Rdl0 ltx0 vtt 75
Rdl1 ltx1 vtt 75
Rdl2 ltx2 vtt 75
Rdl3 ltx3 vtt 75
Rdl4 ltx4 vtt 75
Rdl5 ltx5 vtt 75

* SAMPLERS
Xs0_0 o0p o0n p0   t0_0_0 t0_0_1 t0_0_2 t0_0_3 t0_0_4 t0_0_5 t0_0_6 q0_0 qb0_0 vddrx vss rx_sa
Xs0_1 o0p o0n p90  t0_1_0 t0_1_1 t0_1_2 t0_1_3 t0_1_4 t0_1_5 t0_1_6 q0_1 qb0_1 vddrx vss rx_sa
Xs0_2 o0p o0n p180 t0_2_0 t0_2_1 t0_2_2 t0_2_3 t0_2_4 t0_2_5 t0_2_6 q0_2 qb0_2 vddrx vss rx_sa
Xs0_3 o0p o0n p270 t0_3_0 t0_3_1 t0_3_2 t0_3_3 t0_3_4 t0_3_5 t0_3_6 q0_3 qb0_3 vddrx vss rx_sa
Xs1_0 o1p o1n p0   t1_0_0 t1_0_1 t1_0_2 t1_0_3 t1_0_4 t1_0_5 t1_0_6 q1_0 qb1_0 vddrx vss rx_sa
Xs1_1 o1p o1n p90  t1_1_0 t1_1_1 t1_1_2 t1_1_3 t1_1_4 t1_1_5 t1_1_6 q1_1 qb1_1 vddrx vss rx_sa
Xs1_2 o1p o1n p180 t1_2_0 t1_2_1 t1_2_2 t1_2_3 t1_2_4 t1_2_5 t1_2_6 q1_2 qb1_2 vddrx vss rx_sa
Xs1_3 o1p o1n p270 t1_3_0 t1_3_1 t1_3_2 t1_3_3 t1_3_4 t1_3_5 t1_3_6 q1_3 qb1_3 vddrx vss rx_sa
Xs2_0 o2p o2n p0   t2_0_0 t2_0_1 t2_0_2 t2_0_3 t2_0_4 t2_0_5 t2_0_6 q2_0 qb2_0 vddrx vss rx_sa
Xs2_1 o2p o2n p90  t2_1_0 t2_1_1 t2_1_2 t2_1_3 t2_1_4 t2_1_5 t2_1_6 q2_1 qb2_1 vddrx vss rx_sa
Xs2_2 o2p o2n p180 t2_2_0 t2_2_1 t2_2_2 t2_2_3 t2_2_4 t2_2_5 t2_2_6 q2_2 qb2_2 vddrx vss rx_sa
Xs2_3 o2p o2n p270 t2_3_0 t2_3_1 t2_3_2 t2_3_3 t2_3_4 t2_3_5 t2_3_6 q2_3 qb2_3 vddrx vss rx_sa
Xs3_0 o3p o3n p0   t3_0_0 t3_0_1 t3_0_2 t3_0_3 t3_0_4 t3_0_5 t3_0_6 q3_0 qb3_0 vddrx vss rx_sa
Xs3_1 o3p o3n p90  t3_1_0 t3_1_1 t3_1_2 t3_1_3 t3_1_4 t3_1_5 t3_1_6 q3_1 qb3_1 vddrx vss rx_sa
Xs3_2 o3p o3n p180 t3_2_0 t3_2_1 t3_2_2 t3_2_3 t3_2_4 t3_2_5 t3_2_6 q3_2 qb3_2 vddrx vss rx_sa
Xs3_3 o3p o3n p270 t3_3_0 t3_3_1 t3_3_2 t3_3_3 t3_3_4 t3_3_5 t3_3_6 q3_3 qb3_3 vddrx vss rx_sa
Xs4_0 o4p o4n p0   t4_0_0 t4_0_1 t4_0_2 t4_0_3 t4_0_4 t4_0_5 t4_0_6 q4_0 qb4_0 vddrx vss rx_sa
Xs4_1 o4p o4n p90  t4_1_0 t4_1_1 t4_1_2 t4_1_3 t4_1_4 t4_1_5 t4_1_6 q4_1 qb4_1 vddrx vss rx_sa
Xs4_2 o4p o4n p180 t4_2_0 t4_2_1 t4_2_2 t4_2_3 t4_2_4 t4_2_5 t4_2_6 q4_2 qb4_2 vddrx vss rx_sa
Xs4_3 o4p o4n p270 t4_3_0 t4_3_1 t4_3_2 t4_3_3 t4_3_4 t4_3_5 t4_3_6 q4_3 qb4_3 vddrx vss rx_sa

* LOGIC CLOCK ROOTS
* Each phase also clocks the logic through one root buffer (ck_root). The route is the routed length
* from the logic's phase port to its root in the tt flow of the CI run of ac5957f (p0 24.2 um,
* p90 3.6 um, p180 7.2 um, p270 2.5 um) at the flow's clock-wire 0.145 fF/um; the wire from ck_div to
* the port is the local wire load below (Cw_p0 to Cw_p270).
Xr0 p0 vddck vss ck_root
Xr1 p90 vddck vss ck_root
Xr2 p180 vddck vss ck_root
Xr3 p270 vddck vss ck_root
Cr0 p0 vss {3.49f*cfac}
Cr1 p90 vss {0.52f*cfac}
Cr2 p180 vss {1.04f*cfac}
Cr3 p270 vss {0.37f*cfac}
Cd1 p90 vss {2.97f*cfac}                               $ dummy: makes up p0's longer route, so the four phases carry equal loads
Cd2 p180 vss {2.45f*cfac}
Cd3 p270 vss {3.12f*cfac}

* WIRE LOADS
Cw_tx0 tx0 vss {cwire*cfac}
Cw_tx1 tx1 vss {cwire*cfac}
Cw_tx2 tx2 vss {cwire*cfac}
Cw_tx3 tx3 vss {cwire*cfac}
Cw_tx4 tx4 vss {cwire*cfac}
Cw_tx5 tx5 vss {cwire*cfac}
Cw_tx6 tx6 vss {cwire*cfac}
Cw_tx7 tx7 vss {cwire*cfac}
Cw_rw0 rw0 vss {cwire*cfac}
Cw_rw1 rw1 vss {cwire*cfac}
Cw_rw2 rw2 vss {cwire*cfac}
Cw_rw3 rw3 vss {cwire*cfac}
Cw_rw4 rw4 vss {cwire*cfac}
Cw_rw5 rw5 vss {cwire*cfac}
Cw_rckp rckp vss {cwire*cfac}
Cw_rckn rckn vss {cwire*cfac}
Cw_o0p o0p vss {cwire*cfac}
Cw_o0n o0n vss {cwire*cfac}
Cw_o1p o1p vss {cwire*cfac}
Cw_o1n o1n vss {cwire*cfac}
Cw_o2p o2p vss {cwire*cfac}
Cw_o2n o2n vss {cwire*cfac}
Cw_o3p o3p vss {cwire*cfac}
Cw_o3n o3n vss {cwire*cfac}
Cw_o4p o4p vss {cwire*cfac}
Cw_o4n o4n vss {cwire*cfac}
Cw_vbnck vbnck vss {cwire*cfac}
Cw_ibd ibd vss {cwire*cfac}
Cw_p0 p0 vss {cwire*cfac}
Cw_p90 p90 vss {cwire*cfac}
Cw_p180 p180 vss {cwire*cfac}
Cw_p270 p270 vss {cwire*cfac}
Cw_qb0_0 qb0_0 vss {cwire*cfac}
Cw_qb0_1 qb0_1 vss {cwire*cfac}
Cw_qb0_2 qb0_2 vss {cwire*cfac}
Cw_qb0_3 qb0_3 vss {cwire*cfac}
Cw_qb1_0 qb1_0 vss {cwire*cfac}
Cw_qb1_1 qb1_1 vss {cwire*cfac}
Cw_qb1_2 qb1_2 vss {cwire*cfac}
Cw_qb1_3 qb1_3 vss {cwire*cfac}
Cw_qb2_0 qb2_0 vss {cwire*cfac}
Cw_qb2_1 qb2_1 vss {cwire*cfac}
Cw_qb2_2 qb2_2 vss {cwire*cfac}
Cw_qb2_3 qb2_3 vss {cwire*cfac}
Cw_qb3_0 qb3_0 vss {cwire*cfac}
Cw_qb3_1 qb3_1 vss {cwire*cfac}
Cw_qb3_2 qb3_2 vss {cwire*cfac}
Cw_qb3_3 qb3_3 vss {cwire*cfac}
Cw_qb4_0 qb4_0 vss {cwire*cfac}
Cw_qb4_1 qb4_1 vss {cwire*cfac}
Cw_qb4_2 qb4_2 vss {cwire*cfac}
Cw_qb4_3 qb4_3 vss {cwire*cfac}
.ends lane
