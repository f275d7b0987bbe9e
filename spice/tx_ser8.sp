.subckt tx_ser8 d0 d1 d2 d3 d4 d5 d6 d7 t0 t45 t90 t135 t180 t225 t270 t315 q vdd vss

* MASTER LATCHES
* Each is transparent while t0 is high and closes on t180 rising, so no slot races the launch on t0.
* m0: open while t0 is high
Np_m01 pm01 d0 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_m02 xm0 t180 pm01 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m02 xm0 t0 nm01 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m01 nm01 d0 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_m03 m0q xm0 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch and the keeper
Nn_m03 m0q xm0 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_m04 pm02 m0q vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_m05 xm0 t0 pm02 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m05 xm0 t180 nm02 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m04 nm02 m0q vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xm0 xm0 vss {cwire*cfac}
Cw_m0q m0q vss {cwire*cfac}
Cw_pm01 pm01 vss {cwire*cfac}
Cw_nm01 nm01 vss {cwire*cfac}
Cw_pm02 pm02 vss {cwire*cfac}
Cw_nm02 nm02 vss {cwire*cfac}
* m1: open while t0 is high
Np_m11 pm11 d1 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_m12 xm1 t180 pm11 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m12 xm1 t0 nm11 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m11 nm11 d1 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_m13 m1q xm1 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch and the keeper
Nn_m13 m1q xm1 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_m14 pm12 m1q vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_m15 xm1 t0 pm12 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m15 xm1 t180 nm12 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m14 nm12 m1q vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xm1 xm1 vss {cwire*cfac}
Cw_m1q m1q vss {cwire*cfac}
Cw_pm11 pm11 vss {cwire*cfac}
Cw_nm11 nm11 vss {cwire*cfac}
Cw_pm12 pm12 vss {cwire*cfac}
Cw_nm12 nm12 vss {cwire*cfac}
* m2: open while t0 is high
Np_m21 pm21 d2 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_m22 xm2 t180 pm21 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m22 xm2 t0 nm21 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m21 nm21 d2 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_m23 m2q xm2 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch and the keeper
Nn_m23 m2q xm2 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_m24 pm22 m2q vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_m25 xm2 t0 pm22 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m25 xm2 t180 nm22 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m24 nm22 m2q vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xm2 xm2 vss {cwire*cfac}
Cw_m2q m2q vss {cwire*cfac}
Cw_pm21 pm21 vss {cwire*cfac}
Cw_nm21 nm21 vss {cwire*cfac}
Cw_pm22 pm22 vss {cwire*cfac}
Cw_nm22 nm22 vss {cwire*cfac}
* m3: open while t0 is high
Np_m31 pm31 d3 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_m32 xm3 t180 pm31 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m32 xm3 t0 nm31 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m31 nm31 d3 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_m33 m3q xm3 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch and the keeper
Nn_m33 m3q xm3 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_m34 pm32 m3q vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_m35 xm3 t0 pm32 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m35 xm3 t180 nm32 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m34 nm32 m3q vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xm3 xm3 vss {cwire*cfac}
Cw_m3q m3q vss {cwire*cfac}
Cw_pm31 pm31 vss {cwire*cfac}
Cw_nm31 nm31 vss {cwire*cfac}
Cw_pm32 pm32 vss {cwire*cfac}
Cw_nm32 nm32 vss {cwire*cfac}
* m4: open while t0 is high
Np_m41 pm41 d4 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_m42 xm4 t180 pm41 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m42 xm4 t0 nm41 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m41 nm41 d4 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_m43 m4q xm4 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch and the keeper
Nn_m43 m4q xm4 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_m44 pm42 m4q vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_m45 xm4 t0 pm42 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m45 xm4 t180 nm42 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m44 nm42 m4q vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xm4 xm4 vss {cwire*cfac}
Cw_m4q m4q vss {cwire*cfac}
Cw_pm41 pm41 vss {cwire*cfac}
Cw_nm41 nm41 vss {cwire*cfac}
Cw_pm42 pm42 vss {cwire*cfac}
Cw_nm42 nm42 vss {cwire*cfac}
* m5: open while t0 is high
Np_m51 pm51 d5 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_m52 xm5 t180 pm51 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m52 xm5 t0 nm51 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m51 nm51 d5 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_m53 m5q xm5 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch and the keeper
Nn_m53 m5q xm5 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_m54 pm52 m5q vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_m55 xm5 t0 pm52 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m55 xm5 t180 nm52 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m54 nm52 m5q vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xm5 xm5 vss {cwire*cfac}
Cw_m5q m5q vss {cwire*cfac}
Cw_pm51 pm51 vss {cwire*cfac}
Cw_nm51 nm51 vss {cwire*cfac}
Cw_pm52 pm52 vss {cwire*cfac}
Cw_nm52 nm52 vss {cwire*cfac}
* m6: open while t0 is high
Np_m61 pm61 d6 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_m62 xm6 t180 pm61 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m62 xm6 t0 nm61 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m61 nm61 d6 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_m63 m6q xm6 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch and the keeper
Nn_m63 m6q xm6 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_m64 pm62 m6q vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_m65 xm6 t0 pm62 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m65 xm6 t180 nm62 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m64 nm62 m6q vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xm6 xm6 vss {cwire*cfac}
Cw_m6q m6q vss {cwire*cfac}
Cw_pm61 pm61 vss {cwire*cfac}
Cw_nm61 nm61 vss {cwire*cfac}
Cw_pm62 pm62 vss {cwire*cfac}
Cw_nm62 nm62 vss {cwire*cfac}
* m7: open while t0 is high
Np_m71 pm71 d7 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_m72 xm7 t180 pm71 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m72 xm7 t0 nm71 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_m71 nm71 d7 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_m73 m7q xm7 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch and the keeper
Nn_m73 m7q xm7 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_m74 pm72 m7q vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_m75 xm7 t0 pm72 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m75 xm7 t180 nm72 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_m74 nm72 m7q vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xm7 xm7 vss {cwire*cfac}
Cw_m7q m7q vss {cwire*cfac}
Cw_pm71 pm71 vss {cwire*cfac}
Cw_nm71 nm71 vss {cwire*cfac}
Cw_pm72 pm72 vss {cwire*cfac}
Cw_nm72 nm72 vss {cwire*cfac}

* SLAVE LATCHES
* f0..f7 follow the masters while t180 is high and hold for the next 250 ps.
* s0: open while t180 is high
Np_s01 ps01 m0q vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_s02 xs0 t0 ps01 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s02 xs0 t180 ns01 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s01 ns01 m0q vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_s03 f0 xs0 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0 $ output inverter: drives a 36-fin branch at FO 4.5
Nn_s03 f0 xs0 vss vss nmos_slvt l=20n nfin=4 delvtrand=0 $
Np_s04 ps02 f0 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_s05 xs0 t180 ps02 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s05 xs0 t0 ns02 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s04 ns02 f0 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xs0 xs0 vss {cwire*cfac}
Cw_f0 f0 vss {cwire*cfac}
Cw_ps01 ps01 vss {cwire*cfac}
Cw_ns01 ns01 vss {cwire*cfac}
Cw_ps02 ps02 vss {cwire*cfac}
Cw_ns02 ns02 vss {cwire*cfac}
* s1: open while t180 is high
Np_s11 ps11 m1q vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_s12 xs1 t0 ps11 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s12 xs1 t180 ns11 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s11 ns11 m1q vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_s13 f1 xs1 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0 $ output inverter: drives a 36-fin branch at FO 4.5
Nn_s13 f1 xs1 vss vss nmos_slvt l=20n nfin=4 delvtrand=0 $
Np_s14 ps12 f1 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_s15 xs1 t180 ps12 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s15 xs1 t0 ns12 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s14 ns12 f1 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xs1 xs1 vss {cwire*cfac}
Cw_f1 f1 vss {cwire*cfac}
Cw_ps11 ps11 vss {cwire*cfac}
Cw_ns11 ns11 vss {cwire*cfac}
Cw_ps12 ps12 vss {cwire*cfac}
Cw_ns12 ns12 vss {cwire*cfac}
* s2: open while t180 is high
Np_s21 ps21 m2q vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_s22 xs2 t0 ps21 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s22 xs2 t180 ns21 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s21 ns21 m2q vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_s23 f2 xs2 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0 $ output inverter: drives a 36-fin branch at FO 4.5
Nn_s23 f2 xs2 vss vss nmos_slvt l=20n nfin=4 delvtrand=0 $
Np_s24 ps22 f2 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_s25 xs2 t180 ps22 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s25 xs2 t0 ns22 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s24 ns22 f2 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xs2 xs2 vss {cwire*cfac}
Cw_f2 f2 vss {cwire*cfac}
Cw_ps21 ps21 vss {cwire*cfac}
Cw_ns21 ns21 vss {cwire*cfac}
Cw_ps22 ps22 vss {cwire*cfac}
Cw_ns22 ns22 vss {cwire*cfac}
* s3: open while t180 is high
Np_s31 ps31 m3q vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_s32 xs3 t0 ps31 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s32 xs3 t180 ns31 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s31 ns31 m3q vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_s33 f3 xs3 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0 $ output inverter: drives a 36-fin branch at FO 4.5
Nn_s33 f3 xs3 vss vss nmos_slvt l=20n nfin=4 delvtrand=0 $
Np_s34 ps32 f3 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_s35 xs3 t180 ps32 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s35 xs3 t0 ns32 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s34 ns32 f3 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xs3 xs3 vss {cwire*cfac}
Cw_f3 f3 vss {cwire*cfac}
Cw_ps31 ps31 vss {cwire*cfac}
Cw_ns31 ns31 vss {cwire*cfac}
Cw_ps32 ps32 vss {cwire*cfac}
Cw_ns32 ns32 vss {cwire*cfac}
* s4: open while t180 is high
Np_s41 ps41 m4q vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_s42 xs4 t0 ps41 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s42 xs4 t180 ns41 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s41 ns41 m4q vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_s43 f4 xs4 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch and the keeper
Nn_s43 f4 xs4 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_s44 ps42 f4 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_s45 xs4 t180 ps42 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s45 xs4 t0 ns42 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s44 ns42 f4 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xs4 xs4 vss {cwire*cfac}
Cw_f4 f4 vss {cwire*cfac}
Cw_ps41 ps41 vss {cwire*cfac}
Cw_ns41 ns41 vss {cwire*cfac}
Cw_ps42 ps42 vss {cwire*cfac}
Cw_ns42 ns42 vss {cwire*cfac}
* s5: open while t180 is high
Np_s51 ps51 m5q vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_s52 xs5 t0 ps51 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s52 xs5 t180 ns51 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s51 ns51 m5q vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_s53 f5 xs5 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch and the keeper
Nn_s53 f5 xs5 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_s54 ps52 f5 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_s55 xs5 t180 ps52 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s55 xs5 t0 ns52 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s54 ns52 f5 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xs5 xs5 vss {cwire*cfac}
Cw_f5 f5 vss {cwire*cfac}
Cw_ps51 ps51 vss {cwire*cfac}
Cw_ns51 ns51 vss {cwire*cfac}
Cw_ps52 ps52 vss {cwire*cfac}
Cw_ns52 ns52 vss {cwire*cfac}
* s6: open while t180 is high
Np_s61 ps61 m6q vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_s62 xs6 t0 ps61 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s62 xs6 t180 ns61 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s61 ns61 m6q vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_s63 f6 xs6 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch and the keeper
Nn_s63 f6 xs6 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_s64 ps62 f6 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_s65 xs6 t180 ps62 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s65 xs6 t0 ns62 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s64 ns62 f6 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xs6 xs6 vss {cwire*cfac}
Cw_f6 f6 vss {cwire*cfac}
Cw_ps61 ps61 vss {cwire*cfac}
Cw_ns61 ns61 vss {cwire*cfac}
Cw_ps62 ps62 vss {cwire*cfac}
Cw_ns62 ns62 vss {cwire*cfac}
* s7: open while t180 is high
Np_s71 ps71 m7q vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_s72 xs7 t0 ps71 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s72 xs7 t180 ns71 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_s71 ns71 m7q vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_s73 f7 xs7 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ output inverter: drives the next latch and the keeper
Nn_s73 f7 xs7 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $
Np_s74 ps72 f7 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_s75 xs7 t180 ps72 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s75 xs7 t0 ns72 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_s74 ns72 f7 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xs7 xs7 vss {cwire*cfac}
Cw_f7 f7 vss {cwire*cfac}
Cw_ps71 ps71 vss {cwire*cfac}
Cw_ns71 ns71 vss {cwire*cfac}
Cw_ps72 ps72 vss {cwire*cfac}
Cw_ns72 ns72 vss {cwire*cfac}

* RE-LATCHES
* Slots 4..7 run past the next capture, so g4 and g5 (closed on t270 falling) and g6 and g7 (on t315
* falling) hold them for 250 ps more. Each closes at least 62 ps before the slave changes.
* r4: open while t270 is high
Np_r41 pr41 f4 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_r42 xr4 t90 pr41 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_r42 xr4 t270 nr41 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_r41 nr41 f4 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_r43 g4 xr4 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0 $ output inverter: drives a 36-fin branch at FO 4.5
Nn_r43 g4 xr4 vss vss nmos_slvt l=20n nfin=4 delvtrand=0 $
Np_r44 pr42 g4 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_r45 xr4 t270 pr42 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_r45 xr4 t90 nr42 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_r44 nr42 g4 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xr4 xr4 vss {cwire*cfac}
Cw_g4 g4 vss {cwire*cfac}
Cw_pr41 pr41 vss {cwire*cfac}
Cw_nr41 nr41 vss {cwire*cfac}
Cw_pr42 pr42 vss {cwire*cfac}
Cw_nr42 nr42 vss {cwire*cfac}
* r5: open while t270 is high
Np_r51 pr51 f5 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_r52 xr5 t90 pr51 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_r52 xr5 t270 nr51 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_r51 nr51 f5 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_r53 g5 xr5 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0 $ output inverter: drives a 36-fin branch at FO 4.5
Nn_r53 g5 xr5 vss vss nmos_slvt l=20n nfin=4 delvtrand=0 $
Np_r54 pr52 g5 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_r55 xr5 t270 pr52 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_r55 xr5 t90 nr52 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_r54 nr52 g5 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xr5 xr5 vss {cwire*cfac}
Cw_g5 g5 vss {cwire*cfac}
Cw_pr51 pr51 vss {cwire*cfac}
Cw_nr51 nr51 vss {cwire*cfac}
Cw_pr52 pr52 vss {cwire*cfac}
Cw_nr52 nr52 vss {cwire*cfac}
* r6: open while t315 is high
Np_r61 pr61 f6 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_r62 xr6 t135 pr61 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_r62 xr6 t315 nr61 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_r61 nr61 f6 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_r63 g6 xr6 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0 $ output inverter: drives a 36-fin branch at FO 4.5
Nn_r63 g6 xr6 vss vss nmos_slvt l=20n nfin=4 delvtrand=0 $
Np_r64 pr62 g6 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_r65 xr6 t315 pr62 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_r65 xr6 t135 nr62 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_r64 nr62 g6 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xr6 xr6 vss {cwire*cfac}
Cw_g6 g6 vss {cwire*cfac}
Cw_pr61 pr61 vss {cwire*cfac}
Cw_nr61 nr61 vss {cwire*cfac}
Cw_pr62 pr62 vss {cwire*cfac}
Cw_nr62 nr62 vss {cwire*cfac}
* r7: open while t315 is high
Np_r71 pr71 f7 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail; p = n as tx_mux4 (tables)
Np_r72 xr7 t135 pr71 vdd pmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_r72 xr7 t315 nr71 vss nmos_slvt l=20n nfin=2 delvtrand=0 $ clock device at the storage node
Nn_r71 nr71 f7 vss vss nmos_slvt l=20n nfin=2 delvtrand=0 $ input tristate, data device at the rail
Np_r73 g7 xr7 vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0 $ output inverter: drives a 36-fin branch at FO 4.5
Nn_r73 g7 xr7 vss vss nmos_slvt l=20n nfin=4 delvtrand=0 $
Np_r74 pr72 g7 vdd vdd pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper tristate, on only while opaque: minimum size
Np_r75 xr7 t315 pr72 vdd pmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_r75 xr7 t135 nr72 vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Nn_r74 nr72 g7 vss vss nmos_slvt l=20n nfin=1 delvtrand=0 $
Cw_xr7 xr7 vss {cwire*cfac}
Cw_g7 g7 vss {cwire*cfac}
Cw_pr71 pr71 vss {cwire*cfac}
Cw_nr71 nr71 vss {cwire*cfac}
Cw_pr72 pr72 vss {cwire*cfac}
Cw_nr72 nr72 vss {cwire*cfac}

* OUTPUT BRANCHES
* Each stack has the data at the rail, then the opening clock, then the closing clock at qb. Slot k opens
* on t(p) rising and closes on t(p + 225) falling, 62.5 ps later, so the phase spacing alone sets its
* width. The p stacks take the complements t(p + 180) and t(p + 45).
* branch 0: f0 in 375..437.5 ps after the launching t0 edge
Nn_b0c qb t135 nb01 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ closing clock at qb: it alone ends the slot; 16 fins settle qb inside a slot beside 288 fins of drains
Nn_b0o nb01 t270 nb02 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ opening clock; equal fins down the stack
Nn_b0d nb02 f0 vss vss nmos_slvt l=20n nfin=16 delvtrand=0 $ data at the rail: settled before the slot opens
Np_b0c qb t315 pb01 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ closing clock (complement phase); p 20 : n 16 for equal edges, 1.25 between the tt and ss current ratios (tables)
Np_b0o pb01 t90 pb02 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ opening clock (complement phase)
Np_b0d pb02 f0 vdd vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ data at the rail
Cw_nb01 nb01 vss {cwire*cfac}
Cw_nb02 nb02 vss {cwire*cfac}
Cw_pb01 pb01 vss {cwire*cfac}
Cw_pb02 pb02 vss {cwire*cfac}
* branch 1: f1 in 437.5..500 ps after the launching t0 edge
Nn_b1c qb t180 nb11 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ closing clock at qb: it alone ends the slot; 16 fins settle qb inside a slot beside 288 fins of drains
Nn_b1o nb11 t315 nb12 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ opening clock; equal fins down the stack
Nn_b1d nb12 f1 vss vss nmos_slvt l=20n nfin=16 delvtrand=0 $ data at the rail: settled before the slot opens
Np_b1c qb t0 pb11 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ closing clock (complement phase); p 20 : n 16 for equal edges, 1.25 between the tt and ss current ratios (tables)
Np_b1o pb11 t135 pb12 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ opening clock (complement phase)
Np_b1d pb12 f1 vdd vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ data at the rail
Cw_nb11 nb11 vss {cwire*cfac}
Cw_nb12 nb12 vss {cwire*cfac}
Cw_pb11 pb11 vss {cwire*cfac}
Cw_pb12 pb12 vss {cwire*cfac}
* branch 2: f2 in 500..562.5 ps after the launching t0 edge
Nn_b2c qb t225 nb21 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ closing clock at qb: it alone ends the slot; 16 fins settle qb inside a slot beside 288 fins of drains
Nn_b2o nb21 t0 nb22 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ opening clock; equal fins down the stack
Nn_b2d nb22 f2 vss vss nmos_slvt l=20n nfin=16 delvtrand=0 $ data at the rail: settled before the slot opens
Np_b2c qb t45 pb21 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ closing clock (complement phase); p 20 : n 16 for equal edges, 1.25 between the tt and ss current ratios (tables)
Np_b2o pb21 t180 pb22 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ opening clock (complement phase)
Np_b2d pb22 f2 vdd vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ data at the rail
Cw_nb21 nb21 vss {cwire*cfac}
Cw_nb22 nb22 vss {cwire*cfac}
Cw_pb21 pb21 vss {cwire*cfac}
Cw_pb22 pb22 vss {cwire*cfac}
* branch 3: f3 in 562.5..625 ps after the launching t0 edge
Nn_b3c qb t270 nb31 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ closing clock at qb: it alone ends the slot; 16 fins settle qb inside a slot beside 288 fins of drains
Nn_b3o nb31 t45 nb32 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ opening clock; equal fins down the stack
Nn_b3d nb32 f3 vss vss nmos_slvt l=20n nfin=16 delvtrand=0 $ data at the rail: settled before the slot opens
Np_b3c qb t90 pb31 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ closing clock (complement phase); p 20 : n 16 for equal edges, 1.25 between the tt and ss current ratios (tables)
Np_b3o pb31 t225 pb32 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ opening clock (complement phase)
Np_b3d pb32 f3 vdd vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ data at the rail
Cw_nb31 nb31 vss {cwire*cfac}
Cw_nb32 nb32 vss {cwire*cfac}
Cw_pb31 pb31 vss {cwire*cfac}
Cw_pb32 pb32 vss {cwire*cfac}
* branch 4: g4 in 625..687.5 ps after the launching t0 edge
Nn_b4c qb t315 nb41 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ closing clock at qb: it alone ends the slot; 16 fins settle qb inside a slot beside 288 fins of drains
Nn_b4o nb41 t90 nb42 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ opening clock; equal fins down the stack
Nn_b4d nb42 g4 vss vss nmos_slvt l=20n nfin=16 delvtrand=0 $ data at the rail: settled before the slot opens
Np_b4c qb t135 pb41 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ closing clock (complement phase); p 20 : n 16 for equal edges, 1.25 between the tt and ss current ratios (tables)
Np_b4o pb41 t270 pb42 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ opening clock (complement phase)
Np_b4d pb42 g4 vdd vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ data at the rail
Cw_nb41 nb41 vss {cwire*cfac}
Cw_nb42 nb42 vss {cwire*cfac}
Cw_pb41 pb41 vss {cwire*cfac}
Cw_pb42 pb42 vss {cwire*cfac}
* branch 5: g5 in 687.5..750 ps after the launching t0 edge
Nn_b5c qb t0 nb51 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ closing clock at qb: it alone ends the slot; 16 fins settle qb inside a slot beside 288 fins of drains
Nn_b5o nb51 t135 nb52 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ opening clock; equal fins down the stack
Nn_b5d nb52 g5 vss vss nmos_slvt l=20n nfin=16 delvtrand=0 $ data at the rail: settled before the slot opens
Np_b5c qb t180 pb51 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ closing clock (complement phase); p 20 : n 16 for equal edges, 1.25 between the tt and ss current ratios (tables)
Np_b5o pb51 t315 pb52 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ opening clock (complement phase)
Np_b5d pb52 g5 vdd vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ data at the rail
Cw_nb51 nb51 vss {cwire*cfac}
Cw_nb52 nb52 vss {cwire*cfac}
Cw_pb51 pb51 vss {cwire*cfac}
Cw_pb52 pb52 vss {cwire*cfac}
* branch 6: g6 in 750..812.5 ps after the launching t0 edge
Nn_b6c qb t45 nb61 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ closing clock at qb: it alone ends the slot; 16 fins settle qb inside a slot beside 288 fins of drains
Nn_b6o nb61 t180 nb62 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ opening clock; equal fins down the stack
Nn_b6d nb62 g6 vss vss nmos_slvt l=20n nfin=16 delvtrand=0 $ data at the rail: settled before the slot opens
Np_b6c qb t225 pb61 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ closing clock (complement phase); p 20 : n 16 for equal edges, 1.25 between the tt and ss current ratios (tables)
Np_b6o pb61 t0 pb62 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ opening clock (complement phase)
Np_b6d pb62 g6 vdd vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ data at the rail
Cw_nb61 nb61 vss {cwire*cfac}
Cw_nb62 nb62 vss {cwire*cfac}
Cw_pb61 pb61 vss {cwire*cfac}
Cw_pb62 pb62 vss {cwire*cfac}
* branch 7: g7 in 812.5..875 ps after the launching t0 edge
Nn_b7c qb t90 nb71 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ closing clock at qb: it alone ends the slot; 16 fins settle qb inside a slot beside 288 fins of drains
Nn_b7o nb71 t225 nb72 vss nmos_slvt l=20n nfin=16 delvtrand=0 $ opening clock; equal fins down the stack
Nn_b7d nb72 g7 vss vss nmos_slvt l=20n nfin=16 delvtrand=0 $ data at the rail: settled before the slot opens
Np_b7c qb t270 pb71 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ closing clock (complement phase); p 20 : n 16 for equal edges, 1.25 between the tt and ss current ratios (tables)
Np_b7o pb71 t45 pb72 vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ opening clock (complement phase)
Np_b7d pb72 g7 vdd vdd pmos_slvt l=20n nfin=20 delvtrand=0 $ data at the rail
Cw_nb71 nb71 vss {cwire*cfac}
Cw_nb72 nb72 vss {cwire*cfac}
Cw_pb71 pb71 vss {cwire*cfac}
Cw_pb72 pb72 vss {cwire*cfac}

* OUTPUT INVERTER
Np_o q qb vdd vdd pmos_slvt l=20n nfin=8 delvtrand=0 $ drives the 20-fin input of tx_sst at FO 1.25; p = n, balanced (tables)
Nn_o q qb vss vss nmos_slvt l=20n nfin=8 delvtrand=0 $ 16 fins on qb beside 288 fins of branch drains
Cw_qb qb vss {cwire*cfac}
Cw_q q vss {cwire*cfac}

* PHASE LOAD BALANCE
* Every phase carries 72 fins of branch gate. The latches add 48 fins to t0 and t180, 6 to t90, t135, t270
* and t315 and none to t45 and t225; dummy inverters make up the difference at tx_mux4's ratio of 17
* dummy fins for 24 latch clock fins. The dummies take no delvtrand, because an offset moves only their
* own unused outputs.
Nn_dk45 dk45 t45 vss vss nmos_slvt l=20n nfin=16 $ dummy gate load, t45
Np_dk45 dk45 t45 vdd vdd pmos_slvt l=20n nfin=18 $ dummy gate load, t45
Nn_dk225 dk225 t225 vss vss nmos_slvt l=20n nfin=16 $ dummy gate load, t225
Np_dk225 dk225 t225 vdd vdd pmos_slvt l=20n nfin=18 $ dummy gate load, t225
Nn_dk90 dk90 t90 vss vss nmos_slvt l=20n nfin=14 $ dummy gate load, t90
Np_dk90 dk90 t90 vdd vdd pmos_slvt l=20n nfin=16 $ dummy gate load, t90
Nn_dk270 dk270 t270 vss vss nmos_slvt l=20n nfin=14 $ dummy gate load, t270
Np_dk270 dk270 t270 vdd vdd pmos_slvt l=20n nfin=16 $ dummy gate load, t270
Nn_dk135 dk135 t135 vss vss nmos_slvt l=20n nfin=14 $ dummy gate load, t135
Np_dk135 dk135 t135 vdd vdd pmos_slvt l=20n nfin=16 $ dummy gate load, t135
Nn_dk315 dk315 t315 vss vss nmos_slvt l=20n nfin=14 $ dummy gate load, t315
Np_dk315 dk315 t315 vdd vdd pmos_slvt l=20n nfin=16 $ dummy gate load, t315
Cw_dk45 dk45 vss {cwire*cfac}
Cw_dk225 dk225 vss {cwire*cfac}
Cw_dk90 dk90 vss {cwire*cfac}
Cw_dk270 dk270 vss {cwire*cfac}
Cw_dk135 dk135 vss {cwire*cfac}
Cw_dk315 dk315 vss {cwire*cfac}
.ends tx_ser8
