# dahchord

dahchord is a chord-coded die-to-die transmit-and-receive slice for a chiplet product on an organic
package, designed on the ASAP7 predictive kit (0.7 V ± 5 %, 0 to 100 °C, pre-layout). One group of six
wires carries five bits per unit interval in CNRZ-5 at 8 GBd per wire (40 Gb/s per group), with a
differential 4 GHz forwarded clock on two more wires, over a 24 mm route of eight coupled 50 Ω
microstrips (3 dB loss at 4 GHz, 200 fF of pad and ESD at each end).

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
layout stand-in; no layout is extracted) unless they say model or logic. Every lane figure uses the
codes that the logic found on the fitted model at the same corner (driver calibration, offset
calibration, delay training), with mismatch seed 1 on every matched and timing device. Corners: tt
0.7 V 25 °C; ss 0.665 V 100 °C, R +15 %, C +10 %; ff 0.735 V 0 °C, R −15 %, C −10 %. All figures
below come from one `signoff run signoff/lane.toml` in CI's clean-clone run of commit 31ab57f (benches
`lane`, `blocks` and `logic`); the block figures, the spread over mismatch seeds and the register map
are in the datasheet (`doc/datasheet.md`).

| Parameter | Condition | tt | ss | ff | Limit | Source (bench) |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, five subchannels | 127 UI each, one latency for all; at ss 60 UI of worst pattern more | 0 | 0 | 0 | 0 | transistors (lane) |
| Bits compared / codewords sent | | 635 / 32 | 935 / 32 | 635 / 32 | ≥ 635 / 32 | transistors (lane) |
| Vertical eye at the sampler inputs, worst (SC4) | differential, noiseless | 226.1 mV | 188.2 mV | 246.7 mV | ≥ 50 mV at ss | transistors (lane) |
| Horizontal eye, worst | | 0.742 UI | 0.727 UI | 0.758 UI | ≥ 0.55 UI at ss | transistors (lane) |
| Eyes over the PRBS window alone | without the worst pattern | | 188.6 mV, 0.734 UI | | | transistors (lane) |
| Codes from the logic: pu / pd, delay, trims | | 26 / 26, 43, 49–82 | 41 / 40, 22, 47–85 | 14 / 15, 19, 51–81 | | model and logic (lane) |
| Trained sampling instant from the eye centre | | 17.0 ps | 21.3 ps | 16.2 ps | | transistors and model (lane) |
| Model eye against the transistor eye, worst | model noiseless on the lane's sequence | 5.09 % (SC2) | 6.23 % (SC2) | 4.08 % (SC4) | ≤ 20 % | model and transistors (lane) |
| Energy per delivered bit | all supplies, vtt, clock, TX phases | 0.338 pJ | 0.303 pJ | 0.379 pJ | ≤ 0.8 pJ (stretch) | transistors (lane) |
| Driver impedance after calibration | four levels | 75.06–75.46 Ω | 74.96–75.58 Ω | 73.84–74.46 Ω | 75 Ω ± 10 % | transistors (blocks) |
| Inner levels after calibration | largest error against ⅓ | 0.22 % | 0.24 % | 0.41 % | ≤ 10 % at ss | transistors (blocks) |
| Model horizontal margin at 1e-12 | trained codes, worst sampler | 0.713 UI | 0.709 UI | 0.724 UI | ≥ 0.3 UI at ss | model (blocks) |
| Clock-path phase error, four phases | seed 1, codes 0, 32, 63 | 2.27 ps | 2.63 ps | 1.87 ps | ≤ 4 ps (plan) | transistors (blocks) |
| Calibration plus training | reset to mission mode | 1,759 | 1,759 | 1,759 | ≤ 20,000 word clocks (stretch) | logic on the model |
| Receiver return loss, worst wire | DC–4 GHz | 17.32 dB | 15.38 dB | 16.96 dB | ≥ 14 dB | transistors (blocks) |
| Delay-line range / largest / smallest step | scanned, four runs | 209.9 / 5.15 / 2.49 ps | 263.7 / 5.48 / 3.19 ps | 162.1 / 5.43 / 1.17 ps | ≥ 125 ps at ff / ≤ 8 ps at ss / ≥ 0 | transistors (blocks) |
| Lane simulation cost | three segments | 2.90 CPU s a bit | 2.09 CPU s a bit | 4.28 CPU s a bit | | lane (trapezoidal 4 ps; 2 ps at ff) |
| Logic bench | 13 cases, reset test | 0 failures, 0 unknown outputs | | | 0 | logic (cocotb on Icarus) |

`signoff run signoff/lane.toml` ends in **SIGNOFF OPEN** (20 of 26 rows met, the six flow rows listed),
with all three faults caught: `fault-logic` (logic bench, 7 failures), `fault-model-row` (model margin
0.252 UI at ss) and `fault-circuit` (inner levels 27.9 % at ss). All that fails is on `signoff/pending`,
which CI prints; only SIGNOFF PASS is signed off. Still open: the OpenROAD flow and its rows, `lb_sw`,
the layout fault, the clock path's phase error in three of 45 mismatch runs, and the datasheet's
sections on modes and on running the model alone. How every margin moves when wire loads double is in
`doc/margins.md` and `doc/margins_rx.md` (`make margins`). `signoff run signoff/crossed.toml` holds the
crossed corner at which a block once stopped (the delay line at ss 0 °C).

The tt eye at the sampler inputs, each subchannel's differential over the 127 compared UI, from the
first lane's tt run (1× wire loads, codes held at mid-scale, no mismatch; not redrawn for this version):

![tt eye at the sampler inputs](doc/plots/eye_tt.png)

## Set up and run

The project needs, on the machine: `signoff` (the sign-off command; only its verdict **SIGNOFF PASS**
is signed off, SIGNOFF OPEN means that all that fails is on the pending list), ngspice 45, Icarus
Verilog, the ASAP7 kit under `$PDK_ROOT/asap7`, Python 3 and `make`. Everything else (pinned Python
packages in `build/venv`, run-time copies of the kit cells that benches use) is installed by `make setup`,
which both commands below run first.

    make lane      # the whole transistor lane at the typical corner: PRBS7 through pads and channel
    make check     # the tests: pytest, `signoff run` on signoff/crossed.toml and signoff/lane.toml, the pending list

CI runs `bash .ci/run`, which installs what is missing and calls `make check`. Other targets:
`make tables` (the device gm/ID and delay tables the blocks are sized from, into `build/tables/`),
`make blocks` (the block rows, fits, model and training at tt), `make logic` (the logic bench),
`make channel` (regenerates `channel/chan8.sp`), `make test` (pytest alone), and the recorded sweeps
`make tx-cal`, `make tx-seeds`, `make crossed`, `make clk-crossed-dl`, `make rx-seeds`, `make clk-seeds`,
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
| `signoff/` | `lane.toml` (benches and cells), `lane.limits.toml` (the locked rows, an equal copy), `crossed.toml` (crossed-corner rows), `parts/`, `pending` |
| `tests/` | pytest, the cocotb bench and reset test (`logic/`), `cases/`, `faults/` |
| `doc/` | datasheet, design failures, the design-review table, plots |

Figures in this project name the run that made them and say whether they come from the model or from
transistor netlists (schematic, with estimated wire loads); no layout has been extracted.
