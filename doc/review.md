# Design review: findings, the test or run that covers each, and its status

The design review of the architecture (one round, before any circuit) raised fourteen findings, R1 to
R14. This table names, for each, the test or run that covers it in this project and where it stands.
Status words: **run** (the test or run exists and its result is given), **open** (the part is built but
the finding's test is not yet passing or not yet written), **planned** (the part it guards is not built
yet; the finding's rule is in the part's description and the part is on the pending list).
The second review's cases are in the companion document "Second design review: cases and their status".

| id | finding (short) | test or run | status |
|---|---|---|---|
| R1 | RX word boundary is latency mod 16 UI; self-seeding checkers miss slips and SC2/SC3 swaps | cocotb on the model: divide-by-4 start states x latencies 0..15 UI; planted SC2/SC3 swap (the logic fault) | planned: logic not built (pending `logic`, `fault-logic`). The lane bench already compares all five subchannels with one common latency. |
| R2 | delay-line range of one UI at ff splits the pass window; inverter delays break the ss step | `ck_dly` bench (benches/ck_dly.sp) through the `blocks` bench: range at ff, largest step at ss, ss/ff ratio; cocotb training centre | run, partly: `blocks` prints range and steps at every corner (figures in the README's table, run `signoff run`); the ss/ff ratio of the delay per code and the training centre (cocotb) are not run yet. The stage current is rx_bias's V/R copy (R-C tracking). Logic part planned. |
| R3 | +-60 mV trim is 2.7 sigma; eye-edge centring finds no edge | `rx_sa` trim sweep (benches/rx_sa_trim.sp) at tt/ss/ff: largest step, smallest span; cocotb saturated-trim flag; lane residual print | run: benches/rx_sa_trim.sp on 38 of 128 codes at input common mode 0.45 V (signoff sim signoff/lane.toml rx_sa_trim --corner tt/ss/ff): largest step 2.10 / 1.93 / 2.28 mV, range -128/+130, -117/+119, -139/+141 mV (tt/ss/ff), monotonic; at 0.55 V (ss) the range is -100.3/+101.6 mV, at 0.40 V (ff) the step 2.44 mV, just inside. All 128 codes, the fail flag (cocotb) and the residual print are not run yet. |
| R4 | mismatch drawn in netlist order differs between decks | pytest: one instance has the same `delvtrand` in the blocks and lane netlists; lane residual-offset print | planned: `dahchord.mismatch` not built (pending `mismatch`); every matched pair already takes a `delvtrand` parameter, 0 for now |
| R5 | sampler output changes inside the p0 retiming window | `rx_sa` clock-to-q at 1, 10, 100 mV (benches/rx_sa.sp) at tt/ss/ff; cocotb retimer with clock-to-q 30..130 ps | run: benches/rx_sa.sp at tt/ss/ff, clock-to-q (slower edge) 34.7/46.6/28.2 ps at 1 mV, 30.5/40.6/24.9 ps at 10 mV, 27.4/36.2/22.3 ps at 100 mV; the fastest edge is 21 ps at ff, so the retimer bench must draw clock-to-q from 20 ps (not 30) to 130 ps. The retimer (cocotb) is planned with the logic. |
| R6 | TX mux captures race the RTL launch on ck0 | tx_wire deck (benches/tx_wire_r6.sp) with d0..d3 40..200 ps after ck0: UI order at the pad | run: benches/tx_wire_r6.sp with d0..d3 arriving 40, 100 and 200 ps after ck0 at tt/ss/ff: slot order at the pad equal to the sent order in every case; worst timing margin 35.9/31.6/38.2 ps. |
| R7 | divide-by-2 turns duty error into quadrature error | clock path at ss, seeds 1..5, driven by the channel's clock-pair waveform; model margin with and without phase offsets | run, partly: benches/clk_path.sp at code 32 with no mismatch: with rx_bias at tt, worst phase error 0.21 ps, p0 duty 47.7 %; with the earlier stand-in bias (before ck_rx and ck_dly were resized for rx_bias) ss/ff gave 0.68/0.07 ps; benches/ck_rx.sp with +-10 mV pair offset (stand-in bias): duty 49.51..49.99 % (the ff -10 mV case 0.03 % outside +-0.5 %); not re-run on rx_bias. Seeds 1..5 with the channel's clock waveform and the model margin with phase offsets are not run (pending `mismatch`, `model`). |
| R8 | MIC gain and output common mode follow the input common mode | `rx_mic_ab`/`rx_mic_avg` benches at ss and ff with s2+s4 in {-2, 0, 2}; lane eye per subchannel | run: benches/rx_mic_ab.sp, rx_mic_avg.sp, rx_mic_mean.sp at tt/ss/ff over input common modes vtt +-100 mV and codeword classes s2+s4 in {-2, 0, 2}: worst gain 2.00/1.75/2.15 (ab), 1.82/1.57/1.93 (avg), 1.98/1.73/2.12 (mean), output common-mode shift at most 20.6 mV. The lane prints the eye of each subchannel. |
| R9 | CI time over the limit if serial | the lane's CPU seconds per UI (printed by the lane bench) and CI's wall time | open: the lane bench prints `cpu_s_per_ui`; its 152-UI main run took 19.4 / 18.1 / 21.5 CPU s a UI (tt/ss/ff; `signoff sim signoff/lane.toml lane --corner C`, the three corners side by side), about 46 to 55 CPU-minutes, and a whole lane corner about an hour with its short timing run and clock-path runs: some eight times the architecture's 8 CPU-minutes (about 57 ms a Newton iteration for some 5,400 BSIM-CMG devices). signoff runs the corners side by side, so CI's wall time is set by the slowest lane corner: a whole `bash .ci/run` on a clean clone with an empty HOME took 4,420 s (74 min) wall on this 8-core machine, 4,362 s of it in signoff's spec check, with the main runs at 17.9 / 17.3 / 20.5 CPU s a UI (tt/ss/ff). That is inside the 120-minute limit but over the architecture's 30 minutes. The lane must shrink (mux and driver device counts) or run faster. |
| R10 | switch-only trim can't remove the resistor spread | `tx_sst_z` bench through `blocks`: Z at codes 0, 32, 63 at every corner | run: benches/tx_sst_z.sp (and the `blocks` bench at every corner): Z at code 32 74.9-77.5 / 91.6-96.1 / 61.9-64.0 ohm (tt/ss/ff), code 0 121.6-125.4 / 149.8-155.2 / 100.3-103.6 ohm, code 63 54.5-56.5 / 66.4-70.3 / 45.1-46.7 ohm; step at most 1.97 %, span 2.22-2.24x; the 75 ohm code at 32/51/17 (pull-up), inside 4..59 at every corner. The calibration (tx_cal) that must land there is planned. |
| R11 | cal comparator offset moves the code; one Rref can't calibrate the pull-down | `tx_cal` block runs at ss and ff with forced comparator offsets; Rref = 150 ohm raises the flag | planned: `tx_cal` and `cal` not built (pending `tx_cal`, `logic`) |
| R12 | a 1e-12 statistical eye is smaller than a noiseless 127-UI transistor eye | `lane` prints both eyes and the sequence length; pytest on the agreement figure's definition | planned: the model is not built (pending `model`, row `model_agreement`) |
| R13 | a held divider stops p0, so synchronous RX resets never act | Icarus reset test with the divider released last | planned: logic not built (pending `logic`) |
| R14 | energy leaves out the TX phases' charging power | the lane bench feeds phases and data through kit cells on the TX supply and prints each supply's share | run: the lane bench feeds the four TX phases through kit INVx13 cells and the 48 data bits through kit INVx2 cells, all on the TX supply, and prints each supply's power: TX 11.56 / 8.94 / 14.87 mW, RX 0.75 / 0.59 / 0.98 mW, clock 0.47 / 0.34 / 0.50 mW, vtt 0.05 / 0.07 / 0.06 mW; 0.321 / 0.249 / 0.410 pJ a bit (tt/ss/ff, `signoff sim signoff/lane.toml lane --corner C`, transistors). |
