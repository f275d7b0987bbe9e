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

All figures below come from transistor netlists (schematic, estimated wire loads of 0.15 fF a net;
no layout extracted), through the sign-off command's corner headers: `signoff sim signoff/lane.toml
BENCH --corner C` (the same benches that `signoff run signoff/lane.toml` runs). The lane figures come
from `signoff sim signoff/lane.toml lane --corner tt|ss|ff`, the three corners run side by side on
this machine; the lane bench chose its delay code itself from short transistor runs at each corner (the
logic's training is not built). Corners: tt 0.7 V 25 °C;
ss 0.665 V 100 °C, R +15 %, C +10 %; ff 0.735 V 0 °C, R −15 %, C −10 %. Mismatch is not applied yet
(every `delvtrand` is 0).

| Parameter | Condition | tt | ss | ff | Limit | Source (bench) |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, five subchannels | 127 UI each after the start-up, one latency for all | 0 | 0 | 0 | 0 | transistors (lane) |
| Bits compared | | 635 | 635 | 635 | ≥ 635 | transistors (lane) |
| Codewords sent in the window | | 32 | 32 | 32 | 32 | transistors (lane) |
| Vertical eye at the sampler inputs, worst subchannel (SC4) | differential, noiseless, 127 UI | 245.6 mV | 194.6 mV | 281.7 mV | ≥ 50 mV at ss | transistors (lane) |
| Horizontal eye, worst subchannel (SC4) | | 0.766 UI | 0.766 UI | 0.688 UI | ≥ 0.55 UI at ss | transistors (lane) |
| Delay code chosen by the lane bench | from its short runs at the corner | 48 | 29 | 29 | — | transistors (lane) |
| Energy per delivered bit | all supplies, termination rail, forwarded clock, TX phases | 0.321 pJ | 0.249 pJ | 0.410 pJ | ≤ 0.8 pJ (stretch) | transistors (lane) |
| Power by supply: TX / RX / clock / vtt | over the compared window | 11.56 / 0.75 / 0.47 / 0.05 mW | 8.94 / 0.59 / 0.34 / 0.07 mW | 14.87 / 0.98 / 0.50 / 0.06 mW | — | transistors (lane) |
| Lane simulation cost | CPU s per simulated UI, main run | 19.4 | 18.1 | 21.5 | 8 CPU-min a corner (architecture) | lane |
| Receiver return loss, worst wire, DC–4 GHz | pad, termination, MIC gates | 17.41 dB | 15.42 dB | 17.05 dB | ≥ 14 dB | transistors (blocks) |
| Delay-line range, code 0 to 63 | | 214.5 ps | 273.0 ps | 166.9 ps | ≥ 125 ps at ff | transistors (blocks) |
| Delay-line largest step | | 5.34 ps | 6.78 ps | 3.99 ps | ≤ 8 ps at ss | transistors (blocks) |
| Delay-line smallest step (monotonic) | | 2.39 ps | 3.19 ps | 1.24 ps | ≥ 0 | transistors (blocks) |
| Driver impedance, untrimmed (code 32), four levels | | 74.9–77.5 Ω | 91.6–96.2 Ω | 61.9–64.0 Ω | reported | transistors (blocks) |
| Driver impedance at codes 0 / 63 (trim span) | | 125.4 / 54.6 Ω | 155.2 / 66.4 Ω | 103.6 / 45.1 Ω | span ≥ 2.2× | transistors (blocks) |
| Driver impedance after calibration | | not built (tx_cal) | | | 75 Ω ± 10 % | pending |
| Inner levels after calibration | | not built (tx_cal) | | | ≤ 10 % at ss | pending |
| Model margin at 1e-12, model agreement | | not built (statistical eye) | | | ≥ 0.3 UI; ≤ 20 % | pending |

Block figures from the design benches (same command, bench named; the datasheet rows of each block
are in the header of its `spice/` file): MIC gain at least 1.57 (rx_mic_avg at ss) over input common
modes vtt ± 100 mV, output common-mode shift at most 20.6 mV; sampler clock-to-q 34.7 / 46.6 / 28.2 ps at
1 mV (tt/ss/ff), trim step at most 2.28 mV over ±117 mV or more; clock path phase error at most 0.68 ps
at code 32 (ss); TX mux window skew 0.3 ps, slot order kept for data 40–200 ps after ck0 at every
corner.

`signoff run signoff/lane.toml` ends in **SIGNOFF OPEN**: all that fails is on `signoff/pending`, which CI
prints; only SIGNOFF PASS is signed off. What stays open, in short: calibration (`tx_cal`) and so the calibrated driver impedance and inner
levels, `lb_sw`, the logic, the statistical model (model margin and agreement), the OpenROAD flow,
mismatch and the four planted faults are not built yet; the lane's eyes come from PRBS7 shifted 0..4 UI
and do not yet hold the worst independent-data pattern; a lane corner costs about an hour of CPU (main
run 46 to 55 CPU-minutes, plus the short timing run and five clock-path runs), some eight times the
architecture's budget of 8 CPU-minutes.

The tt eye at the sampler inputs, each subchannel's differential over the 127 compared UI (transistors;
`signoff sim signoff/lane.toml lane --corner tt`, drawn by `python3 -m dahchord.plots eye RUN/main
doc/plots/eye_tt.png`):

![tt eye at the sampler inputs](doc/plots/eye_tt.png)

## Set up and run

The project needs, on the machine: `signoff` (the sign-off command; only its verdict **SIGNOFF PASS**
is signed off, SIGNOFF OPEN means that all that fails is on the pending list), ngspice 45, Icarus
Verilog, the ASAP7 kit under `$PDK_ROOT/asap7`, Python 3 and `make`. Everything else (pinned Python
packages in `build/venv`, run-time copies of the kit cells that benches use) is installed by `make setup`,
which both commands below run first.

    make lane      # the whole transistor lane at the typical corner: PRBS7 through pads and channel
    make check     # the tests: pytest, then `signoff run signoff/lane.toml` at every corner, then the pending list

CI runs `bash .ci/run`, which installs what is missing and calls `make check`. Other targets:
`make tables` (the device gm/ID and delay tables the blocks are sized from, into `build/tables/`),
`make blocks` (the leaf-block row decks at tt), `make channel` (regenerates `channel/chan8.sp`),
`make test` (pytest alone). One block bench at one corner:
`signoff sim signoff/lane.toml BENCH --corner tt|ss|ff` (benches are listed in `signoff/parts/`).

## Repository

| folder | what it holds |
|---|---|
| `spice/` | leaf blocks, one `.subckt` a file, sized from the project's tables (reasons beside the devices) |
| `spice/hier/` | tx_wire, rx_front, clk_path and lane: hierarchy included by decks, not listed as cells |
| `channel/` | `chan8.sp`, the RLGC ladder of the route, generated by `dahchord.channel` |
| `benches/` | plain ngspice decks, one purpose each; `kitcells.txt` names the kit cells they use |
| `dahchord/` | codebook, channel model, measurements, device tables, kit-cell copier; `benches/` holds the two command benches of the sign-off (`blocks`, `lane`) |
| `signoff/` | `lane.toml` (benches and cells), `lane.limits.toml` (the locked rows, an equal copy), `parts/`, `pending` |
| `tests/` | pytest: codebook, channel, measurements, tables, kit-cell copier, the lane and blocks benches' own measurements and start-up |
| `doc/` | design failures, the design-review table, the second review's cases, plots |

Figures in this project name the run that made them and say whether they come from the model or from
transistor netlists (schematic, with estimated wire loads); no layout has been extracted.
