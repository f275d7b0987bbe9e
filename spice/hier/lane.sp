* lane: the whole dahchord slice between the TX data pins and the sampler outputs, every block as
* transistors: eight tx_wire (six data wires, two forwarded-clock wires), pads at both ends, the coupled
* 24 mm route (channel/chan8.sp), the RX front end (terminations, bias, five MICs), the clock path
* (ck_rx, ck_dly, ck_div) and twenty rx_sa samplers. Included by the lane deck; not a listed cell.
*
* ports
*   dKaS dKbS  data wire wK (K = 0..5), leg A / leg B, quarter-rate slot S (0..3), CMOS from the TX
*              logic (in the bench: kit cells on vddtx launched on ck0)
*   ck0 ck90 ck180 ck270  TX quarter-rate phases, 2 GHz, CMOS (in the bench: kit cells on vddtx)
*   rst        RX divider reset, high holds ck_div
*   c0..c5     delay-line code (static CMOS)
*   qK_J       sampler output of subchannel K (0..4) on RX phase J (0 p0, 1 p90, 2 p180, 3 p270)
*   vddtx vddrx vddck vtt vss  TX supply, RX analog and sampler supply, clock-path supply,
*              termination rail (vdd/2), ground; split so the bench can print each supply's share
* Codes held for now: driver pull-up and pull-down codes at the mid code 32 (pu5 = pd5 = 1), sampler
* trims at the mid code 64 (t6 = 1); calibration and training set them in a later version.
* Route order: w0 w1 w2 ckp ckn w3 w4 w5 (channel ports 0..7).
.subckt lane
+ d0a0 d0a1 d0a2 d0a3 d0b0 d0b1 d0b2 d0b3
+ d1a0 d1a1 d1a2 d1a3 d1b0 d1b1 d1b2 d1b3
+ d2a0 d2a1 d2a2 d2a3 d2b0 d2b1 d2b2 d2b3
+ d3a0 d3a1 d3a2 d3a3 d3b0 d3b1 d3b2 d3b3
+ d4a0 d4a1 d4a2 d4a3 d4b0 d4b1 d4b2 d4b3
+ d5a0 d5a1 d5a2 d5a3 d5b0 d5b1 d5b2 d5b3
+ ck0 ck90 ck180 ck270 rst c0 c1 c2 c3 c4 c5
+ q0_0 q0_1 q0_2 q0_3 q1_0 q1_1 q1_2 q1_3 q2_0 q2_1 q2_2 q2_3
+ q3_0 q3_1 q3_2 q3_3 q4_0 q4_1 q4_2 q4_3
+ vddtx vddrx vddck vtt vss

* --- transmitter: one tx_wire (two tx_mux4, tx_sst, near-end pad) a wire, codes at 32 ---------------
Xtw0 d0a0 d0a1 d0a2 d0a3 d0b0 d0b1 d0b2 d0b3 ck0 ck90 ck180 ck270
+ vss vss vss vss vss vddtx vss vss vss vss vss vddtx tx0 vddtx vss tx_wire
Xtw1 d1a0 d1a1 d1a2 d1a3 d1b0 d1b1 d1b2 d1b3 ck0 ck90 ck180 ck270
+ vss vss vss vss vss vddtx vss vss vss vss vss vddtx tx1 vddtx vss tx_wire
Xtw2 d2a0 d2a1 d2a2 d2a3 d2b0 d2b1 d2b2 d2b3 ck0 ck90 ck180 ck270
+ vss vss vss vss vss vddtx vss vss vss vss vss vddtx tx2 vddtx vss tx_wire
Xtw3 d3a0 d3a1 d3a2 d3a3 d3b0 d3b1 d3b2 d3b3 ck0 ck90 ck180 ck270
+ vss vss vss vss vss vddtx vss vss vss vss vss vddtx tx5 vddtx vss tx_wire
Xtw4 d4a0 d4a1 d4a2 d4a3 d4b0 d4b1 d4b2 d4b3 ck0 ck90 ck180 ck270
+ vss vss vss vss vss vddtx vss vss vss vss vss vddtx tx6 vddtx vss tx_wire
Xtw5 d5a0 d5a1 d5a2 d5a3 d5b0 d5b1 d5b2 d5b3 ck0 ck90 ck180 ck270
+ vss vss vss vss vss vddtx vss vss vss vss vss vddtx tx7 vddtx vss tx_wire
* forwarded clock: the same driver at +-1 (A = B), slots 1010 give 4 GHz edge-aligned with the data
Xtwp vddtx vss vddtx vss vddtx vss vddtx vss ck0 ck90 ck180 ck270
+ vss vss vss vss vss vddtx vss vss vss vss vss vddtx tx3 vddtx vss tx_wire
Xtwn vss vddtx vss vddtx vss vddtx vss vddtx ck0 ck90 ck180 ck270
+ vss vss vss vss vss vddtx vss vss vss vss vss vddtx tx4 vddtx vss tx_wire

* --- channel: 24 mm of eight coupled microstrips, route positions 0..7 -------------------------------
Xch tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 rw0 rw1 rw2 rckp rckn rw3 rw4 rw5 vss chan8

* --- receiver: far-end pads, terminations and MICs (rx_front), clock path, samplers ------------------
Xpr0 rw0 vddrx vss pad
Xpr1 rw1 vddrx vss pad
Xpr2 rw2 vddrx vss pad
Xpr3 rw3 vddrx vss pad
Xpr4 rw4 vddrx vss pad
Xpr5 rw5 vddrx vss pad
Xprp rckp vddck vss pad
Xprn rckn vddck vss pad
Xrf rw0 rw1 rw2 rw3 rw4 rw5 vtt o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbnck ibd vddrx vss rx_front
Xtcp rckp vtt vddck vss rx_term
Xtcn rckn vtt vddck vss rx_term
Xck rckp rckn vbnck ibd rst c0 c1 c2 c3 c4 c5 p0 p90 p180 p270 vddck vss clk_path

* twenty samplers: subchannel K on phase J, trims at the mid code 64 (t6 = 1)
Xs0_0 o0p o0n p0   vss vss vss vss vss vss vddrx q0_0 qb0_0 vddrx vss rx_sa
Xs0_1 o0p o0n p90  vss vss vss vss vss vss vddrx q0_1 qb0_1 vddrx vss rx_sa
Xs0_2 o0p o0n p180 vss vss vss vss vss vss vddrx q0_2 qb0_2 vddrx vss rx_sa
Xs0_3 o0p o0n p270 vss vss vss vss vss vss vddrx q0_3 qb0_3 vddrx vss rx_sa
Xs1_0 o1p o1n p0   vss vss vss vss vss vss vddrx q1_0 qb1_0 vddrx vss rx_sa
Xs1_1 o1p o1n p90  vss vss vss vss vss vss vddrx q1_1 qb1_1 vddrx vss rx_sa
Xs1_2 o1p o1n p180 vss vss vss vss vss vss vddrx q1_2 qb1_2 vddrx vss rx_sa
Xs1_3 o1p o1n p270 vss vss vss vss vss vss vddrx q1_3 qb1_3 vddrx vss rx_sa
Xs2_0 o2p o2n p0   vss vss vss vss vss vss vddrx q2_0 qb2_0 vddrx vss rx_sa
Xs2_1 o2p o2n p90  vss vss vss vss vss vss vddrx q2_1 qb2_1 vddrx vss rx_sa
Xs2_2 o2p o2n p180 vss vss vss vss vss vss vddrx q2_2 qb2_2 vddrx vss rx_sa
Xs2_3 o2p o2n p270 vss vss vss vss vss vss vddrx q2_3 qb2_3 vddrx vss rx_sa
Xs3_0 o3p o3n p0   vss vss vss vss vss vss vddrx q3_0 qb3_0 vddrx vss rx_sa
Xs3_1 o3p o3n p90  vss vss vss vss vss vss vddrx q3_1 qb3_1 vddrx vss rx_sa
Xs3_2 o3p o3n p180 vss vss vss vss vss vss vddrx q3_2 qb3_2 vddrx vss rx_sa
Xs3_3 o3p o3n p270 vss vss vss vss vss vss vddrx q3_3 qb3_3 vddrx vss rx_sa
Xs4_0 o4p o4n p0   vss vss vss vss vss vss vddrx q4_0 qb4_0 vddrx vss rx_sa
Xs4_1 o4p o4n p90  vss vss vss vss vss vss vddrx q4_1 qb4_1 vddrx vss rx_sa
Xs4_2 o4p o4n p180 vss vss vss vss vss vss vddrx q4_2 qb4_2 vddrx vss rx_sa
Xs4_3 o4p o4n p270 vss vss vss vss vss vss vddrx q4_3 qb4_3 vddrx vss rx_sa
.ends lane
