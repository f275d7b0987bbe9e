loopback bench: the die's own transmitter through lb_sw into its receive front end and samplers, 8 GBd
.include spice/tx_mux4.sp
.include spice/tx_slice.sp
.include spice/tx_sst.sp
.include spice/pad.sp
.include spice/rx_term.sp
.include spice/rx_bias.sp
.include spice/rx_mic_ab.sp
.include spice/rx_mic_avg.sp
.include spice/rx_mic_mean.sp
.include spice/rx_sa.sp
.include spice/lb_sw.sp
.include spice/hier/tx_wire.sp
.include spice/hier/rx_front.sp
.include build/kitcells/bench.sp

* The die is alone: each TX pad reaches the receive side only through its switch, and no channel
* or far end is attached. dahchord.benches.loopback adds the data, the enable from the register
* block and the analysis.

* SUPPLIES
Vtx vddtx 0 {vdd}
Vrx vddrx 0 {vdd}
Vq vddq 0 {vdd}
Vtt vtt_reg 0 {vdd/2}
Rtt vtt_reg vtt {0.5*rfac}
Ctt vtt 0 {200p*cfac}

* TRANSMITTER
* driver at its reset code 32 on both pull-up and pull-down
Xtw0 d0a0 d0a1 d0a2 d0a3 d0b0 d0b1 d0b2 d0b3 ck0 ck90 ck180 ck270
+ 0 0 0 0 0 vddtx 0 0 0 0 0 vddtx tx0 vddtx 0 tx_wire
Xtw1 d1a0 d1a1 d1a2 d1a3 d1b0 d1b1 d1b2 d1b3 ck0 ck90 ck180 ck270
+ 0 0 0 0 0 vddtx 0 0 0 0 0 vddtx tx1 vddtx 0 tx_wire
Xtw2 d2a0 d2a1 d2a2 d2a3 d2b0 d2b1 d2b2 d2b3 ck0 ck90 ck180 ck270
+ 0 0 0 0 0 vddtx 0 0 0 0 0 vddtx tx2 vddtx 0 tx_wire
Xtw3 d3a0 d3a1 d3a2 d3a3 d3b0 d3b1 d3b2 d3b3 ck0 ck90 ck180 ck270
+ 0 0 0 0 0 vddtx 0 0 0 0 0 vddtx tx3 vddtx 0 tx_wire
Xtw4 d4a0 d4a1 d4a2 d4a3 d4b0 d4b1 d4b2 d4b3 ck0 ck90 ck180 ck270
+ 0 0 0 0 0 vddtx 0 0 0 0 0 vddtx tx4 vddtx 0 tx_wire
Xtw5 d5a0 d5a1 d5a2 d5a3 d5b0 d5b1 d5b2 d5b3 ck0 ck90 ck180 ck270
+ 0 0 0 0 0 vddtx 0 0 0 0 0 vddtx tx5 vddtx 0 tx_wire

* LOOPBACK ENABLE
* lb_en from the register block, buffered onto the six switches
Xen1 0 vddrx lb_en enb INVx4_ASAP7_75t_R
Xen2 0 vddrx enb en INVx4_ASAP7_75t_R

* RECEIVE FRONT END
Xpr0 w0 vddrx 0 pad
Xpr1 w1 vddrx 0 pad
Xpr2 w2 vddrx 0 pad
Xpr3 w3 vddrx 0 pad
Xpr4 w4 vddrx 0 pad
Xpr5 w5 vddrx 0 pad
Xrf w0 w1 w2 w3 w4 w5 vtt o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbnck ibd
+ tx0 tx1 tx2 tx3 tx4 tx5 en enb vddrx 0 rx_front

* SAMPLER CLOCKS
* Ideal 2 GHz phases through kit buffers stand in for the clock path. A UI reaches the MIC outputs
* one quarter-rate period after its launch edge (tstart + n UI), since tx_mux4 retimes it. tsample
* and the buffer's own delay put the rising edges at the eye centres 60 ps past that.
.param tstart=250p tsample=150p
Vsp0 sp0 0 pulse(0 {vdd} {tstart+tsample+0p} 15p 15p 235p 500p)
Xbp0 0 vddrx sp0 p0 BUFx4_ASAP7_75t_R
Vsp90 sp90 0 pulse(0 {vdd} {tstart+tsample+125p} 15p 15p 235p 500p)
Xbp90 0 vddrx sp90 p90 BUFx4_ASAP7_75t_R
Vsp180 sp180 0 pulse(0 {vdd} {tstart+tsample+250p} 15p 15p 235p 500p)
Xbp180 0 vddrx sp180 p180 BUFx4_ASAP7_75t_R
Vsp270 sp270 0 pulse(0 {vdd} {tstart+tsample+375p} 15p 15p 235p 500p)
Xbp270 0 vddrx sp270 p270 BUFx4_ASAP7_75t_R

* SAMPLERS
* trims at mid code 64 (t6 high): the devices carry no mismatch here
Xs0_0 o0p o0n p0   0 0 0 0 0 0 vddrx q0_0 qb0_0 vddrx 0 rx_sa
Xs0_1 o0p o0n p90  0 0 0 0 0 0 vddrx q0_1 qb0_1 vddrx 0 rx_sa
Xs0_2 o0p o0n p180 0 0 0 0 0 0 vddrx q0_2 qb0_2 vddrx 0 rx_sa
Xs0_3 o0p o0n p270 0 0 0 0 0 0 vddrx q0_3 qb0_3 vddrx 0 rx_sa
Xs1_0 o1p o1n p0   0 0 0 0 0 0 vddrx q1_0 qb1_0 vddrx 0 rx_sa
Xs1_1 o1p o1n p90  0 0 0 0 0 0 vddrx q1_1 qb1_1 vddrx 0 rx_sa
Xs1_2 o1p o1n p180 0 0 0 0 0 0 vddrx q1_2 qb1_2 vddrx 0 rx_sa
Xs1_3 o1p o1n p270 0 0 0 0 0 0 vddrx q1_3 qb1_3 vddrx 0 rx_sa
Xs2_0 o2p o2n p0   0 0 0 0 0 0 vddrx q2_0 qb2_0 vddrx 0 rx_sa
Xs2_1 o2p o2n p90  0 0 0 0 0 0 vddrx q2_1 qb2_1 vddrx 0 rx_sa
Xs2_2 o2p o2n p180 0 0 0 0 0 0 vddrx q2_2 qb2_2 vddrx 0 rx_sa
Xs2_3 o2p o2n p270 0 0 0 0 0 0 vddrx q2_3 qb2_3 vddrx 0 rx_sa
Xs3_0 o3p o3n p0   0 0 0 0 0 0 vddrx q3_0 qb3_0 vddrx 0 rx_sa
Xs3_1 o3p o3n p90  0 0 0 0 0 0 vddrx q3_1 qb3_1 vddrx 0 rx_sa
Xs3_2 o3p o3n p180 0 0 0 0 0 0 vddrx q3_2 qb3_2 vddrx 0 rx_sa
Xs3_3 o3p o3n p270 0 0 0 0 0 0 vddrx q3_3 qb3_3 vddrx 0 rx_sa
Xs4_0 o4p o4n p0   0 0 0 0 0 0 vddrx q4_0 qb4_0 vddrx 0 rx_sa
Xs4_1 o4p o4n p90  0 0 0 0 0 0 vddrx q4_1 qb4_1 vddrx 0 rx_sa
Xs4_2 o4p o4n p180 0 0 0 0 0 0 vddrx q4_2 qb4_2 vddrx 0 rx_sa
Xs4_3 o4p o4n p270 0 0 0 0 0 0 vddrx q4_3 qb4_3 vddrx 0 rx_sa

* RETIMING LOAD
Xld0_0 0 vddq q0_0 qld0_0 INVx1_ASAP7_75t_R
Xld0_1 0 vddq q0_1 qld0_1 INVx1_ASAP7_75t_R
Xld0_2 0 vddq q0_2 qld0_2 INVx1_ASAP7_75t_R
Xld0_3 0 vddq q0_3 qld0_3 INVx1_ASAP7_75t_R
Xld1_0 0 vddq q1_0 qld1_0 INVx1_ASAP7_75t_R
Xld1_1 0 vddq q1_1 qld1_1 INVx1_ASAP7_75t_R
Xld1_2 0 vddq q1_2 qld1_2 INVx1_ASAP7_75t_R
Xld1_3 0 vddq q1_3 qld1_3 INVx1_ASAP7_75t_R
Xld2_0 0 vddq q2_0 qld2_0 INVx1_ASAP7_75t_R
Xld2_1 0 vddq q2_1 qld2_1 INVx1_ASAP7_75t_R
Xld2_2 0 vddq q2_2 qld2_2 INVx1_ASAP7_75t_R
Xld2_3 0 vddq q2_3 qld2_3 INVx1_ASAP7_75t_R
Xld3_0 0 vddq q3_0 qld3_0 INVx1_ASAP7_75t_R
Xld3_1 0 vddq q3_1 qld3_1 INVx1_ASAP7_75t_R
Xld3_2 0 vddq q3_2 qld3_2 INVx1_ASAP7_75t_R
Xld3_3 0 vddq q3_3 qld3_3 INVx1_ASAP7_75t_R
Xld4_0 0 vddq q4_0 qld4_0 INVx1_ASAP7_75t_R
Xld4_1 0 vddq q4_1 qld4_1 INVx1_ASAP7_75t_R
Xld4_2 0 vddq q4_2 qld4_2 INVx1_ASAP7_75t_R
Xld4_3 0 vddq q4_3 qld4_3 INVx1_ASAP7_75t_R

* WIRE LOADS
Cw_tx0 tx0 0 {cwire*cfac}
Cw_tx1 tx1 0 {cwire*cfac}
Cw_tx2 tx2 0 {cwire*cfac}
Cw_tx3 tx3 0 {cwire*cfac}
Cw_tx4 tx4 0 {cwire*cfac}
Cw_tx5 tx5 0 {cwire*cfac}
Cw_w0 w0 0 {cwire*cfac}
Cw_w1 w1 0 {cwire*cfac}
Cw_w2 w2 0 {cwire*cfac}
Cw_w3 w3 0 {cwire*cfac}
Cw_w4 w4 0 {cwire*cfac}
Cw_w5 w5 0 {cwire*cfac}
Cw_o0p o0p 0 {cwire*cfac}
Cw_o0n o0n 0 {cwire*cfac}
Cw_o1p o1p 0 {cwire*cfac}
Cw_o1n o1n 0 {cwire*cfac}
Cw_o2p o2p 0 {cwire*cfac}
Cw_o2n o2n 0 {cwire*cfac}
Cw_o3p o3p 0 {cwire*cfac}
Cw_o3n o3n 0 {cwire*cfac}
Cw_o4p o4p 0 {cwire*cfac}
Cw_o4n o4n 0 {cwire*cfac}
Cw_vbnck vbnck 0 {cwire*cfac}
Cw_ibd ibd 0 {cwire*cfac}
Cw_en en 0 {cwire*cfac}
Cw_enb enb 0 {cwire*cfac}
Cw_p0 p0 0 {cwire*cfac}
Cw_p90 p90 0 {cwire*cfac}
Cw_p180 p180 0 {cwire*cfac}
Cw_p270 p270 0 {cwire*cfac}
Cw_qb0_0 qb0_0 0 {cwire*cfac}
Cw_qb0_1 qb0_1 0 {cwire*cfac}
Cw_qb0_2 qb0_2 0 {cwire*cfac}
Cw_qb0_3 qb0_3 0 {cwire*cfac}
Cw_qb1_0 qb1_0 0 {cwire*cfac}
Cw_qb1_1 qb1_1 0 {cwire*cfac}
Cw_qb1_2 qb1_2 0 {cwire*cfac}
Cw_qb1_3 qb1_3 0 {cwire*cfac}
Cw_qb2_0 qb2_0 0 {cwire*cfac}
Cw_qb2_1 qb2_1 0 {cwire*cfac}
Cw_qb2_2 qb2_2 0 {cwire*cfac}
Cw_qb2_3 qb2_3 0 {cwire*cfac}
Cw_qb3_0 qb3_0 0 {cwire*cfac}
Cw_qb3_1 qb3_1 0 {cwire*cfac}
Cw_qb3_2 qb3_2 0 {cwire*cfac}
Cw_qb3_3 qb3_3 0 {cwire*cfac}
Cw_qb4_0 qb4_0 0 {cwire*cfac}
Cw_qb4_1 qb4_1 0 {cwire*cfac}
Cw_qb4_2 qb4_2 0 {cwire*cfac}
Cw_qb4_3 qb4_3 0 {cwire*cfac}
