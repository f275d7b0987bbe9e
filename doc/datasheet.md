# dahchord datasheet

dahchord is a CNRZ-5 chord-coded die-to-die slice on ASAP7. Six wires carry five bits per unit interval
at 8 GBd (40 Gb/s), with a differential 4 GHz forwarded clock on two more wires, over a 24 mm route of
eight coupled 50 Ω microstrips. Each five bits map to one of 32 balanced codewords with wire levels ±1
and ±⅓, sent by a four-level 75 Ω SST driver. The receiver terminates each wire in 50 Ω to vdd/2 and
forms the five subchannels with multi-input comparators (MICs), which twenty StrongARM samplers decide on
four 2 GHz phases made from the forwarded clock.

Every figure below names the run that made it. Unless it says *model* or *logic*, it comes from
transistor netlists (schematic, wire loads of 0.30 fF on every local net, the layout stand-in); no layout
is extracted. Corners: tt 0.7 V 25 °C; ss 0.665 V 100 °C, R +15 %, C +10 %; ff 0.735 V 0 °C,
R −15 %, C −10 %. Mismatch is seed 1 of `dahchord.mismatch` (10 mV σ a pair, 7.07 mV a device) in the
`blocks` and `lane` benches, and none in the block benches unless stated.

## Transmitter

The driver (`tx_sst`) has legs A (112.5 Ω) and B (225 Ω), each made of `tx_slice` cells (an ideal
resistor with its own switch and gate). One 6-bit pull-up code and one pull-down code serve both legs of
all eight drivers. `tx_cal` calibrates them against a 75 Ω reference resistor: the pull-up replica
against Rref, then a calibrated pull-up copy against the pull-down replica, each compared with vdd/2 by
a chopped StrongARM. Each search runs twice with the chop polarity held, and the two codes are averaged.

| Parameter | Condition | tt | ss | ff | Unit | Run |
|---|---|---|---|---|---|---|
| Z at code 0, highest level | | 113.2 | 134.6 | 95.2 | Ω | `signoff sim signoff/lane.toml tx_sst_z --corner C` |
| Z at code 63, lowest level | | 50.9 | 59.9 | 42.7 | Ω | tx_sst_z |
| Z at code 32 (reset code), four levels | | 69.7–70.1 | 82.1–83.4 | 58.4–58.9 | Ω | tx_sst_z |
| Largest / smallest code step | | 1.93 / 0.88 | 1.93 / 0.87 | 1.93 / 0.88 | % | tx_sst_z |
| Trim span Z(0)/Z(63) | | 2.21 | 2.22 | 2.21 | | tx_sst_z |
| Levels +1, +⅓, −⅓, −1 | code 32, 50 Ω to vtt | 146.4 / 48.9 / −48.8 / −146.3 | 136.3 / 45.1 / −46.0 / −136.7 | 154.8 / 52.1 / −51.0 / −154.3 | mV | tx_sst |
| Pad edge 20–80 %, rise / fall | | 10.8 / 11.4 | 13.5 / 14.6 | 9.1 / 9.5 | ps | tx_sst |
| Driver static power at +1 | code 32 | 2054 | 1587 | 2683 | µW | tx_sst |
| Pre-driver and switching power | random data | 168 | 151 | 204 | µW | tx_sst |
| Mux latency / window skew | | 395.7 / 0.24 | 402.2 / 0.24 | 392.3 / 0.25 | ps | tx_mux4 |
| Slot order, data 40–200 ps after ck0 | worst margin | 31.5 | 24.5 | 35.4 | ps | tx_wire_r6 |
| Calibrated codes pu / pd | seed 1 | 26 / 26 | 41 / 41 | 14 / 15 | | tx_cal_search |
| Z after calibration, four levels | seed 1 | 75.06–75.46 | 74.15–75.31 | 73.84–74.46 | Ω | tx_cal_search |
| Z after calibration, forced comparator offset ±10, ±20, ±30 mV | | | 74.15–75.58 | 73.84–76.17 | Ω | `make tx-cal` |
| Drift of Z calibrated at 0 °C, measured at 100 °C | ss | | +2.0 to +2.7 | | % | tx_drift |

With Rref = 150 Ω the pull-up search pins at code 0 and raises the flag at tt, ss and ff (tx_cal_rref150).

## Receiver

| Parameter | Condition | tt | ss | ff | Unit | Run |
|---|---|---|---|---|---|---|
| MIC gain, ab and mean / avg | at vtt | 2.12 / 2.63 | 1.80 / 2.23 | 2.31 / 2.86 | V/V | rx_mic_ab, rx_mic_avg, rx_mic_mean |
| MIC worst gain ab / avg / mean | vtt ± 100 mV, codeword classes | 1.88 / 1.90 / 1.90 | 1.62 / 1.60 / 1.62 | 2.06 / 2.06 / 2.07 | V/V | same |
| MIC output common-mode shift ab / avg / mean | vtt ± 100 mV | 11.2 / 14.4 / 11.2 | 9.9 / 12.8 / 9.9 | 10.8 / 13.9 / 10.8 | mV | same |
| MIC −3 dB bandwidth ab / avg | | 15.1 / 10.9 | 15.9 / 10.8 | 16.2 / 12.0 | GHz | same |
| Return loss, worst wire, DC–4 GHz | pad, termination, MIC gates | 17.32 | 15.38 | 16.96 | dB | rx_rl |
| Capacitance beyond the pad | | 32.2 | 29.3 | 34.2 | fF | rx_rl |
| Sampler clock-to-q at 1 / 10 / 100 mV | | 39.1 / 34.1 / 30.5 | 53.3 / 46.1 / 41.0 | 31.1 / 27.2 / 24.3 | ps | rx_sa |
| Sampler trim largest step / smallest range | MIC output common mode ± 30 mV | 2.29 / 112.5 | 2.10 / 106.7 | 2.32 / 118.1 | mV | rx_sa_trim |
| Sampler sampling instant / aperture | | 3.30 / 8.98 | 4.16 / 9.38 | 2.44 / 8.59 | ps | rx_sa_aperture |
| Offset σ at the sampler input (MIC and sampler) | seeds 1–5, 100 offsets | | 22.2 | 26.2 | mV | `make rx-seeds` |
| Trim range in σ / residual after trim | seeds 1–5 | | 4.8 / 1.90 | 4.5 / 2.13 | σ / mV | `make rx-seeds` |
| Pin common mode in offset calibration (+⅓ on all wires) | vtt through 0.5 Ω | +48.3 | +49.7 | +46.0 | mV | rx fit runs |
| MIC output limit, SC0 / SC1 / SC2 / SC3 / SC4 | soft limiter fitted to DC codeword sweeps, seed 1 | 227 / 226 / 271 / 269 / 210 | 209 / 210 / 252 / 256 / 170 | 253 / 251 / 292 / 290 / 226 | mV | rx fit runs (`rx_mic_dc`) |
| MIC output at full codeword swing against the small-signal gain | SC0–SC1 / SC2–SC3 / SC4 | | 0.78–0.88 / 0.56–0.81 / 0.70–0.91 | | | rx fit runs (`rx_mic_dc`) |

The MICs compress at the lane's full swing, most of all the avg MIC of SC2 and SC3, so the model takes
each comparator output through a soft limiter y = x/(1 + |x/ys|^p)^(1/p), fitted at each corner from
DC sweeps of the receive side along 16 codeword pairs to ±1.25 outer levels (p between 2.7 and 3.5).

## Clock path

The forwarded clock is coupled through 20 fF into a self-biased inverter on each wire (`ck_rx`), delayed
by a 6-bit switched-load line (`ck_dly`) and divided by two into four phases (`ck_div`), whose latches
have nonoverlapping feet so that the divider never runs as a ring.

| Parameter | Condition | ss | ff | Unit | Run |
|---|---|---|---|---|---|
| ck_rx duty error | ±10 mV offset, ±30 mV common mode | 0.30 | 0.38 | % | ck_rx |
| Worst phase error, four phases | seed 1, codes 0 / 32 / 63 | 3.37 / 2.02 / 2.54 | 1.63 / 0.68 / 2.98 | ps | `make clk-seeds` |
| Worst phase error | seeds 2–5, codes 0 / 32 / 63 | 0.97–4.98 / 2.84–6.43 / 7.71–20.96 | 2.26–5.54 / 0.97–7.96 / 5.98–17.08 | ps | `make clk-seeds` (1 GΩ shunt) |
| p0 duty | | 46.2–46.7 | 48.1–48.3 | % | `make clk-seeds` |
| rx_bias settling, vbn within 1 % | from supply-up | 15.1 | 7.9 | ns | `make clk-powerup` |
| Periods from reset release to p0 at 500 ps | 0 and 100 °C | ≤ 1 | ≤ 1 | | `make clk-powerup` |
| Delay-line range / largest step / DNL | one run a code | 286.3 / 6.23 / 0.37 | | ps / ps / LSB | `make clk-delayline` (before the scan) |
| Delay-line range / largest / smallest step / DNL | ss 0 °C | 288.6 / 6.62 / 3.73 / 0.44 | | ps / ps / ps / LSB | `make clk-crossed-dl` |
| Delay-line range / largest / smallest step / DNL | ff 100 °C | | 174.9 / 3.91 / 0.81 / 0.71 | ps / ps / ps / LSB | `make clk-crossed-dl` |
| Delay-line range / largest / smallest step / DNL | ff 0.665 V 100 °C | | 181.3 / 3.82 / 1.15 / 0.60 | ps / ps / ps / LSB | `make clk-crossed-dl` |
| Delay-line range / largest / smallest step / DNL | R −15 %, C −10 % | 202.2 / 4.49 / 2.29 / 0.40 | | ps / ps / ps / LSB | `make clk-crossed-dl` |
| Delay-line range / largest / smallest step / DNL | R +15 %, C +10 % | | 273.6 / 6.45 / 0.52 / 0.88 | ps / ps / ps / LSB | `make clk-crossed-dl` (stitched scan) |
| p0 delay drift, 0 to 100 °C | trained code (ss 16, ff 15), seed 1 | +12.85 | +7.64 | ps | `make clk-drift` |
| Phase offset drift, 0 to 100 °C | same | 1.19 | 0.22 | ps | `make clk-drift` |

The blocks bench and the sweeps scan the delay line in runs side by side (two runs a corner for the
figures here, four since), each code held three input periods. At tt the two-run scan reads
227.24 / 5.14 / 1.96 ps for range, largest and smallest step against 225.34 / 5.08 / 1.95 ps from one run a code, because the delay creeps by about
0.03 ps a code over a 24 ns scan. Adjacent runs share a code and are stitched there, so that no step
is taken across runs: unstitched, the step from code 31 to 32 read 0.02 ps at ff with R +15 % and
C +10 % because the creep starts afresh in the second run. The crossed corners met the locked bars of
range, step and monotonicity. At ss 0 °C the operating point at code 0 needs a 1 GΩ shunt on every node
(10 GΩ failed), and `signoff run signoff/crossed.toml` keeps that case as a row.

The sampling instant moves by at most 12.9 ps (0.10 UI) over the whole temperature range at the trained
code, against a model margin at ss of 0.707 UI (about ±44 ps around the trained point), so the link needs
no retraining for temperature; the driver impedance drift over the same swing (+2.0 to +2.7 % at ss) is
taken out by the background calibration's one-LSB steps (tx_drift).

The phase error over seeds 2 to 5 misses the plan's 4 ps budget (design review L1); it grows with the
delay code, and mismatch in the delay line alone gives 6.1 ps at ss, code 63, seed 1.

## Register map

| Address | Name | Contents |
|---|---|---|
| 0 | CONTROL | bit 0 loopback, 1 hold, 2 background recalibration (reset 1), 3 checker on, 4 checker PRBS31, 7:5 mission source (0 training, 1 PRBS7, 2 PRBS31, 3 core, 4 +⅓), 8 force source, 9 8 GBd (reads 1) |
| 1 | STEP | write 1: bit 0 step, bit 1 relock, bit 2 calibration search now |
| 2 | DRV_OVR | bit 0 enable, 13:8 pu, 21:16 pd |
| 3 | CODE_OVR | bit 0 enable, 13:8 delay code |
| 4 | LEG_OVR | bit 0 enable, 13:8 leg A of w0..w5, 21:16 leg B |
| 5 | TRAIN_CFG | 5:0 minimum end run (12), 31:16 training time-out in words (8192) |
| 6 | RECAL_CFG | 15:0 search interval in words (16384), 31:16 words per LSB step (64) |
| 7 | STATUS | 3:0 state (0 bias, 1 release, 2 cal, 3 offset, 4 train, 5 re-centre, 6 mission, 7 fail, 8 held), 8:4 done flags, 9 failed, 10 time-out, 11 cal pinned, 12 trim saturated, 13 no window, 14 no lock, 15 FIFO error, 19:16 failing state, 20 checker locked, 21 cal busy, 22 train busy |
| 8 | CODES | 5:0 pu, 13:8 pd, 21:16 delay code, 27:24 slip |
| 9 | SATURATED | 19:0 sampler mask |
| 10 | CHECKED_WORDS | words compared by the checker |
| 16–35 | ERRORS | one counter a sampler |
| 48–67 | TRIMS | one trim code a sampler |

## Training

After RX supply-up the sequencer waits 32 ns for the bias (rx_bias settles in 15.1 ns at ss), releases
`ck_div` with the delay code held at 0, and releases the RX-domain reset 16 ns later through two flops on
p0. It then calibrates the driver, sets each sampler's trim to its 50 % toggle point at the
zero-differential pattern (+⅓ on all six wires), sweeps the delay code from 0 to 63 with word lock tried
at all 16 slips at each code, and takes the centre of the longest passing run. Each state has a
time-out, and a failure sets a flag naming its cause (calibration pinned, trim saturated, no window, no
lock). Calibration plus training takes 1,759 word clocks on the model at tt, ss and ff (logic, `python3
-m dahchord.benches.train`), against the stretch target of 20,000.

Two dies with their own sequencers train in this order:

1. Release B and hold it; step B through calibration and offset calibration while A, in reset, sends +⅓.
2. Release A and hold it; step A through the same while B, held, sends +⅓.
3. Step both through training, re-centring and mission mode.
4. Select PRBS on both and enable the checkers at least 32 words later.

## Wire loads

ASAP7 draws no analog block, so every row is signed off at twice the estimated wire load (0.30 fF on
every local net). The table in `doc/margins.md` (generated by `python3 -m dahchord.margins`, the last
step of `make margins`) sets each margin at 1x beside 2x at every corner, with the share of its limit
left at 2x. The 1x figures and the 2x `blocks` figures come from `signoff sim signoff/margins.toml
blocks|lane --corner tt_1x,ss_1x,ff_1x` and `signoff sim signoff/lane.toml blocks --corner tt,ss,ff` at
commit c5d3d19; the 2x `lane` figures come from CI's clean-clone run of 134a0d6, whose lane bench and
netlists are the same. Doubling the wire load costs at most 6.0 mV of vertical eye and 0.032 UI of
horizontal eye (ss), 0.133 UI of model margin (ff) and 0.48 ps of delay-line step (ss), and leaves the
DC figures (impedance, inner levels, return loss) where they were. Under a fifth of the limit left at
2x: return loss at ss (15.38 against 14 dB), the clock path's phase error at ss against the plan's 4 ps
budget (3.31 ps), and the calibrated impedance against the band's edges (8 to 11 %, set by calibration,
not by wire load). None of them moves with the wire load by more than 0.44 ps, so none was re-centred.

## CI cost

CI's clean-clone run of commit 134a0d6 (`bash .ci/run`, 8 cores, empty HOME) took 57.1 minutes of wall
time and 398.7 CPU-minutes (user and system, from `time`). Every bench corner starts together about
1.5 minutes in, after set-up, pytest (349 tests, 28 s) and `signoff run signoff/crossed.toml`; `blocks`
runs at nice 10 so that the lane goes first. The faults run after the rows.

| Bench | Corner | Wall (min) | CPU (min) | Note |
|---|---|---|---|---|
| lane | tt | 36.5 | 51.9 in segments | fits and training 10.5 min wall, then three segments |
| lane | ss | 34.0 | 46.6 in segments | fits and training 10.3 min wall |
| lane | ff | 46.7 | 77.8 in segments | fits and training 11.1 min wall; trapezoidal 2 ps |
| blocks | tt | 46.4 | not printed | nice 10 |
| blocks | ss | 45.8 | not printed | nice 10 |
| blocks | ff | 46.9 | not printed | nice 10 |
| logic | none | 11.0 | 5.5 | |
| faults: fault-logic, fault-model-row | tt, ss | 8.7 together | not printed | logic bench; blocks at ss |

The segment CPU figures were measured with every bench corner sharing the cores (up to 33 runnable
processes on 8 cores); an earlier tt lane run alone took 4.45 CPU s a bit against 4.90 here. The blocks
bench and the faults do not print their own CPU. Since that run the delay line is scanned in four runs
instead of two and the MIC DC sweeps run beside the MIC gain run, which shortens each blocks corner's
wall time (not yet measured in CI). A 2-core machine would need about 200 minutes for the same CPU, so
`ci-two-cores` stays on the pending list.
