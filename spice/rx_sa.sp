.subckt rx_sa inp inn clk t0 t1 t2 t3 t4 t5 t6 q qb vdd vss
+ dvt_inp=0 dvt_inn=0 dvt_lnp=0 dvt_lnn=0 dvt_lpp=0 dvt_lpn=0 dvt_tp=0 dvt_tn=0
+ ntrim=6 rdac=500k

* STRONGARM CORE
Ntail tl  clk vss vss nmos_slvt l=20n nfin=6                          $ clocked switch, 42 uA/fin at VGS = vdd (slvt table); 0.37 fF on clk
Nip   xp  inp tl  vss nmos_slvt l=20n nfin=8 delvtrand={dvt_inp}      $ gm/ID 5 at VGS 0.45 V (slvt table): 0.8 mS, 0.43 fF
Nin   xn  inn tl  vss nmos_slvt l=20n nfin=8 delvtrand={dvt_inn}
Nlnp  a   b   xp  vss nmos_slvt l=20n nfin=4 delvtrand={dvt_lnp}      $ half the input fins: conducts once x falls a Vth, then regenerates
Nlnn  b   a   xn  vss nmos_slvt l=20n nfin=4 delvtrand={dvt_lnn}
Nlpp  a   b   vdd vdd pmos_slvt l=20n nfin=3 delvtrand={dvt_lpp}      $ restores the high side to vdd
Nlpn  b   a   vdd vdd pmos_slvt l=20n nfin=3 delvtrand={dvt_lpn}
Nrca  a   clk vdd vdd pmos_slvt l=20n nfin=2                          $ precharge in the 250 ps low half
Nrcb  b   clk vdd vdd pmos_slvt l=20n nfin=2
Nrxp  xp  clk vdd vdd pmos_slvt l=20n nfin=1                          $ precharges xp so no decision is remembered
Nrxn  xn  clk vdd vdd pmos_slvt l=20n nfin=1

* NEUTRALISATION
* At the reset both x nodes start near vss, but the one under the output that fell rises first,
* because it is also charged from the a or b precharge through its latch device. The step reaches
* the shared MIC node through the input pair's Cgd, and the phase two UIs earlier resets on this
* phase's rising edge, so the kick would read as an offset that follows the earlier decision. Each
* x node also drives the opposite input through a dummy, so both inputs take the same charge.
Nnp   xn  inp xn  vss nmos_slvt l=20n nfin=4                          $ D and S tied, half the pair's fins: equal overlap, and in triode the pair's drain half of the channel
Nnn   xp  inn xp  vss nmos_slvt l=20n nfin=4

* TRIM PAIR
* The trim pair has 6 fins against the input pair's 8, so its own offset reads 0.72 times at the
* input, and the DAC drives its gates with a weight of 0.36 to keep the range.
Ntp   xp  gp  tl  vss nmos_slvt l=20n nfin={ntrim} delvtrand={dvt_tp} $ +-0.12 vdd a gate spans +-100 mV or more at the input
Ntn   xn  gn  tl  vss nmos_slvt l=20n nfin={ntrim} delvtrand={dvt_tn}

* CODE INVERTERS
Nu6n u6 t6 vss vss nmos_lvt l=20n nfin=2                              $ 4 kOhm on, 0.2 % of a 1 MOhm leg
Nu6p u6 t6 vdd vdd pmos_lvt l=20n nfin=2
Nu5n u5 t5 vss vss nmos_lvt l=20n nfin=2
Nu5p u5 t5 vdd vdd pmos_lvt l=20n nfin=2
Nu4n u4 t4 vss vss nmos_lvt l=20n nfin=2
Nu4p u4 t4 vdd vdd pmos_lvt l=20n nfin=2
Nu3n u3 t3 vss vss nmos_lvt l=20n nfin=2
Nu3p u3 t3 vdd vdd pmos_lvt l=20n nfin=2
Nu2n u2 t2 vss vss nmos_lvt l=20n nfin=2
Nu2p u2 t2 vdd vdd pmos_lvt l=20n nfin=2
Nu1n u1 t1 vss vss nmos_lvt l=20n nfin=2
Nu1p u1 t1 vdd vdd pmos_lvt l=20n nfin=2
Nu0n u0 t0 vss vss nmos_lvt l=20n nfin=2
Nu0p u0 t0 vdd vdd pmos_lvt l=20n nfin=2
Nw6n w6 u6 vss vss nmos_lvt l=20n nfin=2
Nw6p w6 u6 vdd vdd pmos_lvt l=20n nfin=2
Nw5n w5 u5 vss vss nmos_lvt l=20n nfin=2
Nw5p w5 u5 vdd vdd pmos_lvt l=20n nfin=2
Nw4n w4 u4 vss vss nmos_lvt l=20n nfin=2
Nw4p w4 u4 vdd vdd pmos_lvt l=20n nfin=2
Nw3n w3 u3 vss vss nmos_lvt l=20n nfin=2
Nw3p w3 u3 vdd vdd pmos_lvt l=20n nfin=2
Nw2n w2 u2 vss vss nmos_lvt l=20n nfin=2
Nw2p w2 u2 vdd vdd pmos_lvt l=20n nfin=2
Nw1n w1 u1 vss vss nmos_lvt l=20n nfin=2
Nw1p w1 u1 vdd vdd pmos_lvt l=20n nfin=2
Nw0n w0 u0 vss vss nmos_lvt l=20n nfin=2
Nw0p w0 u0 vdd vdd pmos_lvt l=20n nfin=2

* P-SIDE DAC
Rp6 w6 gp  {2*rdac*rfac}
Rp5 w5 p5  {2*rdac*rfac}
Rp4 w4 p4  {2*rdac*rfac}
Rp3 w3 p3  {2*rdac*rfac}
Rp2 w2 p2  {2*rdac*rfac}
Rp1 w1 p1  {2*rdac*rfac}
Rp0 w0 p0  {2*rdac*rfac}
Rpt p0 vss {2*rdac*rfac}
Rps5 p5 gp {rdac*rfac}
Rps4 p4 p5 {rdac*rfac}
Rps3 p3 p4 {rdac*rfac}
Rps2 p2 p3 {rdac*rfac}
Rps1 p1 p2 {rdac*rfac}
Rps0 p0 p1 {rdac*rfac}

* N-SIDE DAC ON THE COMPLEMENT
Rn6 u6 gn  {2*rdac*rfac}
Rn5 u5 q5  {2*rdac*rfac}
Rn4 u4 q4  {2*rdac*rfac}
Rn3 u3 q3  {2*rdac*rfac}
Rn2 u2 q2  {2*rdac*rfac}
Rn1 u1 q1  {2*rdac*rfac}
Rn0 u0 q0  {2*rdac*rfac}
Rnt q0 vdd {2*rdac*rfac}                                              $ to vdd, so code 64 gives gn = gp
Rns5 q5 gn {rdac*rfac}
Rns4 q4 q5 {rdac*rfac}
Rns3 q3 q4 {rdac*rfac}
Rns2 q2 q3 {rdac*rfac}
Rns1 q1 q2 {rdac*rfac}
Rns0 q0 q1 {rdac*rfac}

* GATE CENTRING
* The trim gates must sit near the input common mode, or the trim strength follows the common
* mode. The pull-ups centre the DACs at 0.67 vdd, the MIC output common mode at every corner, and
* the tap to the inputs' common mode takes the remaining 0.64 of the weight. At doubled wire loads the
* 0.36 DAC weight sits midway between the two bars it sets, the range at ss (106.7 mV against 100) and
* the step at ff (2.32 mV against 2.5), so it is left where it is.
Rup gp  vdd {1.94*rdac*rfac}                                          $ gp = 0.67 vdd + 0.66 (vdac - vdd/2), Thevenin 330 k
Run gn  vdd {1.94*rdac*rfac}
Rvp gp  cm  {0.37*rdac*rfac}                                          $ weight 330/(330+185) = 0.64 to cm, 0.36 to the DAC
Rvn gn  cm  {0.37*rdac*rfac}
Rcp inp cm  {0.2*rdac*rfac}                                           $ common-mode tap, 100 k a side
Rcn inn cm  {0.2*rdac*rfac}
Cgp gp  vss {5f*cfac}                                                 $ holds gp against kickback through Cgd
Cgn gn  vss {5f*cfac}

* OUTPUT LATCH
* a and b are buffered so the latch state never loads them unequally.
Nian  ai  a   vss vss nmos_lvt l=20n nfin=2
Niap  ai  a   vdd vdd pmos_lvt l=20n nfin=2
Nibn  bi  b   vss vss nmos_lvt l=20n nfin=2
Nibp  bi  b   vdd vdd pmos_lvt l=20n nfin=2
Nqn1  q   bi  vss vss nmos_lvt l=20n nfin=2
Nqn2  q   qb  vss vss nmos_lvt l=20n nfin=2
Nqp1  sq  bi  vdd vdd pmos_lvt l=20n nfin=3                           $ two in series against one 2-fin pull-down
Nqp2  q   qb  sq  vdd pmos_lvt l=20n nfin=3
Nbn1  qb  ai  vss vss nmos_lvt l=20n nfin=2
Nbn2  qb  q   vss vss nmos_lvt l=20n nfin=2
Nbp1  sb  ai  vdd vdd pmos_lvt l=20n nfin=3
Nbp2  qb  q   sb  vdd pmos_lvt l=20n nfin=3

* WIRE LOAD
Cw_tl tl vss {cwire*cfac}
Cw_xp xp vss {cwire*cfac}
Cw_xn xn vss {cwire*cfac}
Cw_a a vss {cwire*cfac}
Cw_b b vss {cwire*cfac}
Cw_gp gp vss {cwire*cfac}
Cw_gn gn vss {cwire*cfac}
Cw_cm cm vss {cwire*cfac}
Cw_u6 u6 vss {cwire*cfac}
Cw_u5 u5 vss {cwire*cfac}
Cw_u4 u4 vss {cwire*cfac}
Cw_u3 u3 vss {cwire*cfac}
Cw_u2 u2 vss {cwire*cfac}
Cw_u1 u1 vss {cwire*cfac}
Cw_u0 u0 vss {cwire*cfac}
Cw_w6 w6 vss {cwire*cfac}
Cw_w5 w5 vss {cwire*cfac}
Cw_w4 w4 vss {cwire*cfac}
Cw_w3 w3 vss {cwire*cfac}
Cw_w2 w2 vss {cwire*cfac}
Cw_w1 w1 vss {cwire*cfac}
Cw_w0 w0 vss {cwire*cfac}
Cw_p5 p5 vss {cwire*cfac}
Cw_p4 p4 vss {cwire*cfac}
Cw_p3 p3 vss {cwire*cfac}
Cw_p2 p2 vss {cwire*cfac}
Cw_p1 p1 vss {cwire*cfac}
Cw_p0 p0 vss {cwire*cfac}
Cw_q5 q5 vss {cwire*cfac}
Cw_q4 q4 vss {cwire*cfac}
Cw_q3 q3 vss {cwire*cfac}
Cw_q2 q2 vss {cwire*cfac}
Cw_q1 q1 vss {cwire*cfac}
Cw_q0 q0 vss {cwire*cfac}
Cw_sq sq vss {cwire*cfac}
Cw_ai ai vss {cwire*cfac}
Cw_bi bi vss {cwire*cfac}
Cw_sb sb vss {cwire*cfac}
.ends rx_sa
