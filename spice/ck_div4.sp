.subckt ck_div4 i ib rst p0 p45 p90 p135 p180 p225 p270 p315 vdd vss
* NONOVERLAP FEET
* Latches 1 and 3 open only while ib is low, latches 2 and 4 only while i is low, so no two neighbours
* are transparent together: an i/ib overlap or a stalled clock holds the state instead of letting the
* ring run free. Each latch has its own NOR so that every foot sees the same gate and load, and only
* latch 1's takes rst.
Nf1pa g1s rst vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0              $ NOR(rst, ib); series pmos at 4 fins, to match 2-fin nmos
Nf1pb f1 ib g1s vdd pmos_slvt l=20n nfin=4 delvtrand=0               $ the clock input next to the output
Nf1na f1 rst vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Nf1nb f1 ib vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Nf2pa g2s vss vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0              $ NOR(vss, i): the same gate, its first input tied low
Nf2pb f2 i g2s vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nf2na f2 vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Nf2nb f2 i vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Nf3pa g3s vss vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0              $ NOR(vss, ib)
Nf3pb f3 ib g3s vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nf3na f3 vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Nf3nb f3 ib vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Nf4pa g4s vss vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0              $ NOR(vss, i)
Nf4pb f4 i g4s vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nf4na f4 vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Nf4nb f4 i vss vss nmos_slvt l=20n nfin=2 delvtrand=0

* LATCH 1, OPEN WHILE I IS HIGH, D = Q4B
* The ring closes through the swapped pair of latch 4, which makes it a Johnson ring of four.
Nd1a q1b q4b s1a vss nmos_slvt l=20n nfin=4 delvtrand=0                   $ data device of the 3-high stack: 4 fins overpower the 1-fin keeper
Nc1a s1a i e1 vss nmos_slvt l=20n nfin=4 delvtrand=0                      $ clock device, 4 fins, same as the data device
Nd1b q1 q4 s1b vss nmos_slvt l=20n nfin=4 delvtrand=0
Nc1b s1b i e1 vss nmos_slvt l=20n nfin=4 delvtrand=0
Ne1 e1 f1 vss vss nmos_slvt l=20n nfin=8 delvtrand=0                    $ foot, 8 fins for two stacks; off while ib is high or in reset
Nk1p q1 q1b vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0                    $ keeper: 1 fin, ratioed against the stack
Nk1n q1 q1b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Nk1bp q1b q1 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0
Nk1bn q1b q1 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Nr1 q1 rst vss vss nmos_slvt l=20n nfin=2 delvtrand=0                     $ reset: q1 low, so the ring fills with zeros behind it
Nr1d q1b vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0                   $ dummy of Nr1 (off): equal load on q1b

* LATCH 2, OPEN WHILE IB IS HIGH, D = Q1
Nd2a q2b q1 s2a vss nmos_slvt l=20n nfin=4 delvtrand=0                    $ as latch 1
Nc2a s2a ib e2 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nd2b q2 q1b s2b vss nmos_slvt l=20n nfin=4 delvtrand=0
Nc2b s2b ib e2 vss nmos_slvt l=20n nfin=4 delvtrand=0
Ne2 e2 f2 vss vss nmos_slvt l=20n nfin=8 delvtrand=0
Nk2p q2 q2b vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0
Nk2n q2 q2b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Nk2bp q2b q2 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0
Nk2bn q2b q2 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Nr2 q2 vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0                     $ dummies of Nr1 (off): equal load on every latch node
Nr2d q2b vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0

* LATCH 3, OPEN WHILE I IS HIGH, D = Q2
Nd3a q3b q2 s3a vss nmos_slvt l=20n nfin=4 delvtrand=0
Nc3a s3a i e3 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nd3b q3 q2b s3b vss nmos_slvt l=20n nfin=4 delvtrand=0
Nc3b s3b i e3 vss nmos_slvt l=20n nfin=4 delvtrand=0
Ne3 e3 f3 vss vss nmos_slvt l=20n nfin=8 delvtrand=0
Nk3p q3 q3b vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0
Nk3n q3 q3b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Nk3bp q3b q3 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0
Nk3bn q3b q3 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Nr3 q3 vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Nr3d q3b vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0

* LATCH 4, OPEN WHILE IB IS HIGH, D = Q3
Nd4a q4b q3 s4a vss nmos_slvt l=20n nfin=4 delvtrand=0
Nc4a s4a ib e4 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nd4b q4 q3b s4b vss nmos_slvt l=20n nfin=4 delvtrand=0
Nc4b s4b ib e4 vss nmos_slvt l=20n nfin=4 delvtrand=0
Ne4 e4 f4 vss vss nmos_slvt l=20n nfin=8 delvtrand=0
Nk4p q4 q4b vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0
Nk4n q4 q4b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Nk4bp q4b q4 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0
Nk4bn q4b q4 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Nr4 q4 vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Nr4d q4b vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0

* PHASE BUFFERS
* Three inverters from the complementary node, so each phase rises on a falling latch node, which the
* stack pulls down, and not on the rising one, which the 1-fin keeper pulls up. Keeper mismatch then
* moves mainly the falling phase edges (duty), which no sampler uses.
Nb0p a0 q1b vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0                    $ first stage: 4 fins each way as in ck_div; more slows the latch node
Nb0n a0 q1b vss vss nmos_slvt l=20n nfin=4 delvtrand=0
Nm0p m0 a0 vdd vdd pmos_slvt l=20n nfin=6 delvtrand=0                     $ 6 fins, a fanout of 1.5, so the driver sees a fast edge
Nm0n m0 a0 vss vss nmos_slvt l=20n nfin=6 delvtrand=0
No0p p0 m0 vdd vdd pmos_slvt l=20n nfin=12 delvtrand=0                    $ phase driver: 12 fins into about 9 fF of pins and route, a fanout of 7
No0n p0 m0 vss vss nmos_slvt l=20n nfin=12 delvtrand=0
Nb1p a1 q2b vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nb1n a1 q2b vss vss nmos_slvt l=20n nfin=4 delvtrand=0
Nm1p m1 a1 vdd vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nm1n m1 a1 vss vss nmos_slvt l=20n nfin=6 delvtrand=0
No1p p45 m1 vdd vdd pmos_slvt l=20n nfin=12 delvtrand=0
No1n p45 m1 vss vss nmos_slvt l=20n nfin=12 delvtrand=0
Nb2p a2 q3b vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nb2n a2 q3b vss vss nmos_slvt l=20n nfin=4 delvtrand=0
Nm2p m2 a2 vdd vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nm2n m2 a2 vss vss nmos_slvt l=20n nfin=6 delvtrand=0
No2p p90 m2 vdd vdd pmos_slvt l=20n nfin=12 delvtrand=0
No2n p90 m2 vss vss nmos_slvt l=20n nfin=12 delvtrand=0
Nb3p a3 q4b vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nb3n a3 q4b vss vss nmos_slvt l=20n nfin=4 delvtrand=0
Nm3p m3 a3 vdd vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nm3n m3 a3 vss vss nmos_slvt l=20n nfin=6 delvtrand=0
No3p p135 m3 vdd vdd pmos_slvt l=20n nfin=12 delvtrand=0
No3n p135 m3 vss vss nmos_slvt l=20n nfin=12 delvtrand=0
Nb4p a4 q1 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nb4n a4 q1 vss vss nmos_slvt l=20n nfin=4 delvtrand=0
Nm4p m4 a4 vdd vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nm4n m4 a4 vss vss nmos_slvt l=20n nfin=6 delvtrand=0
No4p p180 m4 vdd vdd pmos_slvt l=20n nfin=12 delvtrand=0
No4n p180 m4 vss vss nmos_slvt l=20n nfin=12 delvtrand=0
Nb5p a5 q2 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nb5n a5 q2 vss vss nmos_slvt l=20n nfin=4 delvtrand=0
Nm5p m5 a5 vdd vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nm5n m5 a5 vss vss nmos_slvt l=20n nfin=6 delvtrand=0
No5p p225 m5 vdd vdd pmos_slvt l=20n nfin=12 delvtrand=0
No5n p225 m5 vss vss nmos_slvt l=20n nfin=12 delvtrand=0
Nb6p a6 q3 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nb6n a6 q3 vss vss nmos_slvt l=20n nfin=4 delvtrand=0
Nm6p m6 a6 vdd vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nm6n m6 a6 vss vss nmos_slvt l=20n nfin=6 delvtrand=0
No6p p270 m6 vdd vdd pmos_slvt l=20n nfin=12 delvtrand=0
No6n p270 m6 vss vss nmos_slvt l=20n nfin=12 delvtrand=0
Nb7p a7 q4 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nb7n a7 q4 vss vss nmos_slvt l=20n nfin=4 delvtrand=0
Nm7p m7 a7 vdd vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nm7n m7 a7 vss vss nmos_slvt l=20n nfin=6 delvtrand=0
No7p p315 m7 vdd vdd pmos_slvt l=20n nfin=12 delvtrand=0
No7n p315 m7 vss vss nmos_slvt l=20n nfin=12 delvtrand=0

* WIRE LOADS
Cw_q1 q1 vss {cwire*cfac}
Cw_q1b q1b vss {cwire*cfac}
Cw_q2 q2 vss {cwire*cfac}
Cw_q2b q2b vss {cwire*cfac}
Cw_q3 q3 vss {cwire*cfac}
Cw_q3b q3b vss {cwire*cfac}
Cw_q4 q4 vss {cwire*cfac}
Cw_q4b q4b vss {cwire*cfac}
Cw_s1a s1a vss {cwire*cfac}
Cw_s1b s1b vss {cwire*cfac}
Cw_s2a s2a vss {cwire*cfac}
Cw_s2b s2b vss {cwire*cfac}
Cw_s3a s3a vss {cwire*cfac}
Cw_s3b s3b vss {cwire*cfac}
Cw_s4a s4a vss {cwire*cfac}
Cw_s4b s4b vss {cwire*cfac}
Cw_e1 e1 vss {cwire*cfac}
Cw_e2 e2 vss {cwire*cfac}
Cw_e3 e3 vss {cwire*cfac}
Cw_e4 e4 vss {cwire*cfac}
Cw_f1 f1 vss {cwire*cfac}
Cw_f2 f2 vss {cwire*cfac}
Cw_f3 f3 vss {cwire*cfac}
Cw_f4 f4 vss {cwire*cfac}
Cw_g1s g1s vss {cwire*cfac}
Cw_g2s g2s vss {cwire*cfac}
Cw_g3s g3s vss {cwire*cfac}
Cw_g4s g4s vss {cwire*cfac}
Cw_a0 a0 vss {cwire*cfac}
Cw_a1 a1 vss {cwire*cfac}
Cw_a2 a2 vss {cwire*cfac}
Cw_a3 a3 vss {cwire*cfac}
Cw_a4 a4 vss {cwire*cfac}
Cw_a5 a5 vss {cwire*cfac}
Cw_a6 a6 vss {cwire*cfac}
Cw_a7 a7 vss {cwire*cfac}
Cw_m0 m0 vss {cwire*cfac}
Cw_m1 m1 vss {cwire*cfac}
Cw_m2 m2 vss {cwire*cfac}
Cw_m3 m3 vss {cwire*cfac}
Cw_m4 m4 vss {cwire*cfac}
Cw_m5 m5 vss {cwire*cfac}
Cw_m6 m6 vss {cwire*cfac}
Cw_m7 m7 vss {cwire*cfac}
Cw_p0 p0 vss {cwire*cfac}
Cw_p45 p45 vss {cwire*cfac}
Cw_p90 p90 vss {cwire*cfac}
Cw_p135 p135 vss {cwire*cfac}
Cw_p180 p180 vss {cwire*cfac}
Cw_p225 p225 vss {cwire*cfac}
Cw_p270 p270 vss {cwire*cfac}
Cw_p315 p315 vss {cwire*cfac}
.ends ck_div4
