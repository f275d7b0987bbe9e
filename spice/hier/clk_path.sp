.subckt clk_path inp inn vbn ibd rst c0 c1 c2 c3 c4 c5 p0 p90 p180 p270 vdd vss
Xrx inp inn vbn ck ckb vdd vss ck_rx
Xdl ck ckb ibd c0 c1 c2 c3 c4 c5 dk dkb vdd vss ck_dly
Xdv dk dkb rst p0 p90 p180 p270 vdd vss ck_div
.ends clk_path
