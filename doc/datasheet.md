# dahchord datasheet

dahchord is a CNRZ-5 chord-coded die-to-die slice on ASAP7. Six wires carry five bits per unit interval
at 8 GBd (40 Gb/s), with a differential 4 GHz forwarded clock on two more wires, over a 24 mm route of
eight coupled 50 Ω microstrips. Each five bits map to one of 32 balanced codewords with wire levels ±1
and ±⅓, sent by a four-level 75 Ω SST driver. The receiver terminates each wire in 50 Ω to vdd/2 and
forms the five subchannels with multi-input comparators (MICs), which twenty StrongARM samplers decide on
four 2 GHz phases made from the forwarded clock.

The logic (`dahchord_top`) takes 80-bit words from the core at 500 MHz, encodes them and hands each
wire's two driver legs to quarter-rate 4:1 muxes as nibbles at 2 GHz. On the receive side it retimes
the twenty sampler outputs into the p0 domain, crosses into the core word clock through a FIFO and aligns
the word. A sequencer brings the link up: it calibrates the driver impedance against a reference
resistor, trims each sampler's offset, trains the shared delay code and the word slip, and then enters
mission mode.

```
 core: tx_word_i, 80 b at 500 MHz
   ▼
 source: training word, prbs_gen, core word or +⅓
   ▼
 cnrz5_enc ×16: 5 b to legs A and B of w0..w5
   ▼
 tx_gear: a nibble a leg at 2 GHz, launched on ck0, clock pattern on ckp and ckn
   ▼
 tx_mux4 ×16: 4:1 on ck0, ck90, ck180, ck270
   ▼
 tx_sst ×8 ◀── pu, pd ◀── tx_cal ◀──▶ Rref
   ▼                                                  channel from the far die
 pad ×8 ══▶ channel to the far die                      ▼
   ╚═════ lb_sw ×6 (lb_en_o, data wires) ══════════▶ pad ×8
                                                        ▼
                                                      rx_term ×8: 50 Ω to vtt
                                                        │ w0..w5             │ ckp, ckn
                                                        ▼                    ▼
                                                      rx_mic_ab ×2         ck_rx
                                                      rx_mic_avg ×2        ck_dly, 6 b ◀── delay code
                                                      rx_mic_mean          ck_div
                                                        ▼                    │ p0, p90, p180, p270
                                           trims ──▶ rx_sa ×20 ◀─────────────┘
                                                        ▼
                                                      rx_retime ▶ rx_fifo ▶ rx_align ▶ prbs_chk
                                                        ▼
                                                      core: rx_word_o, rx_valid_o

 seq · cal · train · regs on the word clock: sequencer, driver calibration, training, registers
```

The wires lie in the order w0 w1 w2 ckp ckn w3 w4 w5 from one edge of the route. `rx_bias` biases the
MICs, `ck_rx` and `ck_dly`. Every block from `tx_mux4` to `rx_sa`, with the clock path and `tx_cal`, is
a hand-written SPICE netlist. The logic runs on the core word clock, except the launch in `tx_gear`
(ck0), `rx_retime` (the four receive phases) and the write side of `rx_fifo` (the RX word clock, p0
divided by four).

Every figure below names the run that made it. Unless it says *model* or *logic*, it comes from
transistor netlists (schematic, wire loads of 0.30 fF on every local net, the layout stand-in); no layout
is extracted. Corners: tt 0.7 V 25 °C; ss 0.665 V 100 °C, R +15 %, C +10 %; ff 0.735 V 0 °C,
R −15 %, C −10 %. Mismatch is seed 1 of `dahchord.mismatch` (10 mV σ a pair, 7.07 mV a device) in the
`blocks` and `lane` benches, and none in the block benches unless stated.

## Ports

### Logic

Bit 5u + k of a word is UI u of subchannel k, and UI 0 is sent first. Sampler i = 4k + j decides
subchannel k on phase j (p0, p90, p180, p270). Driver d counts w0..w5, then ckp and ckn.

| Group | Port | Direction | Width | Function |
|---|---|---|---|---|
| Clocks and reset | `clk_word_i` | in | 1 | core word clock, 500 MHz |
| | `rst_ni` | in | 1 | reset, active low, asserts asynchronously |
| | `ck0_i` | in | 1 | TX 2 GHz phase that launches `tx_gear`'s nibbles |
| | `p0_i`, `p90_i`, `p180_i`, `p270_i` | in | 1 each | RX 2 GHz phases from `ck_div` |
| | `rx_pwr_ok_i` | in | 1 | RX supply up, asynchronous (two flops on the word clock) |
| Core data and registers | `tx_word_i` | in | 80 | word to send |
| | `rx_word_o` | out | 80 | aligned received word |
| | `rx_valid_o` | out | 1 | `rx_word_o` valid, mission mode only |
| | `reg_addr_i` | in | 7 | register word address |
| | `reg_wdata_i` | in | 32 | write data |
| | `reg_we_i` | in | 1 | write on the next word clock edge |
| | `reg_rdata_o` | out | 32 | read data of `reg_addr_i`, combinational |
| Transmitter | `tx_leg_a_o` | out | 32 | `tx_mux4` d0..d3 of leg A, driver d at bits 4d to 4d + 3, d0 sent first |
| | `tx_leg_b_o` | out | 32 | the same for leg B |
| | `tx_pu_o`, `tx_pd_o` | out | 6 each | pull-up and pull-down codes of all eight `tx_sst` |
| | `cal_pu_o`, `cal_pd_o` | out | 6 each | codes of `tx_cal`'s replicas during a search |
| | `cal_sel_o` | out | 1 | 0 pull-up against Rref, 1 pull-down against the pull-up copy |
| | `cal_chop_o` | out | 1 | comparator chop polarity |
| | `cal_clk_o` | out | 1 | comparator strobe, one word clock high |
| | `cal_cmp_i` | in | 1 | `tx_cal` comparator decision, asynchronous |
| | `lb_en_o` | out | 1 | near-end loopback enable (CONTROL bit 0) |
| Receiver | `sampler_q_i` | in | 20 | sampler decisions, sampler i at bit i |
| | `trim_o` | out | 140 | 7-bit trim of sampler i at bits 7i to 7i + 6 |
| | `dly_code_o` | out | 6 | `ck_dly` code, held at 0 while `ck_div` is in reset |
| | `ck_div_rst_o` | out | 1 | `ck_div` reset |

### Analog blocks

Every block's ports end in `vdd vss`, and the table gives those before them. Parameters named `dvt_*`
carry the threshold offsets of matched devices from `dahchord.mismatch`.

| Block | Ports | Parameters | Instances | Function |
|---|---|---|---|---|
| `tx_mux4` | `d0 d1 d2 d3 ck0 ck90 ck180 ck270 q` | | 16 | quarter-rate 4:1 mux, one a leg |
| `tx_sst` | `a b pu0..pu5 pd0..pd5 pad` | | 8 | four-level SST driver, legs A (112.5 Ω) and B (225 Ω) |
| `tx_slice` | `x pu pd pad` | `ngp ngn nsp nsn rp rn` | in `tx_sst` and `tx_cal` | one trimmed slice, an ideal resistor with its own switch and gate |
| `tx_cal` | `rref pu0..pu5 pd0..pd5 sel chop clk cmp` | `dvt_ip dvt_in dvt_lnp dvt_lnn dvt_lpp dvt_lpn` | 1 | replicas and chopped StrongARM comparator against Rref |
| `pad` | `p` | | one at each end of every wire | pad and ESD, 200 fF |
| `rx_term` | `p vtt` | | 8 | 50 Ω to vtt |
| `rx_bias` | `vbn vbp ibd` | `dvt_oa dvt_ob` | 1 | resistor-referenced bias |
| `rx_mic_ab` | `a b vbn op on` | `dvt_a dvt_b` | 2 | a − b (SC0, SC1) |
| `rx_mic_avg` | `a b c vbn op on` | `dvt_a dvt_b dvt_c` | 2 | (a + b)/2 − c (SC2, SC3) |
| `rx_mic_mean` | `a b c d e f vbn op on` | `dvt_a` to `dvt_f` | 1 | (a + b + c)/3 − (d + e + f)/3 (SC4) |
| `rx_sa` | `inp inn clk t0..t6 q qb` | eight `dvt_*`, `ntrim=6`, `rdac=500k` | 20 | StrongARM and SR latch, 7-bit offset-binary trim |
| `ck_rx` | `inp inn vbn o ob` | | 1 | forwarded-clock receiver to CMOS |
| `ck_dly` | `i ib ibd c0..c5 o ob` | | 1 | 6-bit switched-load delay line |
| `ck_div` | `i ib rst p0 p90 p180 p270` | | 1 | divide-by-two quadrature generator |
| `lb_sw` | `tx rx en enb` | | one a data wire | near-end loopback transmission gate |

## Modes

### Mission mode

The link runs at 8 GBd, its only rate (CONTROL bit 9 reads 1). In mission mode (state 6) the transmitter
sends the source selected in CONTROL[7:5], and the receiver delivers one aligned 80-bit word
on `rx_word_o` at every core word clock, with `rx_valid_o` high. `rx_valid_o` is low in every other state.
The received words cross from the RX word clock (p0 divided by four) into the core word clock through an
eight-word FIFO with Gray pointers, which starts reading at a level of three. A read that finds the FIFO
empty or overfull sets the FIFO error flag, which holds until the FIFO is reset by a relock or `rst_ni`.

The sources are:

- 0, the training word that word lock matches
- 1, PRBS7 (x⁷ + x⁶ + 1), and 2, PRBS31 (x³¹ + x²⁸ + 1), with subchannel k carrying the sequence
  delayed by k UI and the generator restarted from its seed whenever the source changes
- 3, the core's `tx_word_i` (5 to 7 select it as well)
- 4, +⅓ on all six wires, the zero-differential pattern

The reset value is the training word, so the core must select source 3 to send its own data.

Outside mission mode the sequencer picks the pattern: the training word in Train, and +⅓ on all six
wires in every other state and while the logic is in reset. CONTROL bit 8 applies the selected source
in every state instead. LEG_OVR holds constant leg bits on w0..w5 in every UI, over any source. The
forwarded clock's pattern (1010 at 8 GBd, legs A and B alike) is wired to the mux inputs of ckp and ckn,
so the clock runs whenever the TX phases do, also while the logic is in reset.

The PRBS checker (CONTROL bit 3, PRBS31 with bit 4) runs in mission mode only. It seeds itself from the
received SC0 bits (one word for PRBS7, three for PRBS31) and then predicts all five subchannels, so the
far end must send the same order. STATUS bit 20 shows it locked, CHECKED_WORDS counts the words compared
and ERRORS holds a 24-bit saturating count for each sampler. The counts clear when the checker seeds
again, after it has been disabled, its order has changed or mission mode has been left. We enable the
checker at least 32 words after changing the source, so that it seeds from the new pattern.

With CONTROL bit 2 set (its reset value), `cal` recalibrates the driver in the background. In mission
mode a new `tx_cal` search starts once RECAL_CFG[15:0] word clocks (16,384 at reset) have passed since
the last search ended, or at once when STEP bit 2 is written. The driver codes then walk to the new
result one LSB at a time, one step every RECAL_CFG[31:16] + 1 word clocks (65 at reset), so the link is
not retrained. STATUS bit 21 shows a search in progress. A background search that ends
on code 0 or 63 sets the cal pinned flag but leaves the link in mission mode. The logic bench's
recalibration case (`signoff sim signoff/lane.toml logic`, model at tt) lowers Rref by 10 % in mission
mode and holds every code step to one LSB with PRBS7 free of errors. The Transmitter table gives the
impedance drift that it takes out over temperature (tx_drift).

### Near-end loopback

Near-end loopback connects each data wire's own transmitter to its own receive pin through `lb_sw`, a
transmission gate of 400 + 400 slvt fins at the receive pin. CONTROL bit 0 drives `lb_en_o`, which
closes all six switches together (`lb_sw`'s `enb` is its complement); clearing the bit opens them.
Nothing else in the logic changes: the sequencer, the patterns, training and the checkers run as in
mission mode. A die sends +⅓ during offset calibration and the training word during the delay sweep, so
with loopback set before Cal (by holding the sequencer) it trains against its own transmitter. A relock
with loopback set runs the delay sweep again and keeps the driver codes and trims. The clock pair is not
looped back, so the samplers need a clock from the far die or a local one.

The wire rests at vtt = vdd/2, so both devices have only vdd/2 of gate drive and both conduct. At tt the
on-resistance is 13.6 Ω at vdd/2 and at most 17.7 Ω over vtt ± 150 mV, with the nmos carrying 62 % of
the conductance (`make loopback`, tt, transistors). When off, each switch adds about 9 fF to its receive
pin. The worst return loss from DC to 4 GHz is then 16.97 dB at tt, 15.13 dB at ss and 16.69 dB at ff,
against 17.32, 15.38 and 16.96 dB without the switch, and the capacitance beyond the pad is 41.2, 37.8
and 43.8 fF of the 50 fF allowance (`signoff sim signoff/lane.toml rx_rl --corner tt,ss,ff`,
transistors). In the lane and every receive bench the switch sits off behind a stand-in of the die's own
TX pad (the pad cell and 75 Ω to vdd/2).

The loopback bench (`make loopback`, `python3 -m dahchord.benches.loopback`) first runs the register
block's RTL in Icarus, writing CONTROL to 0x204, 0x205 and 0x204, and drives the switches from the
`lb_en_o` it reads (0, 1, 0). With the bit clear the receive pins stay within 0.6 mV of vtt while the TX
pads swing 350 mV. With the bit set, 32 UI of PRBS7 on each subchannel (160 bits) after a 4 UI run-in
are received without error, and the worst eye at the MIC outputs is 297 mV and 0.76 UI. The run is at
tt on transistors with the die alone (no channel), ideal 2 GHz sampler phases through kit buffers, the
driver at code 32, trims at 64 and no mismatch; it takes 260 CPU-seconds, and pytest runs it in CI
(`tests/test_loopback.py`). The die's own TX data coupling into its receive pin through the open
switch is not simulated.

## Training

After RX supply-up the sequencer holds `ck_div` in reset with the delay code at 0 for 32 ns (16 word
clocks), about twice `rx_bias`'s settling time at ss (Clock path). It then releases `ck_div`, releases
the RX-domain reset 16 ns later (32 p0 periods) through two flops on p0, and the FIFO's read side
three word clocks after that. Calibration, offset calibration, the delay sweep and the re-centring of
the trims follow. Each time-out counts word clocks (2 ns) from the state's entry, except the supply time-out of Bias,
which counts only the words without RX supply (65,535, 131 µs). Cal, Offset and Re-centre have a fixed
4096 (8.2 µs, a parameter of `seq`), and Train takes TRAIN_CFG[31:16]. The Bias time-out is checked
by `tests/test_rtl_seq.py` (Icarus, `seq` alone, with the limit set to 40 and 61 words).

| State (STATUS[3:0]) | What it does | Exit | Time-out (word clocks) | Flag |
|---|---|---|---|---|
| 0 Bias | holds `ck_div`, the RX domain and the FIFO in reset, delay code 0 | 18 word clocks after the first word clock that samples `rx_pwr_ok_i` high (16 plus the two synchroniser flops), to Release | 65,535 without the synchronised supply-good, counted over the whole stay and kept when the supply drops out | failed and time-out, failing state 0, `ck_div` held in reset |
| 1 Release | releases `ck_div`, then the RX reset after 8 word clocks and the FIFO after 3 more | after 11 word clocks, to Cal (to Train after a relock) | none | |
| 2 Cal | four 6-bit `tx_cal` searches: pull-up against Rref at chop 0 and 1, then pull-down against the pull-up copy at chop 0 and 1, each pair averaged and applied | searches done, to Offset | 4096 | cal pinned (a search settled on code 0 or 63) |
| 3 Offset | with +⅓ sent and received, finds each sampler's 50 % point: trims 0 and 127, then seven halvings, each trial 8 words to settle (32 for the first) and 16 words (64 decisions) counted | done, to Train | 4096 | trim saturated (same decision at trims 0 and 127) |
| 4 Train | sends the training word and sweeps the delay code 0 to 63, each code 8 words to settle (32 for the first) and 4 words checked, with word lock at all 16 slips, then sets the code and slip | a usable run found, to Re-centre (to Mission after a relock) | TRAIN_CFG[31:16], 8192 at reset | no window or no lock, from the last sweep |
| 5 Re-centre | with +⅓ sent and received at the trained code, measures each 50 % point again and moves each trim to the mean of the old trim and the new point, rounded up | done, to Mission | 4096 | trim saturated |
| 6 Mission | mission mode | relock | none | FIFO error, cal pinned (background search) |
| 7 Fail | training aborted, +⅓ sent | `rst_ni` or relock | none | |
| 8 Held | entered in place of the next state while CONTROL bit 1 is set, keeping the pattern of the step just finished | STEP bit 0, to the next state | none (not counted) | |

A slip passes at a code when all four checked words at that slip equal the training word. The sweep
takes the centre (the lower middle for an even count) of the longest run of passing codes at one slip
that touches neither code 0 nor code 63. Failing that, it takes the centre of the longest run that
touches an end, if the run is at least TRAIN_CFG[5:0] codes long (12 at reset). When neither
exists it raises no window (word lock somewhere, but no run wide enough) or no lock (no slip matched at
any code) and sweeps again, since the far transmitter may not be sending the training word yet. Only
the time-out ends the Train state. With CODE_OVR enabled the sweep visits that code alone and takes its
first passing slip.

A failure moves the sequencer to Fail, sets STATUS bit 9 (failed) and records the failing state in bits
19:16. Bit 10 (time-out) is set as well when the state timed out. The cause flags are cal pinned (bit
11), trim saturated (bit 12, the samplers in SATURATED), no window (bit 13) and no lock (bit 14). Bits
9, 10, 11 and 19:16 hold until `rst_ni`, and a relock does not clear them. Trim saturated clears when the
next offset measurement starts, and no window and no lock when the next sweep starts. The logic bench
(`signoff sim signoff/lane.toml logic`, model at tt) raises each flag in a case of its own: a closed eye
times out in Train with no lock, Rref = 150 Ω fails Cal with cal pinned, and a 200 mV offset on sampler
7 fails Offset with that sampler alone in SATURATED.

A relock (STEP bit 1), accepted in every state but Bias and Release, puts `ck_div`, the RX domain and
the FIFO back into reset and goes through Bias and Release to Train and from there straight to Mission.
It keeps the driver codes and the trims and clears the train, re-centre and mission done flags. A relock
from Fail therefore also skips a failed Cal or Offset, and after a supply time-out it skips Cal and
Offset, which never ran. A failed link is restarted with `rst_ni`.

Calibration plus training, from reset to mission mode, takes 1,759 word clocks at tt, ss and ff against
the stretch target of 20,000 (logic on the model, the `blocks` bench in CI's clean-clone run of 31ab57f).

Two dies with their own sequencers train in this order:

1. Release B and hold it, then step B through calibration and offset calibration while A, in reset,
   sends +⅓.
2. Release A and hold it, then step A through the same while B, held, sends +⅓.
3. Step both through training, re-centring and mission mode.
4. Select PRBS on both and enable the checkers at least 32 words later.

A die in reset still forwards its clock, so B's receiver runs in step 1. Hold (CONTROL bit 1) takes
effect when a state ends, and Bias ends on its own count, so the bit must be written before Release
ends, about 30 word clocks after `rx_pwr_ok_i` rises, or the die goes on into Cal. The logic bench's
two-die case runs this order on the model at tt with the resets 2,000 word clocks apart and checks
PRBS7 free of errors on both dies over at least 1,900 words.

## Register map

The registers are 32-bit words on the core word clock at 7-bit word addresses. Reads are combinational,
and addresses not listed read 0 and ignore writes.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0 | CONTROL | read, write | 0x0000_0204 | bit 0 loopback, 1 hold, 2 background recalibration, 3 checker on, 4 checker PRBS31, 7:5 mission source (0 training word, 1 PRBS7, 2 PRBS31, 3 core, 4 +⅓, 5 to 7 core), 8 source in every state, 9 8 GBd (reads 1, writes ignored) |
| 1 | STEP | write | | writing 1 gives a pulse: bit 0 step a held sequencer, bit 1 relock, bit 2 calibration search now (mission mode with CONTROL bit 2 set), reads 0 |
| 2 | DRV_OVR | read, write | 0 | bit 0 enable, 13:8 pu, 21:16 pd, in place of the calibrated codes |
| 3 | CODE_OVR | read, write | 0 | bit 0 enable, 13:8 delay code, which the next sweep visits alone |
| 4 | LEG_OVR | read, write | 0 | bit 0 enable, 13:8 leg A of w0..w5 (bit 8 + d for wd), 21:16 leg B |
| 5 | TRAIN_CFG | read, write | 0x2000_000C | 5:0 shortest end-touching run accepted, in codes (12), 31:16 Train time-out in word clocks (8192) |
| 6 | RECAL_CFG | read, write | 0x0040_4000 | 15:0 word clocks between background searches (16384), 31:16 one-LSB step every value + 1 word clocks (64) |
| 7 | STATUS | read | | 3:0 state (0 Bias, 1 Release, 2 Cal, 3 Offset, 4 Train, 5 Re-centre, 6 Mission, 7 Fail, 8 Held), 4 to 8 done (cal, offset, train, re-centre, mission), 9 failed, 10 time-out, 11 cal pinned, 12 trim saturated, 13 no window, 14 no lock, 15 FIFO error, 19:16 failing state, 20 checker locked, 21 cal busy, 22 train busy |
| 8 | CODES | read | 0x0000_2020 | 5:0 pu, 13:8 pd (the codes applied, overrides included), 21:16 trained delay code, 27:24 slip |
| 9 | SATURATED | read | | 19:0 saturated samplers, one bit a sampler |
| 10 | CHECKED_WORDS | read | | 31:0 words compared since the checker seeded |
| 16–35 | ERRORS | read | | 23:0 errors of sampler i at address 16 + i, saturating |
| 48–67 | TRIMS | read | 64 | 6:0 trim of sampler i at address 48 + i |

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
| Calibrated codes pu / pd | seeds 1–5 | 26 / 26 | 41 / 40–41 | 13–14 / 13–15 | | `make tx-seeds` |
| Z after calibration, four levels | seeds 1–5 | 75.06–75.46 | 74.15–75.58 | 73.84–76.17 | Ω | `make tx-seeds` |
| tx_cal comparator input offset | seeds 1–5 | −5.67 to +15.87 | −5.71 to +15.58 | −5.62 to +15.82 | mV | `make tx-seeds` |
| Drift of Z calibrated at 0 °C, measured at 100 °C | ss | | +2.0 to +2.7 | | % | tx_drift |

With Rref = 150 Ω the pull-up search pins at code 0 and raises the flag at tt, ss and ff
(tx_cal_rref150). Over mismatch seeds 1 to 5 no search raises its flag and the impedance after
calibration stays within 75 Ω ± 3 % at tt, ss and ff. The comparator offset derived from each search's
two chop codes agrees with the measured offset within 0.8 mV (the per-seed table "tx_cal over mismatch
seeds", generated by `make tx-seeds`).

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
| Offset σ at the sampler input (MIC and sampler) | seeds 1–5, 100 offsets | 24.7 | 22.2 | 26.2 | mV | `make rx-seeds` |
| Smallest trim range in σ / residual after trim | seeds 1–5 | 4.6 / 2.01 | 4.8 / 1.90 | 4.5 / 2.13 | σ / mV | `make rx-seeds`, rx_sa_trim |
| Pin common mode in offset calibration (+⅓ on all wires) | vtt through 0.5 Ω | +48.3 | +49.7 | +46.0 | mV | rx fit runs |
| MIC output limit, SC0 / SC1 / SC2 / SC3 / SC4 | soft limiter fitted to DC codeword sweeps, seed 1 | 227 / 226 / 271 / 269 / 210 | 209 / 210 / 252 / 256 / 170 | 253 / 251 / 292 / 290 / 226 | mV | rx fit runs (`rx_mic_dc`) |
| MIC output at full codeword swing against the small-signal gain | SC0–SC1 / SC2–SC3 / SC4 | | 0.78–0.88 / 0.56–0.81 / 0.70–0.91 | | | rx fit runs (`rx_mic_dc`) |

The MICs compress at the lane's full swing, most of all the avg MIC of SC2 and SC3, so the model takes
each comparator output through a soft limiter y = x/(1 + |x/ys|^p)^(1/p), fitted at each corner from
DC sweeps of the receive side along 16 codeword pairs to ±1.25 outer levels (p between 2.7 and 3.5).

## Clock path

The forwarded clock is coupled through 20 fF into a self-biased inverter on each wire (`ck_rx`), delayed
by a 6-bit switched-load line (`ck_dly`) and divided by two into four phases (`ck_div`), whose latches
have nonoverlapping feet so that the divider never runs as a ring. The delay line has two chains of 20
current-starved stages, i to o and ib to ob, and each stage's header and footer serve both chains. The
rising edge of i through one chain and the rising edge of ib through the other therefore pass the same
source devices, and source mismatch moves o and ob alike. Each divider latch opens on the later of its
two clock edges, so the four phases keep the half-period split of the input.

| Parameter | Condition | tt | ss | ff | Unit | Run |
|---|---|---|---|---|---|---|
| ck_rx duty error | ±10 mV offset, ±30 mV common mode | | 0.30 | 0.38 | % | ck_rx |
| Worst phase error, four phases | seed 1, codes 0 / 32 / 63 | 1.00 / 2.20 / 2.27 | 1.78 / 2.19 / 2.63 | 1.07 / 1.87 / 1.85 | ps | `make clk-seeds` |
| Worst phase error | seeds 2–5, code 0 | 0.74–2.66 | 1.06–3.35 | 0.59–1.95 | ps | `make clk-seeds` |
| Worst phase error | seeds 2–5, code 32 | 1.10–3.36 | 1.13–4.84 | 0.78–2.44 | ps | `make clk-seeds` |
| Worst phase error | seeds 2–5, code 63 | 1.85–3.48 | 2.45–5.43 | 1.53–2.76 | ps | `make clk-seeds` |
| p0 duty | seeds 1–5 | 47.4–47.7 | 46.2–46.6 | 48.1–48.3 | % | `make clk-seeds` |
| rx_bias settling, vbn within 1 % | from supply-up, 100 °C / 0 °C | | 15.1 / 16.5 | 7.5 / 7.9 | ns | `make clk-powerup` |
| Periods from reset release to p0 at 500 ps | 0 and 100 °C, and after a reset pulse | | 1 | 1 | | `make clk-powerup` |
| Delay-line range / largest / smallest step / DNL | scanned, no mismatch | | 263.7 / 5.48 / 3.19 / 0.31 | 162.1 / 5.43 / 1.17 / 1.09 | ps / ps / ps / LSB | `make clk-delayline` |
| Delay-line range | ss 0 °C, code ends only | | 271.3 | | ps | `signoff sim signoff/crossed.toml ck_dly_ends --corner ss_0c` |
| Delay-line range / largest / smallest step / DNL | ss 0 °C | | 275.7 / 7.67 / 3.34 / 0.74 | | ps / ps / ps / LSB | `make clk-crossed-dl` |
| Delay-line range / largest / smallest step / DNL | ff 100 °C | | | 152.6 / 2.84 / 1.56 / 0.36 | ps / ps / ps / LSB | `make clk-crossed-dl` |
| Delay-line range / largest / smallest step / DNL | ff 0.665 V 100 °C | | | 162.0 / 3.07 / 1.89 / 0.26 | ps / ps / ps / LSB | `make clk-crossed-dl` |
| Delay-line range / largest / smallest step / DNL | R −15 %, C −10 % | | 188.2 / 4.41 / 2.11 / 0.48 | | ps / ps / ps / LSB | `make clk-crossed-dl` |
| Delay-line range / largest / smallest step / DNL | R +15 %, C +10 % | | | 240.5 / 6.03 / 1.41 / 0.63 | ps / ps / ps / LSB | `make clk-crossed-dl` |
| p0 delay drift, 0 to 100 °C | trained code (ss 22, ff 19), seed 1 | | +3.45 | +2.94 | ps | `make clk-drift` |
| Phase offset drift, 0 to 100 °C | same | | 1.73 | 0.89 | ps | `make clk-drift` |

The blocks bench and the sweeps scan the delay line in four runs side by side, each code held three input
periods. Adjacent runs share a code and are stitched there, so that no step is taken across runs: the
delay creeps by about 0.03 ps a code over a scan and starts afresh in the next run. At ss 0 °C the
operating point at code 0 needs a 1 GΩ shunt on every node (10 GΩ failed), and `signoff run
signoff/crossed.toml` keeps that case as a row. At ff and at ss 0 °C the largest step is the falling
step from code 3 to 4, where the first 4-unit segment turns on and c0 and c1 turn off: 5.43 ps at ff,
where every other step lies between 1.2 and 3.4 ps, and 7.67 ps at ss 0 °C, 0.33 ps under the 8 ps bar
that the locked row sets at ss.

Phase error over mismatch stays within the 4 ps budget in 42 of 45 runs (seeds 1 to 5, codes 0, 32 and
63, tt, ss and ff). The three misses are at ss, seeds 2 and 3, codes 32 and 63 (4.84 to 5.43 ps). They
come from the input switches of the two chains, whose threshold offsets meet a slow starved ramp at
every stage (ss seed 3, code 63 gives 4.77 ps with mismatch on those switches alone). Before the
sources were shared the worst figures were 20.96 ps at ss and 17.08 ps at ff.

The sampling instant moves by at most 3.5 ps (0.03 UI) over the whole temperature range at the trained
code, against a model margin at ss of 0.708 UI (about ±44 ps around the trained point), so the link needs
no retraining for temperature. The driver impedance drift over the same swing (+2.0 to +2.7 % at ss) is
taken out by the background calibration's one-LSB steps (tx_drift).

## Model

The model estimates the lane's 1e-12 eye from pulse responses, which are made by nodal analysis of the
16-port channel with these parts:
- the driver as a Thevenin source at the code nearest 75 Ω, with its fitted 20–80 % edge and amplitude vdd/2
- 200 fF pads at both ends, scaled by the corner's cfac
- the 50 Ω termination, scaled by rfac
- each multi-input comparator's fitted gains, pole, gain against common mode and compression

The through pulses, crosstalk from every other wire and the forwarded clock all enter through the code
matrix. For each of the 20 samplers (i = 4k + j, subchannel k, phase j) the model combines:
- every cursor within the 5 ns pulse window, with the symbols taken as independent and equally likely
- Gaussian noise of 1 mV rms
- the forwarded clock's crosstalk, from the worse of its two parities
- Gaussian random jitter of 1 ps rms

The decision threshold carries the sampler's residual offset after trim, offset + (trim − 64) × step. The
sampling instant is the clock's arrival at the receive pads (computed on the same channel), plus the
delay line's delay at the delay code, the phase's own timing offset from the clock-path runs and the
sampler aperture. These values are in the parameter file (`noise_v_rms`, `rj_s_rms`, `sampler.offset_v`,
`sampler.trim_step_v`, `clock.phase_s`). Error rates from the model are estimates under these
assumptions.

| Figure | Meaning |
|---|---|
| `delay_code` | delay code used |
| `model_hmargin_ui` | horizontal margin at 1e-12 (twice the shorter distance from the sampling point to the contour's edges), worst sampler |
| `model_hmargin_sampler` | index 4k + j of that sampler |
| `model_veye_mv` | vertical opening at 1e-12 at the sampling instant, jitter left out, referred through the comparator's compression, worst sampler |
| `model_hmargin_sc0_ui` .. `sc4_ui` | worst horizontal margin of each subchannel |

The model takes a `params.json` from the block fits at one corner (the `blocks` bench leaves it in its
model folder), or `--nominal CORNER` for design values, and optionally a `codes.json` with `pu`, `pd`,
`delay_code` and `trims` from the logic's training. Without codes it uses its own: the driver codes nearest
75 Ω, trims at each sampler's toggle point and the delay code at the centre of its passing window.

### Running the model on another channel

Any 16-port Touchstone file can take the place of the 24 mm route:

    python3 -m dahchord.stateye --params MODEL_DIR/params.json --touchstone CHANNEL.s16p [--ports LIST] [--codes codes.json]

By default ports 1 to 8 are the near (TX) end and 9 to 16 the far (RX) end, each in the order w0 w1 w2
ckp ckn w3 w4 w5, which is how `python3 -m dahchord.channel --touchstone` writes the project's route. A
file in another order is described with `--ports`, one `WIRE:END` label per file port (for example
`w0:near,w0:far,w1:near,...`). A file whose near ports do not pass mostly to their own far ends is
refused with a request for `--ports`.

The S parameters are renormalised to 50 Ω and interpolated onto the model's 62.5 MHz bins. The file must
start at or below 62.5 MHz (without a DC point, S(0) is taken as the real part of the lowest point), must
reach 20 GHz (above its last point the channel is taken to pass nothing, with a note on stderr), and no
through path may turn by more than 0.3 rad over an interpolated step. On our own route a 250 MHz step
moves the pulses by 4e-4 of their peak, a missing DC point by 3e-4 and data ending at 20 GHz by 7e-3; the
figures move by at most 2.3e-3 UI and 0.8 mV. Passivity and causality of a user's file are not checked,
and a pulse must settle within the 5 ns window.

The pulses and the clock's arrival are made again on the new channel, and every other parameter is kept.
Trained codes belong to the channel they were trained on, so we leave out `--codes` and let the model
re-centre the delay code. The table is one model run at ss, with the parameters from the `blocks` bench in
CI's clean-clone run of 31ab57f; the second channel is the route lengthened to 36 mm (4.47 dB at 4 GHz on
w1 against 3.0 dB), written with `python3 -m dahchord.channel --touchstone build/route36.s16p
--length-mm 36`.

| Figure | 24 mm, built in | 24 mm, from Touchstone | 36 mm, from Touchstone |
|---|---|---|---|
| `delay_code` | 23 | 23 | 22 |
| `model_hmargin_ui` | 0.652 | 0.652 | 0.676 |
| `model_veye_mv` | 180.5 | 180.5 | 143.4 |
| worst subchannel | SC1 | SC1 | SC1 |

The route written and read back gives the built-in figures exactly (`tests/test_touchstone.py`). On the
longer line the vertical eye falls by 37 mV while the horizontal margin rises by 0.025 UI, so in this
model the horizontal margin does not always fall with loss; a 72 mm line lowers both. At the codes the
logic trained on the same parameters (`--codes`), the built-in route gives 0.708 UI and 177.1 mV.

## Lane over mismatch seeds

The lane's results at seed 1 are in the README. At ss the lane appends each subchannel's worst short
pattern to the sent stream after the 127-UI PRBS window: for each subchannel in turn a decided 1 and a
decided 0, each with every other symbol of the four UIs before and the one after set against it, as the
fitted pulse responses at the trained codes give it (60 UI in all). Both eye figures and the model
agreement count those UIs. In CI's run of 31ab57f (seed 1) the pattern lowers the ss eyes from 188.6
to 188.2 mV and from 0.734 to 0.727 UI. In a run before the delay line's sources were shared (seed 1,
`signoff sim signoff/lane.toml lane --corner ss`) it lowered them from 188.4 to 181.6 mV and from 0.695
to 0.688 UI, of which the model predicted 4.3 mV.

`make lane-seeds` runs the ss lane at mismatch seeds 2 to 5, each with its own block fits, training,
worst pattern and deck (transistors). Seed 3 ran in a second invocation after its first stopped at the
receive side's operating point under KLU (recorded in Design failures).

| Seed | Errors / bits | Eye, with the pattern | Eye, PRBS window alone | Delay code | Model against transistor eye |
|---|---|---|---|---|---|
| 2 | 0 / 935 | 186.0 mV, 0.695 UI | 193.7 mV, 0.703 UI | 23 | 14.4 % (SC4) |
| 3 | 0 / 935 | 167.3 mV, 0.695 UI | 175.4 mV, 0.711 UI | 22 | 8.9 % (SC4) |
| 4 | 0 / 935 | 189.2 mV, 0.711 UI | 189.2 mV, 0.711 UI | 19 | 8.2 % (SC3) |
| 5 | 0 / 935 | 173.7 mV, 0.648 UI | 178.4 mV, 0.664 UI | 21 | 7.8 % (SC2) |

Every seed meets the lane's rows at ss (at least 50 mV and 0.55 UI, model within 20 %). The trained
sampling instant sits 23 to 31 ps from the transistor eye's centre.

## Wire loads

ASAP7 draws no analog block, so every row is signed off at twice the estimated wire load (0.30 fF on
every local net). Two generated tables set each margin at 1x beside 2x at every corner, with the share of
its limit left at 2x:

- `doc/margins.md` (`make margins`) holds the lane's and the blocks bench's figures: 1x from `signoff sim
  signoff/margins.toml blocks|lane --corner tt_1x,ss_1x,ff_1x` on this version's netlists, 2x from CI's
  clean-clone run of 31ab57f, whose netlists and benches are the same.
- `doc/margins_rx.md` (`make margins-rx`) holds the MICs' gain and output common-mode shift over
  vtt ± 100 mV and the sampler's trim range.

The table below takes each margin at its worst corner.

| Margin | Corner | 1x | 2x | Change | Limit | Table |
|---|---|---|---|---|---|---|
| Vertical eye, worst subchannel | ss | 190.8 mV | 188.2 mV | −2.7 mV | ≥ 50 mV | `doc/margins.md` |
| Horizontal eye, worst subchannel | ss | 0.734 UI | 0.727 UI | −0.007 UI | ≥ 0.55 UI | `doc/margins.md` |
| Model margin at 1e-12 | ss | 0.732 UI | 0.709 UI | −0.023 UI | ≥ 0.3 UI | `doc/margins.md` |
| Model against transistor eye | ss | 2.85 % | 6.23 % | +3.38 % | ≤ 20 % | `doc/margins.md` |
| Return loss, worst wire | ss | 15.38 dB | 15.38 dB | 0 | ≥ 14 dB | `doc/margins.md` |
| Driver impedance after calibration | ff | 73.84–74.45 Ω | 73.84–74.45 Ω | 0 | 75 Ω ± 10 % | `doc/margins.md` |
| Inner levels after calibration, largest error | ff | 0.41 % | 0.41 % | 0 | ≤ 10 % | `doc/margins.md` |
| Delay-line range | ff | 155.9 ps | 162.1 ps | +6.2 ps | ≥ 125 ps | `doc/margins.md` |
| Delay-line largest step | ss | 5.79 ps | 5.48 ps | −0.31 ps | ≤ 8 ps | `doc/margins.md` |
| Clock-path phase error, seed 1 | ss | 2.24 ps | 2.63 ps | +0.39 ps | ≤ 4 ps (budget) | `doc/margins.md` |
| Sampler trim range, shorter side | ss | 108.0 mV | 106.7 mV | −1.3 mV | ≥ 100 mV | `doc/margins_rx.md` |
| Sampler trim range in σ (σ of seeds 1–5 at 2x) | ss | 4.9 σ | 4.8 σ | −0.1 σ | | `doc/margins_rx.md`, `make rx-seeds` |
| MIC gain over vtt ± 100 mV, lowest (ab, mean) | ss | 4.60 dB | 4.60 dB | 0 | ≥ 3.52 dB (1.5) | `doc/margins_rx.md` |
| MIC output common-mode shift, largest (avg) | tt | 14.4 mV | 14.4 mV | 0 | ≤ 30 mV | `doc/margins_rx.md` |
| Energy per bit | ff | 0.376 pJ | 0.379 pJ | +0.003 pJ | ≤ 0.8 pJ | `doc/margins.md` |

Doubling the wire load costs at most 5.1 mV of vertical eye (tt), 0.008 UI of horizontal eye, 0.023 UI
of model margin (ss) and 2.2 mV of trim range (ff). The DC figures (impedance, inner levels, return
loss, MIC gain and common-mode shift) do not move. The largest delay-line step at ff is 7.88 ps at 1x
against 5.43 ps at 2x (the falling step from code 3 to 4, see Clock path). Three margins keep
under a fifth of their limit at 2x:

- Return loss at ss (15.38 against 14 dB). The pad's 200 fF alone gives 15.8 dB at ss, so the receive
  side's own 29 fF costs 0.4 dB and nothing on it can buy back more than that.
- Calibrated impedance against the band's edges (8 to 11 %). Calibration centres it on 75 Ω, the middle
  of the band (73.8 to 76.2 Ω over seeds 1 to 5), so there is nothing to re-centre.
- Sampler trim range (7 % at ss, 18 % at ff). The same DAC weight sets this bar and the 2.5 mV step
  bar, and the step has 7 % left at ff (2.32 mV). A weight of at least 0.937 and at most 1.078 times
  the present one meets both, so the present weight is already centred between them; the reason
  stands beside the weight in `rx_sa`'s netlist. More room needs less spread of the trim gain over the
  corners, not another weight.

Before the delay line's stage sources were shared, the clock path's phase error at ss left under a
fifth of its budget at 2x (3.31 ps). It now leaves 34 % (2.63 ps).

## CI cost

CI's clean-clone run of commit 31ab57f (`bash .ci/run`, 8 cores, empty HOME) took 32.5 minutes of wall
time and 236.7 CPU-minutes (user and system, from `time`). Every bench corner starts together about 1.1
minutes in, after set-up, pytest (411 tests, 20 s) and `signoff run signoff/crossed.toml` (17 s);
`blocks` runs at nice 10 so that the lane goes first. The faults run after the rows.

| Bench | Corner | Wall (min) | CPU (min) | Note |
|---|---|---|---|---|
| lane | tt | 21.3 | 30.7 in segments | fits and training 5.5 min wall, then three segments of 76 UI |
| lane | ss | 23.1 | 32.6 in segments | fits and training 5.3 min wall, then three segments of 96 UI with the worst pattern |
| lane | ff | 27.0 | 45.3 in segments | fits and training 5.7 min wall, trapezoidal 2 ps |
| blocks | tt, ss, ff | about 25 each | not printed | nice 10; from the command logs' times |
| logic | none | 5.2 | 2.3 | |
| faults: fault-logic, fault-model-row, fault-circuit | tt, ss | 4.5 together | not printed | logic bench; blocks at ss twice |

The segment CPU figures were measured with every bench corner sharing the cores. The blocks bench and
the faults do not print their own CPU. A later clean-clone run of 0601e60, whose netlists and benches
are the same, took 29.6 minutes and 212.0 CPU-minutes with the same figures. CI has not been run on 2
cores. The CPU alone would take at least 106 minutes there, and with every bench corner sharing two
cores a lane segment could pass ngspice's 60-minute time-out a run.
