* ck_div: divide-by-two quadrature generator. Two differential ratioed latches in a toggle loop: latch 1
* transparent while i is high (q1 takes q2b), latch 2 while ib is high (q2 takes q1). q1 changes on rising
* i, q2 on rising ib, so p0 p90 p180 p270 (q1 q2 q1b q2b, each through two inverters) rise 125 ps apart.
* Both latches are equal, down to a 3-high pull-down stack (data, clock, enable) in each: latch 1's enable
* is rstb, latch 2's is tied on, so the loop delay is the same for every phase.
* ports: i ib          complementary CMOS 4 GHz from ck_dly
*        rst           high holds the divider: q1 = q2 = 0 (p0, p90 low; p180, p270 high). After rst
*                      falls, the first rising edge of i raises p0, then p90, p180, p270 follow, 125 ps apart.
*        p0 p90 p180 p270  CMOS 2 GHz, each drives five rx_sa clock pins (benches: 9 fF stand-in until rx_sa exists)
* Figures (schematic, transistors; benches/ck_div.sp, `signoff sim signoff/lane.toml ck_div --corner X`,
* i/ib from kit INVx2 cells, 9 fF per phase):
*   corner  spacings p0->p90->p180->p270->p0 (ps)   worst error (ps)  duty p0 (%)  power (uW)
*   tt      125.02 124.98 125.02 124.99             0.016             47.7         47
*   ss      125.02 124.98 125.02 124.98             0.020             46.5         45
*   ff      125.01 124.98 125.02 124.99             0.015             48.4         49
*   p0 rises first after rst falls at every corner. Duty below 50 %: the latch nodes rise through the
*   1-fin keeper and fall through the stack; every phase's rising edge is the same kind of edge.
.subckt ck_div i ib rst p0 p90 p180 p270 vdd vss
* reset inverter
Nprb rstb rst vdd vdd pmos_slvt l=20n nfin=1                  $ reset inverter
Nnrb rstb rst vss vss nmos_slvt l=20n nfin=1                  $ reset inverter
* latch 1: transparent while i is high, d = q2b (toggle)
Nd1a q1b q2b s1a vss nmos_slvt l=20n nfin=4                   $ data device of the 3-high stack: 4 fins overpower the 1-fin keeper
Nc1a s1a i f1 vss nmos_slvt l=20n nfin=4                      $ clock device, 4 fins, same as the data device
Nd1b q1 q2 s1b vss nmos_slvt l=20n nfin=4                     $ data device of the 3-high stack: 4 fins overpower the 1-fin keeper
Nc1b s1b i f1 vss nmos_slvt l=20n nfin=4                      $ clock device, 4 fins, same as the data device
Ne1 f1 rstb vss vss nmos_slvt l=20n nfin=8                    $ enable foot, 8 fins (two stacks share it); rstb opens the loop in reset
Nk1p q1 q1b vdd vdd pmos_slvt l=20n nfin=1                    $ keeper: 1 fin, ratioed against the stack
Nk1n q1 q1b vss vss nmos_slvt l=20n nfin=1                    $ keeper: 1 fin, ratioed against the stack
Nk1bp q1b q1 vdd vdd pmos_slvt l=20n nfin=1                   $ keeper: 1 fin, ratioed against the stack
Nk1bn q1b q1 vss vss nmos_slvt l=20n nfin=1                   $ keeper: 1 fin, ratioed against the stack
Nr1 q1 rst vss vss nmos_slvt l=20n nfin=2                     $ reset: forces q1 low while rst is high
Nr1d q1b vss vss vss nmos_slvt l=20n nfin=2                   $ dummy of Nr1 (off): equal load on q1b
* latch 2: transparent while ib is high, d = q1
Nd2a q2b q1 s2a vss nmos_slvt l=20n nfin=4                    $ data device, as latch 1
Nc2a s2a ib f2 vss nmos_slvt l=20n nfin=4                     $ clock device, as latch 1
Nd2b q2 q1b s2b vss nmos_slvt l=20n nfin=4                    $ data device, as latch 1
Nc2b s2b ib f2 vss nmos_slvt l=20n nfin=4                     $ clock device, as latch 1
Ne2 f2 vdd vss vss nmos_slvt l=20n nfin=8                     $ dummy foot tied on: same stack as latch 1
Nk2p q2 q2b vdd vdd pmos_slvt l=20n nfin=1                    $ keeper: 1 fin, ratioed against the stack
Nk2n q2 q2b vss vss nmos_slvt l=20n nfin=1                    $ keeper: 1 fin, ratioed against the stack
Nk2bp q2b q2 vdd vdd pmos_slvt l=20n nfin=1                   $ keeper: 1 fin, ratioed against the stack
Nk2bn q2b q2 vss vss nmos_slvt l=20n nfin=1                   $ keeper: 1 fin, ratioed against the stack
Nr2 q2 vss vss vss nmos_slvt l=20n nfin=2                     $ dummy of Nr1 (off): equal load on q2
Nr2d q2b vss vss vss nmos_slvt l=20n nfin=2                   $ dummy of Nr1 (off): equal load on q2b
* phase buffers: two inverters each
Nb0p m0 q1 vdd vdd pmos_slvt l=20n nfin=2                     $ first buffer: 2 fins, light load on the latch node
Nb0n m0 q1 vss vss nmos_slvt l=20n nfin=2                     $ first buffer: 2 fins, light load on the latch node
No0p p0 m0 vdd vdd pmos_slvt l=20n nfin=4                     $ phase driver: 4 fins for 5 sampler clock pins plus wire
No0n p0 m0 vss vss nmos_slvt l=20n nfin=4                     $ phase driver: 4 fins for 5 sampler clock pins plus wire
Nb2p m2 q1b vdd vdd pmos_slvt l=20n nfin=2                    $ first buffer: 2 fins, light load on the latch node
Nb2n m2 q1b vss vss nmos_slvt l=20n nfin=2                    $ first buffer: 2 fins, light load on the latch node
No2p p180 m2 vdd vdd pmos_slvt l=20n nfin=4                   $ phase driver: 4 fins for 5 sampler clock pins plus wire
No2n p180 m2 vss vss nmos_slvt l=20n nfin=4                   $ phase driver: 4 fins for 5 sampler clock pins plus wire
Nb1p m1 q2 vdd vdd pmos_slvt l=20n nfin=2                     $ first buffer: 2 fins, light load on the latch node
Nb1n m1 q2 vss vss nmos_slvt l=20n nfin=2                     $ first buffer: 2 fins, light load on the latch node
No1p p90 m1 vdd vdd pmos_slvt l=20n nfin=4                    $ phase driver: 4 fins for 5 sampler clock pins plus wire
No1n p90 m1 vss vss nmos_slvt l=20n nfin=4                    $ phase driver: 4 fins for 5 sampler clock pins plus wire
Nb3p m3 q2b vdd vdd pmos_slvt l=20n nfin=2                    $ first buffer: 2 fins, light load on the latch node
Nb3n m3 q2b vss vss nmos_slvt l=20n nfin=2                    $ first buffer: 2 fins, light load on the latch node
No3p p270 m3 vdd vdd pmos_slvt l=20n nfin=4                   $ phase driver: 4 fins for 5 sampler clock pins plus wire
No3n p270 m3 vss vss nmos_slvt l=20n nfin=4                   $ phase driver: 4 fins for 5 sampler clock pins plus wire
Cw_rstb rstb vss {cwire*cfac}                                 $ estimated wire load, every local net
Cw_q1 q1 vss {cwire*cfac}
Cw_q1b q1b vss {cwire*cfac}
Cw_q2 q2 vss {cwire*cfac}
Cw_q2b q2b vss {cwire*cfac}
Cw_s1a s1a vss {cwire*cfac}
Cw_s1b s1b vss {cwire*cfac}
Cw_s2a s2a vss {cwire*cfac}
Cw_s2b s2b vss {cwire*cfac}
Cw_f1 f1 vss {cwire*cfac}
Cw_f2 f2 vss {cwire*cfac}
Cw_m0 m0 vss {cwire*cfac}
Cw_m1 m1 vss {cwire*cfac}
Cw_m2 m2 vss {cwire*cfac}
Cw_m3 m3 vss {cwire*cfac}
Cw_p0 p0 vss {cwire*cfac}
Cw_p90 p90 vss {cwire*cfac}
Cw_p180 p180 vss {cwire*cfac}
Cw_p270 p270 vss {cwire*cfac}
.ends ck_div
