.subckt clk_path inp inn vbn ibd rst c0 c1 c2 c3 c4 c5 p0 p90 p180 p270 vdd vss
Xrx inp inn vbn ck ckb vdd vss ck_rx
Xdl ck ckb ibd c0 c1 c2 c3 c4 c5 dk dkb vdd vss ck_dly
Xdv dk dkb rst p0 p90 p180 p270 vdd vss ck_div
.ends clk_path

.subckt ck_root a vdd vss
* The logic's clock-tree root on one RX phase: BUFx8_ASAP7_75t_SL, the root buffer the flow places on
* every phase port, at the kit cell's own fin counts, so the phase sees its gate and Miller load.
Nn1 y a vss vss nmos_slvt l=20n nfin=4                 $ input stage: two 2-fin devices each way in the cell
Np1 y a vdd vdd pmos_slvt l=20n nfin=4
Nn2 z y vss vss nmos_slvt l=20n nfin=24                $ output stage: eight 3-fin devices each way
Np2 z y vdd vdd pmos_slvt l=20n nfin=24
Cw_y y vss {cwire*cfac}
Cw_z z vss {cwire*cfac}
.ends ck_root
