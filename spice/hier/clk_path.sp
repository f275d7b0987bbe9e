* clk_path: forwarded-clock path, ckp/ckn wires to the four 2 GHz sampler phases.
*   ck_rx (wire pair to CMOS 4 GHz) -> ck_dly (6-bit delay, code c5..c0) -> ck_div (divide by two,
*   quadrature p0 p90 p180 p270 spaced 125 ps, each buffered for five rx_sa clock pins).
* ports: inp inn   clock wires at the receive pads (vtt +- 100 mV, 4 GHz)
*        vbn ibd   bias from rx_bias (ck_rx tail gate; delay-cell NMOS mirror gate, I = V/R)
*        rst       high holds the divider (p0 rises first on the first rising edge of i after rst falls)
*        c0..c5    delay code, binary, c5 the MSB (static, from the training logic)
*        p0 p90 p180 p270   CMOS 2 GHz phases to the samplers
* The pair offsets of ck_rx come in as subckt parameters (delvtrand per device, default 0).
* Figures (schematic, transistors; benches/clk_path.sp, code 32, no offset, 9 fF per phase):
*   tt: spacings p0->p90->p180->p270->p0 125.22 124.81 125.17 124.84 ps, worst error 0.22 ps, p0 duty 47.7 %
*   ss: spacings 125.68 124.39 125.55 124.50 ps, worst error 0.68 ps, p0 duty 46.5 %
*   ff: spacings 125.07 124.94 125.06 124.95 ps, worst error 0.07 ps, p0 duty 48.4 %
.subckt clk_path inp inn vbn ibd rst c0 c1 c2 c3 c4 c5 p0 p90 p180 p270 vdd vss dvt_p=0 dvt_n=0
Xrx inp inn vbn ck ckb vdd vss ck_rx dvt_p={dvt_p} dvt_n={dvt_n}
Xdl ck ckb ibd c0 c1 c2 c3 c4 c5 dk dkb vdd vss ck_dly
Xdv dk dkb rst p0 p90 p180 p270 vdd vss ck_div
.ends clk_path
