.subckt ck_div i ib rst p0 p90 p180 p270 vdd vss
* NONOVERLAP FEET
* Latch 1 opens only while ib is low and rst is low, latch 2 only while i is low, so the two latches
* are never transparent together: an i/ib overlap or a stalled clock cannot close the loop into a
* ring, and the divider holds its state instead of running free.
Nf1pa g1s rst vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0              $ NOR(rst, ib); series pmos at 4 fins, to match 2-fin nmos
Nf1pb f1 ib g1s vdd pmos_slvt l=20n nfin=4 delvtrand=0               $ the clock input next to the output
Nf1na f1 rst vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Nf1nb f1 ib vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Nf2pa g2s vss vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0              $ NOR(vss, i): the same gate, its first input tied low
Nf2pb f2 i g2s vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nf2na f2 vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Nf2nb f2 i vss vss nmos_slvt l=20n nfin=2 delvtrand=0

* LATCH 1, OPEN WHILE I IS HIGH, D = Q2B
Nd1a q1b q2b s1a vss nmos_slvt l=20n nfin=4 delvtrand=0                   $ data device of the 3-high stack: 4 fins overpower the 1-fin keeper
Nc1a s1a i e1 vss nmos_slvt l=20n nfin=4 delvtrand=0                      $ clock device, 4 fins, same as the data device
Nd1b q1 q2 s1b vss nmos_slvt l=20n nfin=4 delvtrand=0
Nc1b s1b i e1 vss nmos_slvt l=20n nfin=4 delvtrand=0
Ne1 e1 f1 vss vss nmos_slvt l=20n nfin=8 delvtrand=0                    $ foot, 8 fins for two stacks; off while ib is high or in reset
Nk1p q1 q1b vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0                    $ keeper: 1 fin, ratioed against the stack
Nk1n q1 q1b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Nk1bp q1b q1 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0
Nk1bn q1b q1 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Nr1 q1 rst vss vss nmos_slvt l=20n nfin=2 delvtrand=0                     $ reset: forces q1 low while rst is high
Nr1d q1b vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0                   $ dummy of Nr1 (off): equal load on q1b

* LATCH 2, OPEN WHILE IB IS HIGH, D = Q1
Nd2a q2b q1 s2a vss nmos_slvt l=20n nfin=4 delvtrand=0                    $ data device, as latch 1
Nc2a s2a ib e2 vss nmos_slvt l=20n nfin=4 delvtrand=0                     $ clock device, as latch 1
Nd2b q2 q1b s2b vss nmos_slvt l=20n nfin=4 delvtrand=0
Nc2b s2b ib e2 vss nmos_slvt l=20n nfin=4 delvtrand=0
Ne2 e2 f2 vss vss nmos_slvt l=20n nfin=8 delvtrand=0                     $ foot of latch 2, same as Ne1
Nk2p q2 q2b vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0
Nk2n q2 q2b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Nk2bp q2b q2 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0
Nk2bn q2b q2 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Nr2 q2 vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0                     $ dummy of Nr1 (off): equal load on q2
Nr2d q2b vss vss vss nmos_slvt l=20n nfin=2 delvtrand=0                   $ dummy of Nr1 (off): equal load on q2b

* PHASE BUFFERS
Nb0p m0 q1 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0                     $ first buffer: 4 fins, a fanout of 4 into the phase driver
Nb0n m0 q1 vss vss nmos_slvt l=20n nfin=4 delvtrand=0
No0p p0 m0 vdd vdd pmos_slvt l=20n nfin=8 delvtrand=0                     $ phase driver: 8 fins for 5 sampler clock pins, the logic's root and about 10 fF in all
No0n p0 m0 vss vss nmos_slvt l=20n nfin=8 delvtrand=0
Nb2p m2 q1b vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nb2n m2 q1b vss vss nmos_slvt l=20n nfin=4 delvtrand=0
No2p p180 m2 vdd vdd pmos_slvt l=20n nfin=8 delvtrand=0
No2n p180 m2 vss vss nmos_slvt l=20n nfin=8 delvtrand=0
Nb1p m1 q2 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nb1n m1 q2 vss vss nmos_slvt l=20n nfin=4 delvtrand=0
No1p p90 m1 vdd vdd pmos_slvt l=20n nfin=8 delvtrand=0
No1n p90 m1 vss vss nmos_slvt l=20n nfin=8 delvtrand=0
Nb3p m3 q2b vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nb3n m3 q2b vss vss nmos_slvt l=20n nfin=4 delvtrand=0
No3p p270 m3 vdd vdd pmos_slvt l=20n nfin=8 delvtrand=0
No3n p270 m3 vss vss nmos_slvt l=20n nfin=8 delvtrand=0
Cw_q1 q1 vss {cwire*cfac}
Cw_q1b q1b vss {cwire*cfac}
Cw_q2 q2 vss {cwire*cfac}
Cw_q2b q2b vss {cwire*cfac}
Cw_s1a s1a vss {cwire*cfac}
Cw_s1b s1b vss {cwire*cfac}
Cw_s2a s2a vss {cwire*cfac}
Cw_s2b s2b vss {cwire*cfac}
Cw_e1 e1 vss {cwire*cfac}
Cw_f1 f1 vss {cwire*cfac}
Cw_g1s g1s vss {cwire*cfac}
Cw_e2 e2 vss {cwire*cfac}
Cw_f2 f2 vss {cwire*cfac}
Cw_g2s g2s vss {cwire*cfac}
Cw_m0 m0 vss {cwire*cfac}
Cw_m1 m1 vss {cwire*cfac}
Cw_m2 m2 vss {cwire*cfac}
Cw_m3 m3 vss {cwire*cfac}
Cw_p0 p0 vss {cwire*cfac}
Cw_p90 p90 vss {cwire*cfac}
Cw_p180 p180 vss {cwire*cfac}
Cw_p270 p270 vss {cwire*cfac}
.ends ck_div
