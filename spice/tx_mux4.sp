.subckt tx_mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd vss

* MASTER LATCHES
* Each is transparent while ck0 is high and closes on ck180 rising, so no slot races the launch on ck0.
* m0
Np_m01 pm01 d0 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n: pmos 44.7, nmos 49.1 uA/fin at |VGS| = |VDS| = vdd (tables, tt)
Np_m02 xm0 ck180 pm01 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m02 xm0 ck0 nm01 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m01 nm01 d0 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_m03 m0q xm0 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch (4 fins) or a branch (9 fins) and the keeper
Nn_m03 m0q xm0 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_m04 pm02 m0q vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_m05 xm0 ck0 pm02 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m05 xm0 ck180 nm02 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m04 nm02 m0q vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xm0 xm0 vss {cwire*cfac}
Cw_m0q m0q vss {cwire*cfac}
Cw_pm01 pm01 vss {cwire*cfac}
Cw_nm01 nm01 vss {cwire*cfac}
Cw_pm02 pm02 vss {cwire*cfac}
Cw_nm02 nm02 vss {cwire*cfac}
* m1
Np_m11 pm11 d1 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n: pmos 44.7, nmos 49.1 uA/fin at |VGS| = |VDS| = vdd (tables, tt)
Np_m12 xm1 ck180 pm11 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m12 xm1 ck0 nm11 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m11 nm11 d1 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_m13 m1q xm1 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch (4 fins) or a branch (9 fins) and the keeper
Nn_m13 m1q xm1 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_m14 pm12 m1q vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_m15 xm1 ck0 pm12 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m15 xm1 ck180 nm12 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m14 nm12 m1q vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xm1 xm1 vss {cwire*cfac}
Cw_m1q m1q vss {cwire*cfac}
Cw_pm11 pm11 vss {cwire*cfac}
Cw_nm11 nm11 vss {cwire*cfac}
Cw_pm12 pm12 vss {cwire*cfac}
Cw_nm12 nm12 vss {cwire*cfac}
* m2
Np_m21 pm21 d2 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n: pmos 44.7, nmos 49.1 uA/fin at |VGS| = |VDS| = vdd (tables, tt)
Np_m22 xm2 ck180 pm21 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m22 xm2 ck0 nm21 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m21 nm21 d2 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_m23 m2q xm2 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch (4 fins) or a branch (9 fins) and the keeper
Nn_m23 m2q xm2 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_m24 pm22 m2q vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_m25 xm2 ck0 pm22 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m25 xm2 ck180 nm22 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m24 nm22 m2q vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xm2 xm2 vss {cwire*cfac}
Cw_m2q m2q vss {cwire*cfac}
Cw_pm21 pm21 vss {cwire*cfac}
Cw_nm21 nm21 vss {cwire*cfac}
Cw_pm22 pm22 vss {cwire*cfac}
Cw_nm22 nm22 vss {cwire*cfac}
* m3
Np_m31 pm31 d3 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n: pmos 44.7, nmos 49.1 uA/fin at |VGS| = |VDS| = vdd (tables, tt)
Np_m32 xm3 ck180 pm31 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m32 xm3 ck0 nm31 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m31 nm31 d3 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_m33 m3q xm3 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch (4 fins) or a branch (9 fins) and the keeper
Nn_m33 m3q xm3 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_m34 pm32 m3q vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_m35 xm3 ck0 pm32 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m35 xm3 ck180 nm32 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m34 nm32 m3q vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xm3 xm3 vss {cwire*cfac}
Cw_m3q m3q vss {cwire*cfac}
Cw_pm31 pm31 vss {cwire*cfac}
Cw_nm31 nm31 vss {cwire*cfac}
Cw_pm32 pm32 vss {cwire*cfac}
Cw_nm32 nm32 vss {cwire*cfac}

* SLAVE LATCHES
* f0..f3 change 0..40 ps after ck180 rises and hold for 500 ps.
* s0
Np_s01 ps01 m0q vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n: pmos 44.7, nmos 49.1 uA/fin at |VGS| = |VDS| = vdd (tables, tt)
Np_s02 xs0 ck0 ps01 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s02 xs0 ck180 ns01 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s01 ns01 m0q vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_s03 f0 xs0 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch (4 fins) or a branch (9 fins) and the keeper
Nn_s03 f0 xs0 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_s04 ps02 f0 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_s05 xs0 ck180 ps02 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s05 xs0 ck0 ns02 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s04 ns02 f0 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xs0 xs0 vss {cwire*cfac}
Cw_f0 f0 vss {cwire*cfac}
Cw_ps01 ps01 vss {cwire*cfac}
Cw_ns01 ns01 vss {cwire*cfac}
Cw_ps02 ps02 vss {cwire*cfac}
Cw_ns02 ns02 vss {cwire*cfac}
* s1
Np_s11 ps11 m1q vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n: pmos 44.7, nmos 49.1 uA/fin at |VGS| = |VDS| = vdd (tables, tt)
Np_s12 xs1 ck0 ps11 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s12 xs1 ck180 ns11 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s11 ns11 m1q vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_s13 f1 xs1 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch (4 fins) or a branch (9 fins) and the keeper
Nn_s13 f1 xs1 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_s14 ps12 f1 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_s15 xs1 ck180 ps12 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s15 xs1 ck0 ns12 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s14 ns12 f1 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xs1 xs1 vss {cwire*cfac}
Cw_f1 f1 vss {cwire*cfac}
Cw_ps11 ps11 vss {cwire*cfac}
Cw_ns11 ns11 vss {cwire*cfac}
Cw_ps12 ps12 vss {cwire*cfac}
Cw_ns12 ns12 vss {cwire*cfac}
* s2
Np_s21 ps21 m2q vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n: pmos 44.7, nmos 49.1 uA/fin at |VGS| = |VDS| = vdd (tables, tt)
Np_s22 xs2 ck0 ps21 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s22 xs2 ck180 ns21 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s21 ns21 m2q vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_s23 f2 xs2 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch (4 fins) or a branch (9 fins) and the keeper
Nn_s23 f2 xs2 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_s24 ps22 f2 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_s25 xs2 ck180 ps22 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s25 xs2 ck0 ns22 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s24 ns22 f2 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xs2 xs2 vss {cwire*cfac}
Cw_f2 f2 vss {cwire*cfac}
Cw_ps21 ps21 vss {cwire*cfac}
Cw_ns21 ns21 vss {cwire*cfac}
Cw_ps22 ps22 vss {cwire*cfac}
Cw_ns22 ns22 vss {cwire*cfac}
* s3
Np_s31 ps31 m3q vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n: pmos 44.7, nmos 49.1 uA/fin at |VGS| = |VDS| = vdd (tables, tt)
Np_s32 xs3 ck0 ps31 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s32 xs3 ck180 ns31 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s31 ns31 m3q vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_s33 f3 xs3 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch (4 fins) or a branch (9 fins) and the keeper
Nn_s33 f3 xs3 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_s34 ps32 f3 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_s35 xs3 ck180 ps32 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s35 xs3 ck0 ns32 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s34 ns32 f3 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xs3 xs3 vss {cwire*cfac}
Cw_f3 f3 vss {cwire*cfac}
Cw_ps31 ps31 vss {cwire*cfac}
Cw_ns31 ns31 vss {cwire*cfac}
Cw_ps32 ps32 vss {cwire*cfac}
Cw_ns32 ns32 vss {cwire*cfac}

* RE-LATCHES
* d2 and d3 have windows past the next capture, so g2 (open on ck270) and g3 (open on ck0) hold them.
* r2
Np_r21 pr21 f2 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n: pmos 44.7, nmos 49.1 uA/fin at |VGS| = |VDS| = vdd (tables, tt)
Np_r22 xr2 ck90 pr21 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_r22 xr2 ck270 nr21 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_r21 nr21 f2 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_r23 g2 xr2 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch (4 fins) or a branch (9 fins) and the keeper
Nn_r23 g2 xr2 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_r24 pr22 g2 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_r25 xr2 ck270 pr22 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_r25 xr2 ck90 nr22 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_r24 nr22 g2 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xr2 xr2 vss {cwire*cfac}
Cw_g2 g2 vss {cwire*cfac}
Cw_pr21 pr21 vss {cwire*cfac}
Cw_nr21 nr21 vss {cwire*cfac}
Cw_pr22 pr22 vss {cwire*cfac}
Cw_nr22 nr22 vss {cwire*cfac}
* r3
Np_r31 pr31 f3 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n: pmos 44.7, nmos 49.1 uA/fin at |VGS| = |VDS| = vdd (tables, tt)
Np_r32 xr3 ck180 pr31 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_r32 xr3 ck0 nr31 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_r31 nr31 f3 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_r33 g3 xr3 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch (4 fins) or a branch (9 fins) and the keeper
Nn_r33 g3 xr3 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_r34 pr32 g3 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_r35 xr3 ck0 pr32 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_r35 xr3 ck180 nr32 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_r34 nr32 g3 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xr3 xr3 vss {cwire*cfac}
Cw_g3 g3 vss {cwire*cfac}
Cw_pr31 pr31 vss {cwire*cfac}
Cw_nr31 nr31 vss {cwire*cfac}
Cw_pr32 pr32 vss {cwire*cfac}
Cw_nr32 nr32 vss {cwire*cfac}

* OUTPUT BRANCHES
* Each stack has the data at the rail, then the opening clock, then the closing clock at qb. A window
* opens on one phase rising and closes on the previous phase falling, so the phase spacing alone sets
* its width. The P stacks take the complements of the N stacks' clocks.
* branch 0: f0 in 375..500 ps after ck0 rises
Nn_b0c qb ck180 nb01 vss nmos_slvt l=20n nfin=4 delvtrand=0 $ closing clock at qb: it alone ends the window
Nn_b0o nb01 ck270 nb02 vss nmos_slvt l=20n nfin=4 delvtrand=0 $ opening clock; 3-stack of 4 fins: ~3.8 kohm into ~2 fF at qb
Nn_b0d nb02 f0 vss vss nmos_slvt l=20n nfin=4 delvtrand=0 $ data at the rail: settled before the window opens
Np_b0c qb ck0 pb01 vdd pmos_slvt l=20n nfin=5 delvtrand=0 $ closing clock (complement phase); p 5 : n 4 sets q's duty (tx_mux4 bench)
Np_b0o pb01 ck90 pb02 vdd pmos_slvt l=20n nfin=5 delvtrand=0 $ opening clock (complement phase)
Np_b0d pb02 f0 vdd vdd pmos_slvt l=20n nfin=5 delvtrand=0 $ data at the rail
Cw_nb01 nb01 vss {cwire*cfac}
Cw_nb02 nb02 vss {cwire*cfac}
Cw_pb01 pb01 vss {cwire*cfac}
Cw_pb02 pb02 vss {cwire*cfac}
* branch 1: f1 in 0..125 ps
Nn_b1c qb ck270 nb11 vss nmos_slvt l=20n nfin=4 delvtrand=0 $ closing clock at qb: it alone ends the window
Nn_b1o nb11 ck0 nb12 vss nmos_slvt l=20n nfin=4 delvtrand=0 $ opening clock; 3-stack of 4 fins: ~3.8 kohm into ~2 fF at qb
Nn_b1d nb12 f1 vss vss nmos_slvt l=20n nfin=4 delvtrand=0 $ data at the rail: settled before the window opens
Np_b1c qb ck90 pb11 vdd pmos_slvt l=20n nfin=5 delvtrand=0 $ closing clock (complement phase); p 5 : n 4 sets q's duty (tx_mux4 bench)
Np_b1o pb11 ck180 pb12 vdd pmos_slvt l=20n nfin=5 delvtrand=0 $ opening clock (complement phase)
Np_b1d pb12 f1 vdd vdd pmos_slvt l=20n nfin=5 delvtrand=0 $ data at the rail
Cw_nb11 nb11 vss {cwire*cfac}
Cw_nb12 nb12 vss {cwire*cfac}
Cw_pb11 pb11 vss {cwire*cfac}
Cw_pb12 pb12 vss {cwire*cfac}
* branch 2: g2 in 125..250 ps
Nn_b2c qb ck0 nb21 vss nmos_slvt l=20n nfin=4 delvtrand=0 $ closing clock at qb: it alone ends the window
Nn_b2o nb21 ck90 nb22 vss nmos_slvt l=20n nfin=4 delvtrand=0 $ opening clock; 3-stack of 4 fins: ~3.8 kohm into ~2 fF at qb
Nn_b2d nb22 g2 vss vss nmos_slvt l=20n nfin=4 delvtrand=0 $ data at the rail: settled before the window opens
Np_b2c qb ck180 pb21 vdd pmos_slvt l=20n nfin=5 delvtrand=0 $ closing clock (complement phase); p 5 : n 4 sets q's duty (tx_mux4 bench)
Np_b2o pb21 ck270 pb22 vdd pmos_slvt l=20n nfin=5 delvtrand=0 $ opening clock (complement phase)
Np_b2d pb22 g2 vdd vdd pmos_slvt l=20n nfin=5 delvtrand=0 $ data at the rail
Cw_nb21 nb21 vss {cwire*cfac}
Cw_nb22 nb22 vss {cwire*cfac}
Cw_pb21 pb21 vss {cwire*cfac}
Cw_pb22 pb22 vss {cwire*cfac}
* branch 3: g3 in 250..375 ps
Nn_b3c qb ck90 nb31 vss nmos_slvt l=20n nfin=4 delvtrand=0 $ closing clock at qb: it alone ends the window
Nn_b3o nb31 ck180 nb32 vss nmos_slvt l=20n nfin=4 delvtrand=0 $ opening clock; 3-stack of 4 fins: ~3.8 kohm into ~2 fF at qb
Nn_b3d nb32 g3 vss vss nmos_slvt l=20n nfin=4 delvtrand=0 $ data at the rail: settled before the window opens
Np_b3c qb ck270 pb31 vdd pmos_slvt l=20n nfin=5 delvtrand=0 $ closing clock (complement phase); p 5 : n 4 sets q's duty (tx_mux4 bench)
Np_b3o pb31 ck0 pb32 vdd pmos_slvt l=20n nfin=5 delvtrand=0 $ opening clock (complement phase)
Np_b3d pb32 g3 vdd vdd pmos_slvt l=20n nfin=5 delvtrand=0 $ data at the rail
Cw_nb31 nb31 vss {cwire*cfac}
Cw_nb32 nb32 vss {cwire*cfac}
Cw_pb31 pb31 vss {cwire*cfac}
Cw_pb32 pb32 vss {cwire*cfac}

* OUTPUT INVERTER
Np_o q qb vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0 $ drives the 20-fin leg input of tx_sst at FO 2.5; p = n, balanced (tables)
Nn_o q qb vss vss nmos_slvt l=20n nfin=4 delvtrand=0 $ gate load on qb 8 fins, beside four branches' drains
Cw_qb qb vss {cwire*cfac}
Cw_q q vss {cwire*cfac}

* PHASE LOAD BALANCE
* ck0 and ck180 carry 45 fins of gate, ck90 and ck270 21; dummy inverters make up the difference. A
* dummy's output swings against its gate, so 17 of its fins load like 24 of a latch's clock fins. A MOS
* capacitor with drain, source and bulk on one rail would leave the FinFET's inner nodes singular.
* The dummies take no delvtrand, because an offset moves only their own unused outputs.
Nn_dk90 dk90 ck90 vss vss nmos_slvt l=20n nfin=8 $ dummy gate load, ck90
Np_dk90 dk90 ck90 vdd vdd pmos_slvt l=20n nfin=9 $ dummy gate load, ck90
Nn_dk270 dk270 ck270 vss vss nmos_slvt l=20n nfin=7 $ dummy gate load, ck270
Np_dk270 dk270 ck270 vdd vdd pmos_slvt l=20n nfin=10 $ dummy gate load, ck270
Cw_dk90 dk90 vss {cwire*cfac}
Cw_dk270 dk270 vss {cwire*cfac}
.ends tx_mux4
