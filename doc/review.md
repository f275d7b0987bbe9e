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
| R2 | delay-line range of one UI at ff splits the pass window; inverter delays break the ss step | `ck_dly` bench (benches/ck_dly.sp) through the `blocks` bench: range at ff, largest step at ss, ss/ff ratio; cocotb training centre | RESULT_R2 |
| R3 | +-60 mV trim is 2.7 sigma; eye-edge centring finds no edge | `rx_sa` trim sweep (benches/rx_sa_trim.sp) at tt/ss/ff: largest step, smallest span; cocotb saturated-trim flag; lane residual print | RESULT_R3 |
| R4 | mismatch drawn in netlist order differs between decks | pytest: one instance has the same `delvtrand` in the blocks and lane netlists; lane residual-offset print | planned: `dahchord.mismatch` not built (pending `mismatch`); every matched pair already takes a `delvtrand` parameter, 0 for now |
| R5 | sampler output changes inside the p0 retiming window | `rx_sa` clock-to-q at 1, 10, 100 mV (benches/rx_sa.sp) at tt/ss/ff; cocotb retimer with clock-to-q 30..130 ps | RESULT_R5 |
| R6 | TX mux captures race the RTL launch on ck0 | tx_wire deck (benches/tx_wire_r6.sp) with d0..d3 40..200 ps after ck0: UI order at the pad | RESULT_R6 |
| R7 | divide-by-2 turns duty error into quadrature error | clock path at ss, seeds 1..5, driven by the channel's clock-pair waveform; model margin with and without phase offsets | RESULT_R7 |
| R8 | MIC gain and output common mode follow the input common mode | `rx_mic_ab`/`rx_mic_avg` benches at ss and ff with s2+s4 in {-2, 0, 2}; lane eye per subchannel | RESULT_R8 |
| R9 | CI time over the limit if serial | the lane's CPU seconds per UI (printed by the lane bench) and CI's wall time | RESULT_R9 |
| R10 | switch-only trim can't remove the resistor spread | `tx_sst_z` bench through `blocks`: Z at codes 0, 32, 63 at every corner | RESULT_R10 |
| R11 | cal comparator offset moves the code; one Rref can't calibrate the pull-down | `tx_cal` block runs at ss and ff with forced comparator offsets; Rref = 150 ohm raises the flag | planned: `tx_cal` and `cal` not built (pending `tx_cal`, `logic`) |
| R12 | a 1e-12 statistical eye is smaller than a noiseless 127-UI transistor eye | `lane` prints both eyes and the sequence length; pytest on the agreement figure's definition | planned: the model is not built (pending `model`, row `model_agreement`) |
| R13 | a held divider stops p0, so synchronous RX resets never act | Icarus reset test with the divider released last | planned: logic not built (pending `logic`) |
| R14 | energy leaves out the TX phases' charging power | the lane bench feeds phases and data through kit cells on the TX supply and prints each supply's share | RESULT_R14 |
