* rx_sa: StrongARM sampler with a 7-bit offset trim and an SR latch (20 in the lane; design review R3, R5).
* Samples inp - inn on the rising edge of clk, precharges while clk is low; q/qb hold the decision
* for the whole cycle. q = 1 when inp > inn (plus the trim) at the sampling instant.
* ports: inp inn  differential from a MIC output, common mode 0.40..0.55 V at tt. Load a side: the
*                 8-fin input gate (8 x 53 aF = 0.43 fF, slvt table at gm/ID 5; not a bench figure)
*                 and a 100 k common-mode tap that takes 35..80 nA a side at 0.40..0.55 V. The taps
*                 put 200 k across inp-inn: four samplers load a MIC output with 50 k differential.
*        clk      CMOS, 2 GHz, from ck_div; high = evaluate, low = precharge. Pin load 0.61/0.69/0.83 fF
*                 ss/tt/ff (charge of a rising edge over vdd, benches/rx_sa.sp).
*        t0..t6   static trim code, offset binary; 64 (t6 high, others low) = zero trim. A higher code
*                 acts as a positive input: the input at which q toggles falls one step per code.
*                 Trim gates settle with tau about 2 ns (0.36 Mohm on 5 fF): one code in ~5 ns, a
*                 full-scale jump in ~15 ns to 0.1 step (estimate from the values, not simulated).
*        q qb     CMOS, NOR SR latch behind inverters on a and b    vdd vss
* trim: a trim pair (12 fins) on the same clocked tail; its gates sit at the input common mode (tap
*   through cm) plus 0.18 of the outputs of two R-2R DACs, one on the code and one on its
*   complement (termination leg to vdd), so code 64 is zero. Gates at the inputs' common mode make
*   both pairs turn on together, and the trim then scales like the input pair over corners.
* figures, all from transistors (this netlist, kit BSIM-CMG cards), trim code 64 and input common
* mode 0.45 V unless stated; `signoff sim signoff/lane.toml BENCH --corner ss|tt|ff`:
*   clock-to-q (clk 50 % to q 50 %, slower edge), rx_sa:    1 mV 46.6/34.7/28.2 ps ss/tt/ff
*                                                            10 mV 40.6/30.5/24.9, 100 mV 36.2/27.4/22.3
*                                                fastest, 1 mV: 35.6/26.3/21.1 ps
*   power at 2 GHz, data toggling (own supply), rx_sa:    4.64/5.17/6.31 uW ss/tt/ff
*   kickback on the inputs through 500 ohm, rx_sa:        differential 0.42/0.69/1.01 mV, common 5.3/6.8/7.5 mV
*   +-1 mV decided right, from the opposite decision, rx_sa_cm: input common mode 0.25..0.65 V
*                                                (the whole grid) at ss, tt and ff
*   trim, rx_sa_trim (38 codes: every 8th, the code before it, 0 1 2 62..66 126 127):
*     range -117.4/+118.9 ss, -128.0/+129.8 tt, -139.1/+141.0 mV ff; largest step 1.93/2.10/2.28 mV;
*     monotonic at every corner; code 64 toggles at +0.13..+0.20 mV (search resolution 0.2 mV)
*   trim against the input common mode (the same bench with vcm changed, codes 0 1 63..65 126 127,
*     run outside signoff): ss 0.55 V range -100.3/+101.6 mV, ff 0.40 V largest step 2.44 mV, ss
*     0.45 V -117.5/+118.9 mV, ff 0.45 V step 2.21 mV: R3 holds over 0.40..0.55 V at the extremes.
*   sampling instant 3.4/2.7/2.2 ps after clk 50 % ss/tt/ff; aperture (10..90 % of the weight)
*     9.2/8.6/8.4 ps with the bench's 10 ps input edge (which alone spans 8 ps), rx_sa_aperture
*   not run: input capacitance by a bench, noise (the model carries it), mismatch seeds (the lane's
*     blocks bench draws them), all 128 codes (38 measured).
.subckt rx_sa inp inn clk t0 t1 t2 t3 t4 t5 t6 q qb vdd vss
+ dvt_inp=0 dvt_inn=0 dvt_lnp=0 dvt_lnn=0 dvt_lpp=0 dvt_lpn=0 dvt_tp=0 dvt_tn=0
+ ntrim=12 rdac=500k

* --- StrongARM core -------------------------------------------------------------------------------
Ntail tl  clk vss vss nmos_slvt l=20n nfin=6                          $ clocked switch, 42 uA a fin at VGS = vdd (slvt table); 6 fins: 0.37 fF on clk
Nip   xp  inp tl  vss nmos_slvt l=20n nfin=8 delvtrand={dvt_inp}      $ input: gm/ID 5 (slvt table, VGS 0.438 V): 100 uS, 53 aF a fin; 0.8 mS, 0.43 fF
Nin   xn  inn tl  vss nmos_slvt l=20n nfin=8 delvtrand={dvt_inn}      $ input, matched to Nip
Nlnp  a   b   xp  vss nmos_slvt l=20n nfin=4 delvtrand={dvt_lnp}      $ latch nmos, half the input fins: conducts once x falls a Vth, then regenerates
Nlnn  b   a   xn  vss nmos_slvt l=20n nfin=4 delvtrand={dvt_lnn}      $ latch nmos, matched
Nlpp  a   b   vdd vdd pmos_slvt l=20n nfin=3 delvtrand={dvt_lpp}      $ latch pmos: restores the high side to vdd
Nlpn  b   a   vdd vdd pmos_slvt l=20n nfin=3 delvtrand={dvt_lpn}      $ latch pmos, matched
Nrca  a   clk vdd vdd pmos_slvt l=20n nfin=2                          $ precharge a to vdd in the 250 ps low half
Nrcb  b   clk vdd vdd pmos_slvt l=20n nfin=2                          $ precharge b
Nrxp  xp  clk vdd vdd pmos_slvt l=20n nfin=1                          $ precharge xp: no memory from the last decision
Nrxn  xn  clk vdd vdd pmos_slvt l=20n nfin=1                          $ precharge xn

* --- trim: a trim pair on the same tail, its gates set by two static R-2R DACs -------------------
Ntp   xp  gp  tl  vss nmos_slvt l=20n nfin={ntrim} delvtrand={dvt_tp} $ trim pair, 12 fins: +-0.18*0.72 vdd at its gates spans +-100 mV at the input
Ntn   xn  gn  tl  vss nmos_slvt l=20n nfin={ntrim} delvtrand={dvt_tn} $ trim pair, matched
* code inverters: u = not t drives the n-side DAC, w = not u drives the p-side DAC (low-ohm legs)
Nu6n u6 t6 vss vss nmos_lvt l=20n nfin=2                              $ static inverter, 2 fins: 4 kOhm on, 0.2 % of a 2 MOhm leg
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
* p-side DAC: dp = vdd*code/128 (termination leg to vss), Thevenin R
Rp6 w6 dp  {2*rdac*rfac}
Rp5 w5 p5  {2*rdac*rfac}
Rp4 w4 p4  {2*rdac*rfac}
Rp3 w3 p3  {2*rdac*rfac}
Rp2 w2 p2  {2*rdac*rfac}
Rp1 w1 p1  {2*rdac*rfac}
Rp0 w0 p0  {2*rdac*rfac}
Rpt p0 vss {2*rdac*rfac}                                              $ termination leg to vss
Rps5 p5 dp {rdac*rfac}
Rps4 p4 p5 {rdac*rfac}
Rps3 p3 p4 {rdac*rfac}
Rps2 p2 p3 {rdac*rfac}
Rps1 p1 p2 {rdac*rfac}
Rps0 p0 p1 {rdac*rfac}
* n-side DAC on the complement: dn = vdd*(128-code)/128 (termination leg to vdd), Thevenin R
Rn6 u6 dn  {2*rdac*rfac}
Rn5 u5 q5  {2*rdac*rfac}
Rn4 u4 q4  {2*rdac*rfac}
Rn3 u3 q3  {2*rdac*rfac}
Rn2 u2 q2  {2*rdac*rfac}
Rn1 u1 q1  {2*rdac*rfac}
Rn0 u0 q0  {2*rdac*rfac}
Rnt q0 vdd {2*rdac*rfac}                                              $ termination leg to vdd: code 64 gives dn = dp
Rns5 q5 dn {rdac*rfac}
Rns4 q4 q5 {rdac*rfac}
Rns3 q3 q4 {rdac*rfac}
Rns2 q2 q3 {rdac*rfac}
Rns1 q1 q2 {rdac*rfac}
Rns0 q0 q1 {rdac*rfac}
* DAC outputs to the trim gates. The trim pair must sit at the input common mode: the pair that
* turns on first wins the early race, so a trim pair above the inputs' common mode gains with the
* corner (ss/ff range 1.6 at a fixed 3/4 vdd). Its gates take the input common mode through cm
* and the DAC through a 0.18 weight; pull-ups centre the DAC at 0.64 vdd (0.45 V at tt), so the
* gates sit 0.24*(0.64 vdd - cm) off the input common mode (0.4 with 6 trim fins at a 0.32
* weight gave ss 0.55 V range +-84 mV, ff 0.40 V step 2.79 mV; 12 fins at 0.18 meet both).
Rup dp  vdd {2.57*rdac*rfac}                                          $ centres the DAC: dp = 0.64 vdd + 0.72 (vdac - vdd/2), Thevenin 360 k
Run dn  vdd {2.57*rdac*rfac}
Rgp dp  gp  {1.28*rdac*rfac}                                          $ series: 1 M with the DAC source
Rgn dn  gn  {1.28*rdac*rfac}
Rvp gp  cm  {0.44*rdac*rfac}                                          $ to the input common mode: gp = cm + 0.18 (dp - cm)
Rvn gn  cm  {0.44*rdac*rfac}
Rcp inp cm  {0.2*rdac*rfac}                                           $ input common-mode tap, 100 k a side: 35..80 nA a side at 0.40..0.55 V
Rcn inn cm  {0.2*rdac*rfac}
Cgp gp  vss {5f*cfac}                                                 $ holds gp against kickback (0.2 fF Cgd to xp)
Cgn gn  vss {5f*cfac}

* --- output: a and b are buffered so the latch state never loads them unequally ------------------
Nian  ai  a   vss vss nmos_lvt l=20n nfin=2                           $ inverter: same load on a and b whatever q holds
Niap  ai  a   vdd vdd pmos_lvt l=20n nfin=2
Nibn  bi  b   vss vss nmos_lvt l=20n nfin=2                           $ inverter on b, matched
Nibp  bi  b   vdd vdd pmos_lvt l=20n nfin=2
* SR latch of two NOR2: ai and bi low (precharge) hold; ai rises (inp > inn) sets q.
Nqn1  q   bi  vss vss nmos_lvt l=20n nfin=2                           $ NOR pull-downs: reset q when bi rises
Nqn2  q   qb  vss vss nmos_lvt l=20n nfin=2
Nqp1  sq  bi  vdd vdd pmos_lvt l=20n nfin=3                           $ NOR series pull-up, 3 fins: two in series against one 2-fin pull-down
Nqp2  q   qb  sq  vdd pmos_lvt l=20n nfin=3
Nbn1  qb  ai  vss vss nmos_lvt l=20n nfin=2                           $ the other NOR: qb falls when ai rises
Nbn2  qb  q   vss vss nmos_lvt l=20n nfin=2
Nbp1  sb  ai  vdd vdd pmos_lvt l=20n nfin=3
Nbp2  qb  q   sb  vdd pmos_lvt l=20n nfin=3

* --- estimated wire load on every local net ---------------------------------------------------------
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
Cw_dp dp vss {cwire*cfac}
Cw_p5 p5 vss {cwire*cfac}
Cw_p4 p4 vss {cwire*cfac}
Cw_p3 p3 vss {cwire*cfac}
Cw_p2 p2 vss {cwire*cfac}
Cw_p1 p1 vss {cwire*cfac}
Cw_p0 p0 vss {cwire*cfac}
Cw_dn dn vss {cwire*cfac}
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
