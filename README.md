# dahchord

dahchord is a chord-coded die-to-die transmit-and-receive slice for a chiplet product on an organic
package, designed on the ASAP7 predictive kit (0.7 V ± 5 %, 0 to 100 °C, pre-layout). One group of six
wires carries five bits per unit interval in CNRZ-5 at 8 GBd per wire (40 Gb/s per group), with a
differential 4 GHz forwarded clock on two more wires, over a 24 mm route of eight coupled 50 Ω
microstrips (3 dB loss at 4 GHz, 200 fF of pad and ESD at each end).

A 16 GBd version (80 Gb/s a group on the same wires, route and pads, with a transistor 8:1
serialiser and an eight-phase receive clock) is in design. Its model study has chosen capacitive
source degeneration in its own comparators, and its serialiser, divide-by-4, delay line and
comparators exist as first-cut leaves with block benches at tt (datasheet, 16 GBd version). Its lane,
logic, flow and sign-off configuration are not built yet.

Each group of five bits maps to one of 32 balanced codewords with wire levels ±1 and ±⅓, sent by a
four-level 75 Ω source-series-terminated driver (legs of 112.5 Ω and 225 Ω, both made of trimmed slices)
behind two quarter-rate 4:1 muxes a wire. The receiver terminates each wire in 50 Ω to vdd/2 and forms
the five subchannels with multi-input comparators (weighted differential pairs): w0−w1, w3−w4,
(w0+w1)/2−w2, (w3+w4)/2−w5 and mean(w0,w1,w2)−mean(w3,w4,w5). Twenty StrongARM samplers with 7-bit
offset trim decide them on four 2 GHz phases made from the forwarded clock by a clock receiver, a 6-bit
switched-load delay line and a divide-by-two quadrature generator.

```
 TX data (5 b/UI)                analog, transistors                        channel (model)
 PRBS7 x5 ─▶ codebook ─▶ 16x tx_mux4 ─▶ 8x tx_sst ─▶ pad ═╗ 8 coupled microstrips ╔═ pad ─▶ rx_term (50R to vtt)
             (legs A,B)   ▲ ck0/90/180/270 (2 GHz)         ╚══ 24 mm, 3 dB @ 4 GHz ═╝        │ w0..w5      │ ckp/ckn
                                                                                  5x rx_mic_*        ck_rx
 RX bits ◀──────────────────────── 20x rx_sa (7-bit trim) ◀── p0/p90/p180/p270 ◀ ck_div ◀ ck_dly (6 b) ◀┘
                                   rx_bias (V/R) feeds the MICs, ck_rx and ck_dly
```

## Results

Figures come from transistor netlists (schematic, wire loads of 0.30 fF on every local net as the
layout stand-in; no analog layout is extracted) unless they say model or logic. Every lane figure uses
the codes that the logic found on the fitted model at the same corner (driver calibration, offset
calibration, delay training), with mismatch seed 1 on every matched and timing device. Corners: tt
0.7 V 25 °C; ss 0.665 V 100 °C, R +15 %, C +10 %; ff 0.735 V 0 °C, R −15 %, C −10 %. All figures
below come from the clean-clone `.ci/run` of commit 4707401 (`signoff run signoff/lane.toml`, benches
`lane`, `blocks`, `logic` and `flow`); the datasheet (`doc/datasheet.md`) has every row at each corner, the block
figures, the spread over mismatch seeds, the register map and the model's use on another channel.

| Parameter | Condition | tt | ss | ff | Limit | Source (bench) |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, five subchannels | 127 UI each, one latency for all; at ss 60 UI of worst pattern more | 0 | 0 | 0 | 0 | transistors (lane) |
| Bits compared / codewords sent | | 635 / 32 | 935 / 32 | 635 / 32 | ≥ 635 / 32 | transistors (lane) |
| Vertical eye at the sampler inputs, worst (SC4) | differential, noiseless | 208.0 mV | 170.4 mV | 226.5 mV | ≥ 50 mV at ss | transistors (lane) |
| Horizontal eye, worst | | 0.742 UI | 0.711 UI | 0.758 UI | ≥ 0.55 UI at ss | transistors (lane) |
| Model eye against the transistor eye, worst | model noiseless on the lane's sequence | 8.51 % | 8.17 % | 5.93 % | ≤ 20 % | model and transistors (lane) |
| Trained sampling instant from the transistor eye's centre | mean of the subchannels (their range) | −1.86 ps (−3.91 to 0.00) | −3.81 ps (−5.37 to −2.93) | −1.95 ps (−3.91 to 0.00) | ±8 ps | model and transistors (lane) |
| Trained sampling instant, worst of the twenty samplers | each phase and sampler timed on its own | −5.86 ps | −7.81 ps | −6.84 ps | ±8 ps | model and transistors (lane) |
| Energy per delivered bit | all supplies, vtt, clock, TX phases | 0.340 pJ | 0.305 pJ | 0.381 pJ | ≤ 0.8 pJ (stretch) | transistors (lane) |
| Driver impedance after calibration | four levels | 75.06–75.46 Ω | 74.96–75.58 Ω | 73.84–74.45 Ω | 75 Ω ± 10 % | transistors (blocks) |
| Inner levels after calibration | largest error against ⅓ | | 0.24 % | | ≤ 10 % at ss | transistors (blocks) |
| Model horizontal margin at 1e-12 | trained codes, worst sampler | | 0.732 UI | | ≥ 0.3 UI at ss | model (blocks) |
| Receiver return loss, worst wire | DC–4 GHz, `lb_sw` off on every pin | 16.99 dB | 15.15 dB | 16.70 dB | ≥ 14 dB | transistors (blocks) |
| Delay-line range / largest / smallest step | | – / – / 1.71 ps | – / 5.93 / 3.30 ps | 162.8 / – / 0.57 ps | ≥ 125 ps at ff / ≤ 8 ps at ss / ≥ 0 | transistors (blocks) |
| Delay-line largest / smallest step, seed 1 on the line, its bias and its load | | – / −5.52 ps | 7.25 / −0.91 ps | – / −7.43 ps | ≤ 8 ps at ss / ≥ 0 (pending) | transistors (blocks) |
| Calibration plus training | reset to mission mode | 10,705 | 10,705 | 10,705 | ≤ 20,000 word clocks (stretch) | logic on the model (blocks) |
| Logic bench | 21 cases, two reset tests | 0 failures, 0 unknown outputs | | | 0 | logic (cocotb on Icarus) |
| Logic, routed: setup / hold slack, slow library | 5 % derate, read back | 33.9 / 22.3 ps | | | ≥ 0 | logic (flow) |
| Logic, routed: setup / hold slack, fast library | 5 % derate | 97.3 / 16.8 ps | | | ≥ 0 | logic (flow) |
| Logic, routed: detailed-route violations, power | power at the typical library | 0, 4.80 mW | | | 0 | logic (flow) |
| Logic size | cells after the flow's synthesis | 10,596 | | | | logic (flow) |
| Near-end loopback, PRBS7 through `lb_sw` | 160 bits, `make loopback` | 0 errors | | | | transistors (loopback) |

**Verdict of this version: SIGNOFF OPEN, not signed off.** The clean-clone `.ci/run` of 4707401 ended
in SIGNOFF OPEN: one row is missed and listed on `signoff/pending`, the other 29 rows are met, and the
four faults are caught. `model_timing_worst` (each of the twenty samplers timed against its own eye,
±8 ps) is met at −5.86, −7.81 and −6.84 ps at tt, ss and ff, since the ab and avg comparators carry
1.5 fF and 0.5 fF of delay match so that their eyes centre with SC4's. `dl_monotonic_mismatch` (the
delay line scanned with seed 1 on its own devices) reads −5.52, −0.91 and −7.43 ps, because the binary
line's carries swap loads between stages. We built a unary line that meets it at every corner, but its
ff lane trained too far off, so it is not in the product (datasheet, Clock path). The lane and blocks
benches run their own fits, model and training. That run took 59.6 minutes and 453.4 CPU-minutes on 8
cores; a second run, of 7c7a89e, took 46.9 minutes and 357.3 CPU-minutes with the same figures, so
the first run's machine was slower. The
release, commit 94d3631, ended in SIGNOFF PASS with `--release`. Only SIGNOFF PASS is signed off. `make
check` runs `signoff run` without `--release`. `signoff/pending`, which CI prints, also lists the 16 GBd
version (first-cut leaves only), the CI cost targets, the logic's cell and power budgets, and design-plan budgets.
These are the clock path's phase error over mismatch, the delay line's DNL and its steps with its own
devices drawn, the phase loads' route, the aperture cross-check and the worst data pattern's phase.

The logic (`rtl/`) holds the offset search's state once and serves the twenty samplers in turn, counts
errors on a selected sampler or subchannel beside a count of words with any error, and crosses into the
core clock through a four-word FIFO: 10,596 cells after the flow's synthesis, a third of the release's
29,994. Its sequencer lets two dies step through training with register writes thousands of word
clocks apart (datasheet, Training).

How every margin moves when wire loads double is in `doc/margins.md` and `doc/margins_rx.md` (`make
margins`).
`signoff run signoff/crossed.toml` holds the crossed corner at which a block once stopped (the delay
line at ss 0 °C).

The ss eye at the sampler inputs (the binding corner), each subchannel's differential over the 127
PRBS UIs, with each phase's trained sampling instant (its mean edge plus the sampler's fitted aperture),
from the lane's run folder of the clean-clone CI run of 3a4634e (transistors, mismatch seed 1; `make
eye-plot LANE_RUN=build/signoff/lane/spec/lane/ss` after `make check`):

![ss eye at the sampler inputs with the sampling instants](doc/plots/eye_ss.png)

## Set up and run

The project needs, on the machine: `signoff` (the sign-off command, whose SDC helper the flow's
constraints also read; only its verdict **SIGNOFF PASS**
is signed off, SIGNOFF OPEN means that all that fails is on the pending list), ngspice 45, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the ASAP7 kit under `$PDK_ROOT/asap7`,
Python 3 and `make`. Everything else (pinned Python
packages in `build/venv`, run-time copies of the kit cells that benches use) is installed by `make setup`,
which both commands below run first.

    make lane      # the whole transistor lane at the typical corner: PRBS7 through pads and channel
    make check     # the tests: pytest, `signoff run` on signoff/crossed.toml and signoff/lane.toml, the pending list

CI runs `bash .ci/run`, which installs what is missing and calls `make check`; it prints each step's
wall time and CPU minutes, the cost of each bench run and the whole run's (datasheet, CI cost). The
clean-clone run of 20ce8cf took 44.9 minutes and 343.0 CPU-minutes on 8 cores (73.9 and 509.6 for
3a4634e). Other targets:
`make tables` (the device gm/ID and delay tables the blocks are sized from, into `build/tables/`),
`make blocks` (the block rows, fits, model and training at tt), `make logic` (the logic bench),
`make flow` (the logic through OpenROAD to the routed layout and its timing, about 30 minutes on 4 threads),
`make loopback` (the near-end loopback bench at tt),
`make channel` (regenerates `channel/chan8.sp`), `make test` (pytest alone), and the recorded sweeps
`make tx-cal`, `make tx-seeds`, `make tx-wire-seeds`, `make clk-jump`, `make eye-plot`, `make crossed`, `make clk-crossed-dl`, `make dl-mismatch` (the delay line with its own and its bias's draws at ss 0 °C, ss and ff 100 °C), `make rx-seeds`, `make clk-seeds`,
`make clk-powerup`, `make clk-drift`, `make lane-seeds` (the ss lane at mismatch seeds 2 to 5),
`make margins-rx` (the receive blocks' wire-load table, a few minutes) and `make margins` (the whole
wire-load table, about 600 CPU-minutes). One block bench at one corner:
`signoff sim signoff/lane.toml BENCH --corner tt|ss|ff` (benches are listed in `signoff/parts/`).

## Repository

| folder | what it holds |
|---|---|
| `spice/` | leaf blocks, one `.subckt` a file, sized from the project's tables (reasons beside the devices) |
| `spice/hier/` | tx_wire, rx_front, clk_path and lane: hierarchy included by decks, not listed as cells |
| `channel/` | `chan8.sp`, the RLGC ladder of the route, generated by `dahchord.channel` |
| `benches/` | plain ngspice decks, one purpose each; `kitcells.txt` names the kit cells they use |
| `rtl/` | the logic, one SystemVerilog module a file (`dahchord_top` and its parts) |
| `dahchord/` | codebook, channel, pulse responses, statistical eye, stream model, fits, mismatch table, measurements, device tables; `benches/` holds the command benches (`blocks`, `lane`, `logic`, the groups' fit runs and the training entry) |
| `flow/` | the logic's ORFS configuration, SDC, tree hooks and routed-timing script |
| `signoff/` | `lane.toml` (benches and cells), `lane.limits.toml` (the locked rows, an equal copy), `crossed.toml` (crossed-corner rows), `parts/`, `pending` |
| `tests/` | pytest, the cocotb bench and reset test (`logic/`), `cases/`, `faults/` |
| `doc/` | datasheet, design failures, the design-review table, plots |

Figures in this project name the run that made them and say whether they come from the model or from
transistor netlists (schematic, with estimated wire loads); no layout has been extracted.
