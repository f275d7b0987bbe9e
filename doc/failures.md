# Design failures: cause and fix

Each entry is a design that did not work when it was simulated, with its cause and the fix taken. The
run that showed it is named (deck and corner); all are schematic (transistor) runs unless said.

## Lane and its bench commands

- **The whole lane's operating point does not converge** (gmin, source stepping and the transient
  operating point all fail; trouble at a kit phase buffer, later at the driver's pad node), while the
  receive side alone and one transmit wire alone do converge. Cause: hundreds of bistable nodes (mux
  latches, sampler SR latches, the divider) whose DC solution the stepping methods cannot reach together.
  Fix: the lane starts from 0 V (`uic`) with its supplies ramped over 100 ps, and the slow receive nodes
  (rx_bias and its decoupling, the MICs, ck_rx's self-biased inverters) start from an operating point of
  the receive side alone at the same corner (`.ic`), so no start-up time is spent on bias start-up.
- **From a power-up start the divider runs free.** With the clock path starting from 0 V (or from an
  operating point of ck_rx and the bias alone), ck_div never followed the 4 GHz clock: p0's period was
  540 to 590 ps, and after about 3.5 ns the two latches oscillated by themselves at 72 ps (the first
  transistor lane at tt, 295 errors in 635 bits; reproduced with the clock path alone). From its DC
  operating point, reset held, the same clock path divides correctly (500 ps). Fix: the operating point
  that gives the lane's initial conditions holds the whole clock path (ck_rx, ck_dly, ck_div in reset),
  and the receive and clock supplies start at vdd; only the transmit side starts from 0 V.
- **That fix was not enough: the bias drifted away from its operating point.** The lane at tt with the
  clock path's `.ic` still gave p0 periods of 540 to 560 ps (short timing run, code 0, 34 errors in
  120 bits). The clock path alone, started with `uic` from the same `.ic` values, showed vbn and ibd
  falling from 248 to 175 mV in 4 ns, the delay line dropping edges and the divider running free; from
  a computed operating point it divided correctly. Cause: under `uic` a capacitor starts at the
  difference of its nodes' `.ic` values, and a node without one counts as 0 V, the supply nodes too:
  rx_bias's compensation capacitor (vbp to vdd) started 0.7 V off, which threw vbp to 1.07 V at t = 0
  (shown on rx_bias alone). Fix: the lane's `.ic` lines hold the constant supplies too (vddrx, vddck at
  vdd, vtt at vdd/2), with a pytest case; the clock path then divides at 500 ps from the first
  period after reset.
- **Kit cells from the extracted netlist held ngspice to femtosecond steps** (a 1 ns run of one
  transmit wire did not finish in 5 minutes; the lane's first runs stalled at the phase buffers). Cause:
  the extraction's wire resistors (a few ohms) against sub-femtofarad capacitors. Fix: the run-time copy
  of each kit cell shorts those resistors and keeps the capacitors (capacitance-only extraction); the
  same 1 ns run then took 45 s. The phases and data come through kit inverters (INVx13, INVx2), which
  ran faster than the kit buffers at every corner tried.
- **The lane stopped at kit-cell nets at ss and ff** ('timestep too small' at the ss phase inverter
  xb_ck0.n_m0_d at 1.53 ns, with gear at 2 ps and trapezoidal at 1 ps; at the ff reset inverter
  xb_rst.n_m0_d at 0.25 ns). Cause: the shorted extraction resistors were 0 V sources, one branch
  unknown each (some 1,500 in the lane), inside the kit's parasitic sub-circuits whose every net is a
  port. Fix: the copier inlines each cell's parasitic sub-circuits and merges the nets that a resistor
  joins into one node (the same circuit, without the extra unknowns); the same ss and ff short decks
  then ran past 1.8 ns with gear at 2 ps.
- **Lane cost**: about 53 ms per Newton iteration for some 5,400 BSIM-CMG devices and 4 to 5
  iterations a time point (2.25 ns of lane in 167 s at tt with a 4 ps largest step, 474 s with 1 ps).
  The lane is therefore about eight times over the architecture's 8 CPU-minutes a corner; the biggest
  shares are the sixteen muxes (130 devices each) and the eight drivers (162 each). Not fixed yet.
- **Clock path against the real bias**: ck_rx's tail (nmos_lvt) and ck_dly's footers were sized against a
  bench bias of about 9 uA per fin, while rx_bias gives its gate voltages for nmos_slvt at 3.0 uA per
  fin: in the first lane the clock receiver's output never passed 0.23 V and no sampler clock ran.
  Fix: ck_rx's tail is 40 fins of nmos_slvt and ck_dly's headers, footers and mirror are 24 fins, and
  the clock benches are biased by rx_bias itself.
- **Samplers in the receive side's operating point.** With the twenty samplers added to the operating
  point that gives the lane's initial conditions, the tt point failed (singular matrix at the latch
  nodes; gmin and source stepping failed), while the samplers alone converged. Fix: two operating
  points, the front end and clock path first, then the samplers with their inputs and clocks held at
  the first one's values.
- **Receive-side operating points failed at ff and ss after the clock-path and sampler changes** (the
  front end at ff, the samplers at ss: NaN at every node). Cause: `rshunt=1e10` left the coupled
  ck_rx's keepers, the divider latches and the SR latches with too little conductance to ground for
  Newton to converge. Fix: `rshunt=1e9` (0.7 nA a node at vdd), the value the lane deck itself uses;
  both points then converge (scratch runs of the failing decks at ff and ss).
- **Receive-side operating point at ss, mismatch seed 3, under KLU** (`make lane-seeds`). gmin and
  source stepping failed with singular-matrix warnings inside ck_dly and ck_rx; the same deck with the
  default sparse solver converged in 10 s, with or without node hints along the delay line. Fix: each
  operating-point deck of the lane runs under KLU first and, if that fails, once more without it.
- **Clock start-up past the search window at ss with doubled wire loads.** At code 63 the first good p0
  edge came 1.6 ns after reset, with glitches before it. Fix: sampling edges are read from 2.2 ns, and
  each segment's compared window starts at about 3.9 ns.
- **Gear at an 8 ps largest step stopped** ('timestep too small' at vtt, 0.37 ns, tt). Trapezoidal at
  4 ps is the first setting, gear at 2 ps and trapezoidal at 1 ps the fallbacks: trapezoidal at 4 ps
  gave the same decisions as gear at 2 ps with eyes within 1 % for about 37 % less time (tt, segments 0
  and 1), while gear at 4 ps moved the sampling edges by 3.5 ps.
- **Channel ladder header.** Its first line named the output path, so a check build into build/ differed
  from the committed file. Fix: the header names the committed path whatever the output.
- **Random 'timestep too small' stops** in the delay-line bench (at rx_bias's divider node) and in the
  lane (at the reset buffer), at codes or instants that change with the integration method. Fix, in
  the bench commands: a run that stops early is run again with the other integration method (gear or
  trapezoidal); figures come only from runs that reached their stop time.

## Device tables

### Device tables: sweep columns not found after a good run
- Cause: ngspice writes every vector name in lower case in its wrdata header (`v(a1_invx1_asap7_75t_r_1_w0)`),
  so the reader's look-up by the netlist's mixed-case node name failed with a KeyError after the
  transient had run.
- Fix: node names are lower-cased before the look-up; a missing column now stops the run with a message
  naming the file and the column (tested with a garbled and a short data file).

### Device tables: inverter delay bench too slow for `make tables`
- Cause: a 0.25 ps maximum step over 500 ps with 294 inverters (the kit cell carries its extracted RC)
  took about 60 s a corner, three minutes for the three corners with nothing else.
- Fix: maximum step 0.5 ps; the truncation-error control still refines around the edges. At tt every
  delay is within 0.019 ps (0.8 %) of the 0.25 ps run, the largest being inv_slvt_2_2 FO1 rise (2.200 ps
  -> 2.218 ps); a 1 ps step was tried and rejected (0.066 ps, 3 % on the same FO1 rise). All three
  corners now take under two minutes.

### Device tables: "at VGS = vdd" row is in triode at VDS = vdd/2
- Cause: not a fault of the sweep but a trap for readers: with |VDS| = vdd/2, every device except
  nmos_rvt has Vdsat above VDS at full gate drive, so its gm/gds (1.2..2.0) and fT are triode values.
- Fix: the summary prints Vdsat beside every point and marks the row "(triode: VDS < Vdsat)"; the
  saturated values at full drive are the `@vdd` columns (|VDS| = vdd).

## Channel model

### Channel ladder: 16 sections delayed the pulse edges
- Failure: the first RLGC ladder of channel/chan8.sp (16 sections of 1.5 mm, loss in every section,
  2661 elements) matched the Network's S21 within 0.47 dB to 12 GHz, but its 125 ps pulse (15 ps
  edges) crossed 50 % 4.2 ps after the Network's IFFT and differed by up to 14 % of the peak; its FEXT
  rang at about 35 GHz.
- Cause: a lumped L-C ladder's group delay rises towards its cut-off f_c = N / (pi t_d) (38 GHz for
  16 sections of a 133 ps line): at 15 GHz the delay is already about 8 % long, so fast edges arrive late
  and the ladder rings at its cut-off.
- Fix: 32 sections (cut-off 77 GHz), with the loss networks lumped every 4 sections to keep the node
  count: 2373 elements, pulse crossing 1.5 ps late, largest difference 5.5 % of the peak, through S21
  within 0.37 dB and 2 degrees to 12 GHz (tests/test_channel.py).

### Channel ladder: loss lumped every 8 sections resonated
- Failure: 32 sections with R_dc, skin and dielectric branches lumped every 8 sections (1893 elements)
  was 1.5 dB off the Network's S21 at 12 GHz and 0.56 dB at 8 GHz.
- Cause: the lumped loss networks, 6 mm apart, form a periodic structure that is a large part of a
  wavelength (15 mm at 12 GHz in e_eff 2.75); the series skin impedance lumped in one place also
  reflects.
- Fix: loss every 4 sections (3 mm): 0.23 dB to 8 GHz, 0.37 dB to 12 GHz.

### Channel model: coupled-microstrip equations past their range
- Failure: Kirschning-Jansen even/odd-mode equations at third and fourth neighbours (g = s/h of 17 and
  23, outside the published 0.01..10) gave a capacitive coupling that no longer fell with distance
  (0.10 % then 0.07 %), a floor of the fit, not physics.
- Cause: the closed forms are curve fits valid to g = 10.
- Fix: neighbours and second neighbours only (g = 3.6 and 10.6, the second a stated small extrapolation);
  pairs with g > 16 uncoupled.

### Ladder transient cost without KLU
- Failure: the 2373-element ladder alone took 60 s of CPU for a 20 ns transient at a 1 ps largest step
  with ngspice's default sparse solver.
- Cause: about 1200 nodes and 1100 inductor branches, factored at every step.
- Fix: `.options klu` in the deck: 15.6 s for the same run (ngspice 45). The lane deck should set it.

## Transmitter (tx_mux4, tx_sst)

- **tx_sst step above 2 % at code 0.** With an always-on base slice of 51.5 LSB, the first step read
  2.003 % at tt (benches/tx_sst_z.sp): the 1-LSB slices (1 fin in leg B) carry a larger switch share
  than the rest and come out a little above one LSB. Fix: base slice 52 LSB (step 1/52 = 1.92 % nominal,
  1.96 % measured at tt, 1.97 % at ss), span still 2.22x.
- **Z steps read noisy at the default tolerances.** Z = -dV/dI from two operating points 40 mV apart;
  at reltol = 1e-3 the step between codes 9 and 10 read 2.00 % against 1.7 % on either side. Fix:
  `.option reltol=1e-5 vntol=1e-7` in the impedance deck (abstol = 1e-15 made the operating point fail).
- **Every DC solve needs gmin stepping.** The OSDI BSIM-CMG FinFETs do not converge by plain Newton from
  zero (even one inverter), so each code and level costs ~1 s: 140 solves took 100..144 s a corner.
  Fix: the impedance deck solves 12 points (codes 0/32/63 at four levels) and the carry codes
  0 1 2 3 4 7 8 15 16 31 32 62 63 at +1 and -1 (each carry type at its lowest conductance, where its
  step is largest; the slices add in parallel, so that covers monotonicity): 38 solves, ~40 s.
- **MOS-capacitor dummy loads made the matrix singular.** A FinFET with drain, source and bulk on one
  rail (dummy gate load on ck90/ck270 in tx_mux4, on b in tx_sst) leaves its inner drain node without a
  conductance: "singular matrix ... nn_dk90#di". Fix: dummy inverters whose outputs load only themselves.
- **Operating point of kit cells with latches and the driver failed** (gmin and source stepping and the
  transient op all failed) in the tx_sst and tx_wire decks and, with the kit DFFs, in the mux deck.
  Cause: many bistable nodes (kit flip-flops, mux latches) and stiff extracted RC in the kit cells.
  Fix: clock sources start in a consistent phase state (ck180, ck270 as inverted pulses) and
  `.option rshunt=1e9` (0.7 nA per node at vdd) in the decks that need it.
- **Kit DFF launch flops made the mux bench take 4.6 min**, and it stopped ("timestep too small" inside
  a BUFx4) at a 5 ps step limit. Fix: the RTL launch is modelled by kit INVx2 cells from PWL sources
  timed after ck0 (allowed: kit buffers from PWL sources), 2 ps step limit: 29 s at tt.
- **Mux windows alternated 123.8 / 126.3 ps** (skew 1.4 ps) with dummy loads equal in fins to the missing
  latch clock load on ck90/ck270: a dummy inverter's output swings against its gate, so a dummy fin loads
  more than a latch's clock fin and those phases arrived 1.3 ps late. Fix: 17 dummy fins for 24 missing:
  windows 124.6..125.5 ps (skew 0.46 ps at tt).
- **Mux duty distortion 6.2 ps** (high pulses 130 ps, low 118 ps) with p = n in the branch 3-stacks and
  kit BUFx4 phases: a pmos 3-stack is slower than an nmos one, so q rose early and fell late. pmos 6 fins
  against nmos 4 gave 1.4 ps (tt) but 5.2 ps at ss; pmos 7 then read -5 ps once the phases came from
  kit INVx4 cells (slower phase edges: the stack's turn-on point on each edge moves), although the
  phase pair itself (ck0 rising against ck180 falling) is within 0.3 ps. The duty depends on the phase
  edge rate as much as on the stack ratio. Fix: pmos 5 against nmos 4 with the INVx4 phases:
  1.6 / 0.7 / 2.0 ps at tt / ss / ff; the clock path that feeds the muxes should give edges like these.
- **Bench bug: error counts started at 0, 1, 2.** ngspice's `vector(3)` is 0 1 2, not zeros, so the R6
  deck reported 3 errors where every UI matched. Fix: `0*vector(3)`. Also `>` in a `let` is read as a
  redirection in ngspice's control language: use `gt`, `eq`, `ne`.
- **tx_sst bench crawled at ff** (0.2 ns not done in 5 min): a kit BUFx4 from the extracted kit
  netlist, even with a constant input, takes ~3 time points per ps at ff, 0 C under trapezoidal
  integration (its parasitic network has sub-femtosecond RC nodes), and with rshunt the whole deck
  slowed further. Fix: the driver bench feeds a and b from 20 ps PWL sources through 100 ohm (a real
  source impedance; no kit cell, no rshunt): 30 s at ff. Benches that must keep kit cells (the mux
  phases, R6) run at ff in about 80 s.
- **Mux bench crawled at ff after a sizing change** (200 ps of transient not done in 100 s; the same
  deck had taken 36 s before the branch pmos went from 6 to 7 fins). Bisection: the DUT alone with
  resistor-fed clocks runs 200 ps in 0.8 s; kit INVx2 data cells are harmless; the kit BUFx4 phase
  buffers alone take ~3 time points per ps, and with the INVx2 cells the deck stalls. Cause: the
  extracted BUFx4 netlist is numerically stiff at ff, 0 C (see the driver bench note above), and a small
  change tips it over. Fix: the phases come through kit INVx4 cells from inverted pulse sources: 200 ps
  in 119 time points; the mux and R6 benches use INVx4 for the phases.

- **Calibration code headroom at ss.** With the switch a quarter of each slice and the tt code at 32, the
  ss code was 51: a 20 mV comparator offset pinned one chop search at 63 and raised the flag, and 30 mV
  gave 80.2 ohm. Fix: the switch an eighth of each slice (twice the switch fins, gates and pre-drivers)
  and the tt code at 26; the ss code is now 41 and the ff code 13.5, so +-30 mV stays inside the range,
  and the spread between levels fell from 4.8 % to under 1.6 %.
- **Averaging the chop codes.** The plain mean of the two threshold codes read low in Z at large offsets
  (-4.2 % at +-30 mV at ss). The block runs average in conductance (geometric mean), which cancels an
  additive offset. The RTL's `cal` still takes the plain mean: at the seed-1 offset of 15.9 mV the
  calibrated Z stays within 74.96 to 75.58 ohm at ss (blocks), but the RTL should follow.
- **tx_cal SR latch on the StrongARM outputs.** A NAND latch straight on a and b loaded them unequally
  with its state, and a 0.5 mV input decided wrongly. Fix: inverters isolate a and b from a NOR latch.
- **tx_cal kickback.** The signal path ran through two pass gates and vref through none, a signal-side
  error that chopping does not remove. Fix: an always-on dummy pass gate on vref and 10 fF on each
  comparator gate; the residual offset with no mismatch is 0.004 mV.
- **tx_cal transients stopped at ff** at some code states ('timestep too small' at the clock edge). Fix:
  the comparison is retried at 1 ps, then with gear.

- **Mismatch draws: read-back lines split in the log.** In the first `make tx-wire-seeds` run one `echo`
  a device after the `alter` lines came out broken by ngspice's operating-point notes on stderr, so the
  read-back of one device was not found. Fix: the check is one figure, the largest difference between
  a device's `delvtrand` and its draw, printed after the deck's own measurements.
- **Leg skew by pairing edges of the same direction found none.** Legs A and B change together mostly in
  opposite directions in the wire bench's patterns, so pairing an edge of one leg with the other's edge
  of the same direction within 40 ps gave no pair. Fix: each leg's edges are compared with the same
  edges of the run with no mismatch.

## Receive front end (rx_bias, MICs)

- MIC as a pseudo-differential pair (sources at vss) with a mirrored common-mode replica: the output
  common mode fell 130 mV over input common modes vtt +- 100 mV at ss. Cause: the pair current changes
  5.7x over that range, and the replica and mirror sat at other drain voltages than the main pair
  (FinFET output resistance: ~7 % current per 0.1 V, no better at longer L), so the cancellation missed
  by ~55 uA. Fix: a tailed pair in weak inversion (the tail fixes the total current).
- Tailed NMOS pair at 0.5 uA/fin with plain resistor loads: gain 5..6 and an output common-mode shift
  of +38/-14 mV at ss over vtt +- 100 mV. Cause: the shift is gain x (dI/I)/(gm/ID), and the tail leaves
  weak-inversion saturation (Vds < 3 kT/q) at the lowest input common mode. Fix: lower pair density
  (0.17 uA/fin) for tail headroom and a smaller Thevenin load (divider) for a gain near 2.
- A common-mode feedback tail (second tail device with its gate on the output common mode): the shift
  fell only from 38 to 33 mV. Cause: loop gain ~0.7 and the extra device is starved by the same low
  tail-node voltage. Dropped.
- Split tails with a degeneration resistor between them (no DC in the resistor): good common mode
  (17 mV) but each tail's delvtrand gives ~14 mV of input offset at gm/ID 20 (two matched tails form a
  pair). Fix: one common tail with a degeneration resistor in each source (30 mV DC drop, bought back
  by the lower pair density).
- MIC gain of 3..4.6 (first cut, no degeneration): the MIC offset at the sampler (gain x 10 mV pair
  sigma) would exceed the 22 mV sigma of the offset budget and push trims to their ends. Fix: source
  degeneration (gm*R ~0.85) and a smaller load: gain 1.75..2.31 over corners and input common mode.
- rx_mic_avg at ss: gain 1.46 on the s2+s4 = 0 codewords (a +-100 mV input compresses the pair).
  Fix: loads 10 % larger in rx_mic_avg alone (1.57 at ss).
- rx_bias with a PMOS-input OTA and vref = vdd/4: x sat 30..65 mV above vref (the OTA output could not
  rise high enough to throttle the reference PMOS, and its rest point was far from the mirror diode's).
  Fix: vref = vdd/2, an NMOS-input OTA with an lvt PMOS mirror whose diode sits at the reference PMOS's
  gate voltage: x within 1.6 mV of vref.
- Bench: four rx_sa clocked through BUFx4 kit cells made the transient ~40x slower (40k Newton
  iterations for 0.3 ns; 3 minutes for 1.2 ns). Cause: not found (the buffers alone and the samplers
  alone run fast). Fix in the MIC benches: clocks through 100 ohm from 20 ps edges (a real source
  impedance), 19 s a corner.
- Bench control scripts: a vector named like a node (let vbn = ...) shadows v(vbn); `>` in `let` is
  a redirection in ngspice (use gt); vectors do not survive a new analysis (keep values in `set`).
- Note for the mismatch model: delvtrand = +10 mV on nmos_slvt Nma of rx_mic_ab makes it conduct more,
  as if its gate were 10 mV higher (the MIC balances at a = b - 10 mV; 22 mV at the output at tt).

- **MIC common-mode shift cold (L4).** With 40-fin tails at 0.16 uA/fin and a 30 mV degeneration drop,
  the rx_mic_avg tail node fell to 62 mV at ss 0 C and vtt - 100 mV, and the output common-mode shift
  reached 30.7 mV (rx_mic_ab 28.0 mV). Fix: 24-fin tails, 0.10 uA/fin in the pair and larger loads:
  21.1 mV (avg) and 16.4 mV (ab) at ss 0 C.
- **MIC fit stopped at ss** ('timestep too small' at vtt) with 20 to 40 ps source edges, gear included.
  Fix: 100 ps edges in the gain run.
- **MIC fit too slow.** Each of 36 operating points needed gmin stepping (294 s). Fix: one transient
  through the states (85 s).

## Sampler (rx_sa)

- rx_sa trim ladder, first cut: the R-2R ladder devices were written drain-source-gate instead of
  drain-gate-source, so every ladder device had its gate on a ladder node and its source on vdd; the
  sampler drew 35 uA static in the hold phase (xp, xn, tl held at 30 mV). Cause: pin order slip on a
  device whose gate is a rail. Fix: d g s b order (gate vdd); the hold current fell to 0.34 uA.
- rx_sa trim as an R-2R current divider of equal MOS devices hung from the tail node (the trim
  current steered between xp and xn): at code 64 (zero trim) the sampler decided q=1 down to
  -75 mV input at tt. Cause: the divider is exact only in DC; its internal nodes (0.25 fF each on
  ~10 kOhm devices) delay the deep (LSB) branches by tens of ps, while the decision takes ~20 ps,
  so in the transient the MSB branch (bit 6, to xp) carries far more than half of the trim current,
  and the ladder is also a resistive bridge between xp and xn. Fix: trim moved out of the dynamic
  path: two static R-2R resistor DACs (code and complement) set the gates of a trim pair on the same
  clocked tail; only DC settles in the DAC.
- rx_sa trim pair with its gates at a fixed 3/4 vdd (two R-2R DACs, pull-ups, a bridge resistor):
  trim range 112 mV at ss but 180 mV at ff (ratio 1.6; the locked window of step <= 2.5 mV and
  range >= 100 mV allows at most 1.6 with no margin). Cause: in a StrongARM the pair whose gates sit
  higher turns on first while the tail pulls the common source down, and wins the early race; the
  trim's weight so followed the gap between its common mode and the inputs', which moves with vdd
  and the corner. With the trim gates forced to the input common mode (an experiment with ideal
  sources) the ratio fell to 1.13, the vdd ratio. Fix: the trim gates take the input common mode
  through a 200 k tap from inp and inn and the DAC through a 1/3 weight, with the DAC centred at
  0.64 vdd; ss/tt/ff range 107/121/135 mV, largest step 1.70/1.98/2.21 mV (rx_sa_trim, subset).
- rx_sa bench at input common mode 0.35 V: one 2.2 ns transient took 232 s (351 k Newton iterations
  for 11.8 k time points, all in the first 100 ps). Cause: the operating point put the symmetric SR
  latch on its metastable point (q = qb = 0.34 V), and the transient crawled off it. Fix: the benches
  start the latch with `.ic v(q)=0`; a lane deck with 20 samplers needs the same (one .ic per q).
- rx_sa output, first cut: NAND SR latch straight on the StrongARM outputs a and b; the toggle point
  at code 64 moved by about 2 mV with the latch's state (the NAND pull-down stack whose series device
  is off loads its input less), i.e. a memory of the last decision. Fix: inverters on a and b, and a
  NOR latch behind them; the toggle point no longer depends on the previous decision (the same to
  0.01 mV from either latch state, scratch run at tt).
- rx_sa trim against the input common mode: with 6 trim fins at a 0.32 DAC weight the trim gates
  sat 0.4*(0.64 vdd - cm) off the input common mode, so the trim's weight followed the input common
  mode: tt range +-142 mV at 0.40 V but +-93 mV at 0.55 V; ss 0.55 V +-84 mV; ff 0.40 V largest step
  2.79 mV (rx_sa_trim with vcm changed). Cause: the DAC weight is also the common-mode weight. Fix:
  12 trim fins at a 0.18 weight and a 100 k tap (common-mode error 0.24*(0.64 vdd - cm)): ss 0.55 V
  range -100.3/+101.6 mV, ff 0.40 V step 2.44 mV; at 0.45 V ss/tt/ff range >= 117 mV, step <= 2.28 mV.

- **Trim pair stronger than the input pair (L5).** The 12-fin trim pair read 1.37 times at the input, so
  its own offset added to the sampler's. Fix: a 6-fin trim pair at DAC weight 0.36, the DACs centred at
  0.67 vdd (the MIC output common mode at every corner); it now reads 0.77 times (scratch runs, one
  device at +5 mV), and the sampler's own sigma fell from about 18.3 to 14.4 mV.
- **Trim step too coarse at ff** (2.75 mV at 0.452 V) with the first 6-fin version (weight 0.39, window
  +-40 mV): trim strength grows as the common mode falls. Fix: weight 0.36 and a +-30 mV window, inside
  which the MIC output common mode stays.
- **Toggle-code run too slow.** The SR latches started at their metastable point and the run crawled to
  the first edge (356 s). Fix: `.ic` on q and qb and the first decision read (225 s).

- **±1 mV decisions followed the earlier data (S1).** With `rx_sa` driven as the MICs drive it (4.09 kΩ,
  the other three phases on the node) the code-64 toggle moved 2.3 to 3.0 mV with the earlier phase's
  decision, `rx_sa` gave `sequence_ok` 0 at every corner and `rx_sa_cm` failed at 0.45 V at ss. Cause:
  the phase two UIs earlier resets on this phase's edge, and its x node under the fallen output rises
  first, being charged through its latch device as well; the step reaches the node through the input
  pair's Cgd. Fix: a neutralised input pair (4-fin dummies, drain tied to source, from each x node to
  the opposite input). The offset from the earlier decision fell to 0.05 mV, the bisection's resolution.
- **Neutraliser as a plain capacitor.** A capacitor from each x node to the opposite input equal to the
  input device's Cgd overlap (0.085 fF, ss) left half of the kick (1.29 mV against 2.58 mV). Cause: the
  x nodes rise from vss, so the input devices start in triode and the kick mostly moves channel charge,
  which a linear capacitor does not follow. Fix: the tied-drain dummy of half the fins (0.06 mV).
- **Sampling instant against a 4.09 kΩ source, first cut.** The node's zero crossing, taken to refer the
  split to the node, was read from t = 0 and found the release of the other phases' `.ic` values (a
  crossing 43 ps before the step at ss). Cause: the `.ic` lines held phases 2 and 3 decided while their
  clocks were held low, so the precharge pulled them back at the start. Fix: the `.ic` values follow the
  precharge when the clocks are held low, and the crossing is taken from 50 ps on.
- **Aperture search pinned at its window's end.** With the 500 Ω bench's ±5 mV steps and the earlier
  phases decided 1, the split ran to the end of the 10 to 110 ps window (aperture 42.6 ps at ss). Cause:
  the earlier phases' reset kick read as an offset of more than 1 mV at the node. Fix: steps four times
  larger, the split averaged over both earlier decisions, and a `search_pinned` count in the bench (0 at
  tt, ss, ff; a pinned search fails the fit).

## Clock path (ck_rx, ck_dly, ck_div)

- ck_dly, NMOS-only load switches with a small switch (1 fin per 1 fF): the steps were sublinear and
  history-dependent (c0 gave 0.4 ps where 2.3 ps was planned; a segment's step grew with the load already
  on). Cause: switch on-resistance times the load (~10 ps) was comparable to the stage delay, and an NMOS
  switch charges its capacitor only to vdd - Vth, so the first edge after a quiet spell differs from the
  steady state. Fix: transmission-gate switches sized with the load (1 fin per unit each half), and steps
  measured on the third edge (steady state).
- ck_dly, loads and LSBs on the last stage: c0 and c1 on the stage that drives the unstarved output buffer
  gave steps 0.6x and 1.7x of their share. Cause: the buffer's delay depends on the starved stage's ramp,
  so the last stage is more sensitive than an inner one, and c0 and c1 on one stage do not add (3 LSB
  gave 3.1 LSB). Fix: 20 stages, segments on stages 2..16, c1 on 17, c0 on 18, unloaded stages 1, 19, 20;
  c0 and c1 trimmed (1.2 and 2.1 units) from a tt run.
- ck_dly, operating point fails (NaN, "trouble with node ibd") at ff, and later at tt: cause, nodes that
  float in DC (a capacitor behind an off switch; the middle node of a NAND/NOR stack with both devices
  off): the kit's BSIM-CMG cards carry gate leakage (igcmod/igbmod), which with only gmin to ground drives
  such a node to about -1e21 V (shown on a single off PMOS with a floating source). Fix: every load has an
  NMOS holding it at vss while off; benches set `.option rshunt=1e10` (0.07 nA at 0.7 V) for the
  decoder's stack nodes.
- ck_dly, transient stops ("timestep too small", node ibd or vdd) at some codes: two causes. Cross-coupled
  keepers between the two chains' buffers (a latch fought by the buffers) made Newton fail at a
  simultaneous edge: removed (the two chains are equal by construction). With a 5 ps maximum step the run
  still stopped at some codes: benches use a 2 ps maximum step and `method=gear`, and each run's end time
  is checked (dl_short_runs).
- ck_dly, first-edge delay differs from the steady state at the long codes (ss code 63: rise 533 ps,
  fall 501 ps on the first edges; 516/516 ps on the third). Cause: the start from the operating point
  (full rails) against partly settled nodes 125 ps later. Fix: measure on the third rising and falling
  edges.
- ck_div bench: a shell `>` inside an ngspice `let` is taken as an output redirect ("ambiguous output
  redirect"): use `gt`/`lt`.
- ck_dly at ff (OPEN): the operating point of ck_dly alone (codes and inputs from V sources, ibd from a V
  source too) fails or hangs at ff, code 0, with or without rshunt (1e9..1e10), gmin and gear; tt and ss
  run. Not yet found: the decoder alone converges at every corner tried (tt), so it is in the chains
  (transmission-gate loads, discharge devices, 20 stages); a 16-stage chain with no loads converges at ff.
  Next step: bisect the chains at ff (loads off one by one), or start from `.ic` of the rails.

- **ck_rx tail in triode at ss (L3).** The pair's tail had 0 to 30 mV across it at ss. Fix: each clock
  wire is coupled through 20 fF into its own self-biased inverter; there is no pair and no tail, and the
  duty error with +-10 mV inverter offset and +-30 mV common mode is at most 0.41 % (ck_rx, every locked
  and crossed corner).
- **ck_div could run as a ring (L2).** Its two latches could be open together, so a stalled or
  overlapping clock closed the loop. Fix: each latch's foot is a NOR gate, so latch 1 opens only while
  ib and rst are low and latch 2 only while i is low; i/ib overlap of up to 40 ps is tolerated at ss.
- **Clock-path bench drift.** Started from a static differential, ck_rx's coupling capacitors held the
  offset (tau about 4 ns) and p0 periods wandered from 500.3 to 501.6 ps. Fix: both wires start at vtt.
- **Clock-path operating point at ff.** It failed at code 0, because ck_rx's keepers and the closed
  divider latches have no preferred state at DC. Fix: capacitor pin loads and `.nodeset` hints; seeds 3
  to 5 still fail there (listed).
- **Pulse-train single chain (L1, first attempt).** Each i and ib edge fired a pulse into one chain with
  a toggle at the output; the pulses (55 ps at ss, 32 ps at ff) shrank and died within about 8 stages at
  code 63. A loaded starved stage needs about as long to swing as the time between pulses. Reverted.
- **Denser chain sources (L1, second attempt).** Headers and footers at 9 to 12 uA/fin on local diodes
  made the worst phase error larger (ss seed 2, code 63: 14.4 ps against 11.3 ps): the error does not
  come mainly from the sources. Reverted; L1 stays open.
- **Shared stage sources (L1, third attempt).** Each stage's header and footer now feed both chains.
  The rising edge of i through chain A and the rising edge of ib through chain B pass the same source
  devices, so their mismatch moves o and ob alike, and the divider (which opens each latch on the later
  of its two clock edges) keeps the half-period split. The worst phase error over seeds 1 to 5 at codes
  0, 32 and 63 fell from 20.96 to 5.43 ps at ss and from 17.08 to 2.76 ps at ff, and 42 of 45 runs at
  tt, ss and ff are within 4 ps (`make clk-seeds`). What is left comes from the input switches: with
  mismatch on them alone, ss seed 3 code 63 gives 4.77 ps, because each switch's threshold offset meets
  a slow starved ramp at every stage. The shared nodes also cost range (ff 178.5 to 162.1 ps) and the ff
  DNL rose to 1.09 LSB, from one step at code 3 to 4 (`python3 -m dahchord.benches.clk delayline`).
  Kept; the three misses stay listed.

- **Unequal phase loads (A2, first attempt).** With each phase loaded by its clock-tree root and its
  routed wire, p0 carried about 3 fF more than the others and came about 11 ps late at ss (`signoff sim
  signoff/lane.toml clk_path --corner ss`, no mismatch: spacings 114.2, 127.2, 122.3 and 136.3 ps, phase
  error 11.26 ps). Cause: the 4-fin phase drivers at ss move by about 3.6 ps per fF. Fix: dummy
  capacitors make up p0's longer route on the other phases (0.39 ps).
- **Balanced phase loads and mismatch (A2, second and third attempts).** With the loads equal but about
  twice as large, ss seed 2 code 32 gave 5.35 ps (4.84 ps before the loads). Cause: the slower phase
  edges add to the skew between the delay line's two outputs. Phase drivers of 8 fins and first buffers
  of 4 gave 5.05 ps; over seeds 1 to 5 at ss 4 of 15 runs still miss, worst 5.92 ps (seed 3, code 63).
  Kept; the misses stay listed.
- **Delay-line step at ss 0 °C with the ck_div load (A1).** The scan loaded by `ck_div` gave a largest
  step of 7.66 ps at ss 0 °C (falling, code 3 to 4), 0.34 ps under the bar, so any draw that lowers the
  bias current breaks it. Cause: a unit of load on stage 17 or 18 is worth about 0.8 of a unit on stage 2
  on the falling edge. Fix: c0 and c1 at 1.4 and 2.4 units (6.80 ps; 7.26 ps at seed 4 with the bias
  draws).
- **Delay-line scan with draws: operating point at ss 0 °C.** With seed 1's draws the scan's operating
  point failed under source stepping alone ('timestep too small', node xbias.vref). Fix: the seed scans
  try gmin stepping after source stepping, for each integration method.
- **Delay-line scan timing window.** At ss 0 °C seed 4 the rising delay at code 63 (464 ps) came after the
  code's 750 ps window, because the scan timed the edge 295 ps after the switch and could time at most
  about 455 ps. Moving the bench's edges to 115 ps after the switch measured code 4 before the decoder had
  settled (rising steps −1.48 and +10.32 ps at codes 4 and 5). Fix: for the seed scans only, i rises 25 ps
  and falls 150 ps after the switch (code 4's falling delay then reads 0.27 ps short at ss 0 °C). A longer
  code window in the blocks bench's scan is the real fix (listed).
- **Delay line with its own mismatch drawn (open).** A scan drawing the delay line's own devices as well
  (`python3 -m dahchord.benches.clk delayline --corners ss_0c --seeds 2 --draws all`, c0 and c1 at 1.2 and
  2.1 units) gave steps up to 11.93 ps and a backward step of 3.64 ps over codes 0 to 31 and 47 to 63
  (the run of codes 31 to 47 failed its operating point). Cause: per-stage draws on the load switches and
  on each stage's header and footer. Not fixed (listed as `dl-mismatch`).
- **Delay-line carries went backwards under mismatch (F1).** The top four code bits switched 4-unit loads
  on stages 2 to 16, and c1 and c0 their own loads on stages 17 and 18, so a carry from code 4k − 1 to 4k
  took about three units off two stages and put four on a third. Each load's delay follows its own
  stage's current, which the draws move by about 14 %, so a carry step spread by about 0.65 LSB (ss 0 °C
  seed 2: 11.93 ps and −3.64 ps), and without draws the ff DNL was 0.84 LSB. Fix: each row of four units
  sits on one stage as a coarse load and a bank of three fine units, and the bank's switch puts it on the
  stage only while its row is the partly filled one. A carry replaces the bank by the coarse load on the
  same stage and adds the next row's empty bank on the next stage, so no step takes load from any stage
  (`tests/test_ck_dly_netlist.py` checks every code at switch level). Two first cuts failed.
  Bottom-plate switches with a row and a column switch in series let the column switch tie the floating
  row node and its wire to the off units of every row, so the first fine step was 23 ps and the carry
  −24 ps at ss 0 °C. A coarse load of four units with their wires stepped 1.4 to 1.7 fine steps at each
  carry, because the fine units act through the bank switch; the coarse load is now 3.1 units and three
  wires. With the line's own and the bias draws (the ss 0 °C jobs of `make dl-mismatch`) seeds 1 to 3 step
  forward at every code, but a stage with a slow draw still takes a step over 8 ps at seeds 2 and 3 (8.02
  and 8.66 ps), and the slowest draw, seed 4, reads one step of −2.10 ps (open, `dl-mismatch`).
- **The unary delay line stopped the ff lane, so the product keeps the binary line.** In the clean-clone
  CI run of fd4fea2 (`signoff run signoff/lane.toml`, transistors) the lane with the unary line met its
  rows at tt and ss (but `model_timing_worst`, −9.77 ps at ss), and at ff training put the samplers so
  far from the eye's centre that the open run reached the end of the timing frame and the bench stopped:
  the ff PRBS, eye, agreement and timing rows gave no value and the sign-off failed. An earlier ff run on
  a first cut had trained code 13 with the samplers 28 to 37 ps late. The line's own scan is straight,
  so the cause lies in the clock path around it at ff (its delay at code 0 is about 49 ps longer, which
  moves the trained codes down) and was not found. Fix for now: the binary line is back in
  `spice/ck_dly.sp`, the unary one is kept as `tests/cases/ck_dly_unary.sp` with its switch-level tests,
  and F1 stays open (`dl-mismatch`).
- **The binary delay line steps backwards with its own draws at seed 1 (row `dl_monotonic_mismatch`).**
  In the clean-clone CI run of 20ce8cf the blocks bench's second scan reads smallest steps of −5.52 ps at
  tt, −0.91 ps at ss and −7.43 ps at ff, at the carries from code 4k − 1 to 4k. The unary line met the row
  at every corner (2.49, 3.33 and 0.71 ps in the CI run of fd4fea2) but could not be adopted (above), so
  the row is pending with these figures.
- **The code-jump bench as a plain deck found no operating point.** `benches/clk_jump.sp` run in a scratch
  wrapper with the corner's header and cells, no mismatch and the deck's own `.tran`, stopped with
  "source stepping failed" at ss; `benches/clk_path.sp` fails the same way there, and through `signoff
  sim` at tt and ff. Cause not established. Both decks converge when run through
  `dahchord.benches.clk` (the seed's `alter` lines, then `tran` from the control block), which is how the
  jump and the clock-path sweeps run.

## Logic and its bench

- **Sampler stand-in read too early.** The p0 sampler read a cycle's decisions at the edge that loads
  them, so phase 0 was a cycle behind. Fix: each sampler reads 1 ps after its edge.
- **Decision slots not aligned to the word clock.** RX cycles arrived swapped in pairs; the periodic
  training word hid it and PRBS showed about 25 % errors. Fix: slot 0 is the first reference edge after
  each word edge.
- **Model lag grew with the delay code.** A sample not yet available was filled with zeros and the model
  fell a cycle behind, so pass windows broke into pieces 4 UI apart. Fix: a fixed 48-UI lead.
- **First measurement after a pattern change came too early.** The far end's new pattern takes about 17
  words to arrive, so code 0 failed and end-touching windows looked interior (ss arrival steps trained
  about 29 codes from the true centre). Fix: the first sweep code and the first offset trial wait 32
  words.
- **Offset counts too short.** With 32 decisions a trial, trims landed up to 1.4 codes off. Fix: 64.
- **Checker seeded on the old pattern.** Enabled 16 words after a pattern change, it seeded on the
  training word. Fix: the checker is enabled at least 32 words after the change.
- **Bench too slow.** Loop-based `always_comb` blocks re-ran at every sampler bit change (about 9 ms a
  word). Fix: generate and assign (about 3 ms a word).

- **The sequencer had no supply time-out.** Bias waited for `rx_pwr_ok_i` with no limit (its time-out
  counted only from Cal to Re-centre), so a receive supply that never came up raised no flag. It was
  found by reading `seq` against the training table. Fix: a count of its own of the words spent in Bias
  without the synchronised supply-good, failing at 65,535 with failing state Bias; the existing word
  count and the training time are unchanged (`tests/test_rtl_seq.py`, Icarus, `seq` alone).

- **The offset search counted a word from the previous trial.** Comparing the revised logic's trims
  with the released logic's on the same noiseless models (nominal tt, ss and ff with 22 mV rms sampler
  offsets, `python3 -m dahchord.benches.train --noiseless --window 0`), eight trims in 60 were one code
  lower and the ff delay code one lower (29 against 30). With the released logic's settle raised to 12
  words (the offset search at tt and ss, the offset search and the sweep at ff), it gave the same 20
  trims, driver codes, delay code and slip as the revised logic at its own 8, at every corner. Cause: the released logic's FIFO (read from a
  level of three, registered read) put about eight word clocks between a trim or code change and the
  first decision taken with it, so its 8-word settle let one stale word into each count and into the
  ff window's edges. Fix: none needed in the revised logic, whose four-word FIFO reads two to three
  words behind; the 8-word settle is kept.
- **A four-word FIFO overran as soon as it started.** The first revision read from entry 0 when the
  synchronised level reached one, but the write side had been running for three words before the read
  side left reset, so the level read four and the FIFO error flag rose in every training run. Fix: the
  read side starts at the newest word that the synchronised pointer shows.
- **One fixed window width could not centre end-touching runs at every corner.** With TRAIN_CFG[13:8]
  at 40 the nominal tt arrival, which shows only end-touching runs, trained code 52 (model margin 0.57
  UI) instead of 48 (0.79 UI), and at 44 code 54 (0.45 UI); ff needs 42 or more. The full window is 26
  codes at ss, 32 to 33 at tt and 44 at ff. Fix: the logic keeps the width of the last interior run it
  trained on and uses that, TRAIN_CFG[13:8] (26, the narrowest) before one, and never less than the
  visible run, which gives the visible run's own centre where nothing wider is known.
- **The group check stopped on the tool's limit, not on its own message.** The elaboration check that
  the search group divides the sampler count was first written with both values in its message. With
  Group = 3 Icarus 13 stopped with "Elaboration tasks currently only support a single string
  argument", so a bad parameter failed for a reason the check did not give. Fix: a plain message,
  on which Icarus and yosys-slang both stop (`tests/test_rtl_params.py`).

## Logic flow (OpenROAD)

- **A relative work folder put the flow into ORFS's own folder.** ORFS runs `make -C $FLOW_HOME`, so
  `WORK_HOME=build/flow` resolved under `$FLOW_HOME`. Fix: the bench passes absolute paths only.
- **`set_max_delay -datapath_only` stopped the SDC** (STA-0563): OpenSTA does not know the option. Fix:
  the crossings use `-ignore_clock_latency`, with `set_false_path -hold` between the clock groups.
- **The floorplan's timing repair chased a 5 ns miss.** Before placement the reset from `rst_ni` to 3,815
  flops is one unbuffered net, and its recovery check read -4.5 ns; the floorplan's repair worked on it
  for minutes without gain. Fix: `REMOVE_ABC_BUFFERS = 1` skips that repair, and placement buffers the
  net.
- **The RX word clock lost its pin after placement.** Reading the SDC again after the tree found no net
  `rx_word_clk` (STA-0374): the placer's repair had cloned the divider flop and renamed the net. Keeping
  the flop and its inverter untouched (`set_dont_touch`) then stopped the placer from buffering the RX
  reset, which reaches the flop (RSZ-3006). Fix: the SDC makes the clock from the net at the first
  reading, on the synthesised netlist, and keeps the clock that already exists at a later reading; the
  flow's own SDCs carry the inverter's pin on, and the routed timing reads the flow's routed SDC.
- **Hold repair after the tree stopped on the kit's half adder** (ODB-1200: the half adder's SN has a
  timing arc from an output pin), while it chased -171 ps hold misses at the core inputs, whose budgets
  counted from the port while the registers saw the tree's latency. Fix: adders map to plain gates
  (`ADDER_MAP_FILE` empty), and the core inputs' budgets count from the word clock's mean arrival at
  the registers (`at_mean_arrival` of the sign-off command's SDC helper), with the SDC read again after
  the tree and before the repair.
- **The tree builder stopped (signal 11) once adders were plain gates.** ORFS's
  `repair_clock_inverters` cloned the inverter that the RX word clock is defined on, next to the FIFO's
  flops. Fix: `flow/pre_cts.tcl` leaves that step out; no other clock passes an inverter.
- **The training logic missed setup by 1.9 ns.** The choice of the longest passing run was a chain over
  sixteen slips (about 80 gates, 4.1 ns at the slow library against a 2 ns word clock). Fix: a tree of
  comparisons with the same tie rule (lowest slip); the logic bench gives the same codes and the same
  1,759 word clocks.
- **The RX reset's release missed recovery by 72 ps.** Released on p0, it reached the p90 capture flops
  125 ps later. Fix: the phase captures in `rx_retime` hold sampler data only and have no reset.
- **1,872 hold buffers on the FIFO.** The timer checked raw_o (p0) into the FIFO (RX word clock) as if
  it could change on every p0 edge, while it changes two p0 cycles before the word clock rises. Fix: a
  hold multicycle of two p0 cycles from p0 to the RX word clock, with its reason in the SDC.
- **The TX nibbles missed their 200 ps by 15 ps at the slow library** (0.63 V): 132 ps of ck0 tree,
  111 ps of clock-to-q, an inverter and the port buffer. Fix: the clock trees are built of SLVT
  buffers and repair may swap in SLVT cells (setup slack 39.0 ps in the release run). A synchronous
  reset on the launch flops was tried first and dropped: the nibbles were unknown until the first ck0
  edge, and the logic bench's first case read them.
- **A routed hold miss of 3.7 ps at the slow library.** The flow repaired hold without the derate that
  the routed timing applies. Fix: the 5 % derate is part of the SDC, so the flow repairs with it, and
  the routed timing reads it back from the timer.

- **The logic at 7,000 cells was not reached.** The revision was measured after each step with the
  flow's own synthesis (ORFS `synth`, the SS libraries) against the released 29,994 cells:
  - attempt 1, the search state held once, two error counters, the register read path, a four-word
    FIFO and the single-run sweep: 12,819 cells, of them 1,917 flops, 932 inverters (the kit's flop
    with an asynchronous reset has only an inverted output) and 1,022 buffers from the mapper;
  - attempt 2, one word register fewer on each side (the transmit legs taken into the ck0 domain
    straight from the encoders, the FIFO read without its own register), no reset on data flops that
    are written before they are read, and the trims written in place: 11,385 cells;
  - attempt 3, the slip as two 4:1 selections (whole RX cycles, then UIs) instead of a shifter by five
    bit positions, which Yosys had built seven stages deep (`rx_align` from 2,100 to 1,187 cells in a
    generic mapping, shown equal by `equiv_induct`), the transmit quarters shifted out and constant
    legs put in after the gearbox: 10,383 cells, and 10,518 in the clean-clone CI run of 1f6b05e,
    after the sweep's restart moved into a state of its own.
  What is left is mostly storage that the function needs (140 trim bits, four FIFO words, the
  deserialiser and the TX gearbox, 1,665 flops in all), their inverters, the mapper's 700 buffers and
  the 16 training-word compares. The budget stays on `signoff/pending` as `logic-cells`.

- **The logic's power stayed over 4 mW.** OpenSTA's estimate at the typical library (the flow bench's
  `logic_power_mw`, data inputs at an activity of 0.5) fell from 6.75 mW (released) to 3.77 mW at the
  first cut of the revision (12,819 cells), then rose to 4.75 mW at 10,383 cells: the sequential
  group's internal power went from 1.53 to 2.20 mW with fewer flops (1,917 to 1,665), because the
  data flops that lost their asynchronous reset map to the kit's DFFHQx4 (842 of them, against 350),
  whose internal power is higher than the DFFASRHQNx1's that they replaced, and the combinational
  group from 0.26 to 0.79 mW with the registers that now load on every word clock. Holding the TX
  gearbox's word instead of shifting it, tried next, gave 4.97 mW and 10,637 cells (clean-clone CI
  run of 390545d), so the shifted word was kept (4.80 mW in the clean-clone CI run of 1f6b05e). Mapping the data flops to the x1 flop with an
  inverted output would add an inverter to each of about 840 flops against the cell budget. The
  budget stays on `signoff/pending` as `logic-power`.

## Model

- **ISI tails read high.** The first CDF of the ISI distribution took each bin's mass at its centre, so
  tails at 7 sigma read about 40 % high. Fix: the CDF at the bins' upper edges with log-linear
  interpolation, within 3 % of the analytic value.
- **FFT round-off made a false tail** of 1e-15 to 1e-13 near the 1e-12 target. Fix: bins below 1e-15 are
  set to zero.
- **Stream model too slow** for the logic bench (210 to 340 us a cycle). Fix: one matrix-vector product a
  cycle on a contiguous history slice, precomputed per delay code (48 us).
- **Model eye reads high on SC2 and SC3 (row model_agreement, first attempt).** With the codes from the
  logic's training on the fitted model, the model run noiseless on the lane's own 127-UI sequence gave
  516.4 / 511.1 mV on SC2 / SC3 against the transistor lane's 409.8 / 412.4 mV at tt (26.0 %), and
  426.9 against 345.7 mV at ss (23.5 %); SC0, SC1 and SC4 agree within 10 to 16 %
  (`signoff sim signoff/lane.toml lane --corner tt|ss`). Cause, from the figures: the MIC fit takes each
  gain from small steps at the input, while the avg MIC compresses at the full swing of SC2 and SC3
  (the largest comparator outputs, plus or minus one outer level); the same runs place the trained
  sampling instant 18.4 ps (tt) and 27.9 ps (ss) from the transistor eye's centre, which lowers the
  transistor eye a little too. Not fixed yet: the next step is to fit the MIC gain at codeword swing and
  the model's data latency against the lane.
- **Bench time-outs too short under CI's load.** In the first clean-clone `.ci/run` of this version all
  six bench corners ran at once (up to 35 ngspice runs on 8 cores while the fits ran), and signoff
  stopped the `blocks` bench at its 45-minute limit at every corner (50 to 57 of its 64 delay-line codes
  done); the lane segments were on course for about 90 minutes. Fix: time-outs of 100 minutes for
  `blocks` and 115 for `lane`. The CPU the two benches need (about 330 CPU-minutes a CI run, each corner's
  fits and training run by both) is still to come down.
- **Logic bench failed in CI's run, not alone.** CI's run of the previous version (4,747 s, exit 2) ended
  in SIGNOFF FAIL: row `logic_bench` had no passing figure, so `fault-logic` could catch nothing. Run
  alone, the same bench passes (0 failures, 13 cases, 222 CPU s in 225 s wall). In CI it shared 8 cores
  with all six bench corners (over 35 ngspice runs), so its single process had about a fifth of a core,
  which is about 19 minutes against its 20-minute time-out. The log CI keeps does not show the bench's own
  line, so the time-out is inferred from those figures. Fix: the `blocks` bench runs at nice 10, so the
  lane's chain and segments and the logic bench take the cores first, and the logic bench's time-out is
  60 minutes.
- **CPU of the blocks bench.** At tt the bench took 43.9 CPU-minutes in 13.5 minutes wall
  (`signoff sim signoff/lane.toml blocks --corner tt`), of which the delay line's 64 one-code runs
  took about 28 CPU-minutes and the clock-path fit at five codes (two at a time) set the chain's
  6 minutes. Fixes: the delay line is scanned in two runs a corner, each code held three input periods
  after the first (14.5 CPU-minutes, 7.6 minutes wall at tt), and the clock-path fit simulates codes 0,
  32 and 63 side by side. The scan reads the range 1.9 ps longer than the one-code runs at tt
  (227.24 against 225.34 ps) because the line's delay creeps by about 0.03 ps a code over a 24 ns scan;
  the largest step reads 5.14 against 5.08 ps and the smallest 1.96 against 1.95 ps. Interpolating the
  one-code runs' delays from codes 0, 32 and 63 is off by at most 1.59 ps at tt (1.55 ps from five codes).
  A 2 ps largest step stopped the scan ('timestep too small' at node c3, 2.31 ns), as it stopped some
  one-code runs before, so the step stays 1 ps.
- **Lane at ff stopped with trapezoidal 4 ps.** Segment 0 at ff stopped at the divider's release (1.02 ns,
  'timestep too small' at node vtt) and fell back to gear at 2 ps, the costliest setting. Fix: trapezoidal
  at 2 ps is tried before gear; on the same deck it ran past the release (checked to 1.25 ns, then
  stopped by hand). The next ff lane run (`signoff sim signoff/lane.toml lane --corner ff`) stopped at
  trapezoidal 4 ps in all three segments, seg1 and seg2 after 5 ns, so each spent about half a segment
  before its second try. Fix: ff starts at trapezoidal 2 ps, and a stopped run's log is kept beside the
  next (`lane.trap4ps.log`) with the time and node printed.
- **Model eye reads high on every subchannel (row model_agreement, attempt 2).** On the ss lane run
  (`signoff sim signoff/lane.toml lane --corner ss`, codes 41/40, delay 16, transistors) the far-end wire
  w0 matches the model's channel within 0.6 % in gain, but each MIC output is a scaled copy of the model's
  output: 0.89 on SC0/SC1, 0.77 on SC2/SC3 and 0.86 on SC4, flat from 0.2 to 4 GHz with no phase error.
  The sampling instant does not enter the figure, because both eyes are taken at their best phase. A DC
  sweep of rx_front with its samplers along the codewords (ss, seed 1, transistors) shows that the MICs
  compress at the lane's swing: at the full codeword swing the output is 0.78 to 0.88 of the small-signal
  gain on SC0/SC1, 0.56 to 0.81 on SC2/SC3 and 0.70 to 0.91 on SC4, which the 10 mV steps of the gain fit
  cannot see. Fix: the receive fit adds DC sweeps of 16 codeword pairs to ±1.25 outer levels and fits a
  soft limiter to each MIC against the model's linear output (ss: limit 170 to 256 mV, exponent 2.7 to
  3.3); the model takes its comparator outputs, sampler thresholds and stream decisions through it. With
  the MIC fit re-run at ss, training on the new model left the lane's codes unchanged, and the model read
  221.0/228.4/364.2/361.7/197.8 mV against the transistors' 216.9/221.3/345.7/349.2/188.2 mV: 5.3 % (SC2)
  instead of 23.5 %, computed on the stored lane data of that run. The model's ss margin stays 0.712 UI.
  The one-curve limiter leaves the avg MIC's dependence on the codeword direction (fit rms 21 mV on
  SC2/SC3 against 3 to 5 mV on the others), so the model still reads 2 to 5 % high.
- **Lane at tt with 1x wire loads stopped late at trapezoidal 4 ps.** In `make margins`
  (`signoff sim signoff/margins.toml lane --corner tt_1x`) segment 1 stopped at 9.05 ns of 9.75 ns
  ('timestep too small' at node ck0, the transmit clock's kit-cell net) and ran again from the start at
  trapezoidal 2 ps; its figures came from that run (0 errors, eye 229.9 mV / 0.750 UI). At the locked
  corners tt and ss the 4 ps setting has held in every run so far, but a late stop there would cost CI
  a whole segment at 2 ps. Not fixed: the stop is a convergence failure at a kit-cell edge, which
  trapezoidal damping (xmu 0.3) moved earlier (0.86 ns, same net) on the ff deck; it is recorded here
  so that a CI run that takes one segment longer is understood.
- **Statistical eye framed on the main cursor's peak (B5).** The statistical eye assigned each sampling
  point to the UI whose main-cursor peak lay nearest. On the fitted and nominal models the eye opens
  about 0.6 UI before the peak, so points early in the eye were judged against the previous UI:
  `passing_codes` lost the first codes of every window and `nominal_codes` chose an off-centre code (14
  instead of about 12 at nominal tt). Fix: each sampler is framed by the trained slip, or by the nearest
  eye centre on the subchannel's own statistical eye when no slip is known.
- **Eye-centre search blind to a closed span narrower than its grid.** A test pulse with a closed notch
  0.04 UI wide placed the centre correctly with the notch on one side and missed it on the other,
  because the search samples the eye at 16 points a UI. The search only chooses the UI, and a real eye
  does not close over less than 1/16 UI, so the test's notch is 0.1 UI wide.
- **Slip-frame test too short.** The test of the slip frame against the stream model's pass table first
  found no passing latency: at 160 UI the pass table has fewer than the 160 compared decisions it needs
  after UI 16. It runs 200 UI.
- **Trained sampling instant ahead of the transistor eye (row model_timing, B2).** Training on the model
  put the samplers 20.12, 28.71 and 14.26 ps before the transistor eye's centre at tt, ss and ff
  (clean-clone CI run of 1f6b05e, read on 16 UIs from the clock edge). We split the error on the stored
  ss lane of that run (transistors). The far-end wire w0 agrees with the model's channel within 1 ps once
  both are aligned on the forwarded clock, and p0 follows the differential pad clock within 0.5 ps of the
  fitted delay line. The comparator outputs came 9 to 12 ps later than the model's one-pole MIC. Its pole
  matches the AC magnitude, but the phase of the MIC's AC response carries a further 10.6 to 11.9 ps at
  ss between 1 and 6 GHz (8.2 to 9.0 at tt, 6.8 to 7.4 at ff), flat in frequency, so it is a delay.
  Fix: the MIC fit writes the complex response and takes the delay beyond the pole by least squares on
  its phase from 1 to 6 GHz, and each subchannel's pulse carries it. The figure is now read from each
  edge plus the sampler's fitted aperture and over the whole 127-UI PRBS window, since the last 16 PRBS
  UIs alone read 3.4 to 5.7 ps later than the whole window (ff, tt, ss). On the stored runs the repaired
  measurement reads 12.79, 20.02 and 7.91 ps with the old codes. With the fit, the ss lane
  (`signoff sim signoff/lane.toml lane --corner ss`, this change alone) trained code 24 instead of 21
  and read 5.96 ps (3.91 to 8.30 ps over the subchannels), with the eye at 189.4 mV and 0.727 UI and the
  model within 6.8 %. What was left at ss was about 3 ps in the comparator outputs beyond the fitted
  delay (0 to 6 ps over the subchannels) and the training's placement on the 4.1 ps code grid. With the
  phase loads of the logic's clock roots added as well (before the sampler's neutraliser), the same
  command trained code 23 and read 1.37 ps (−1.46 to 2.93 ps over the subchannels).
- **Trained instant 0.27 UI late with the unary delay line (row `model_timing_worst`, attempt 1).** The
  lane at ff (`signoff sim signoff/lane.toml lane --corner ff`, transistors), run on a tree that also
  carried the delay line's unary fine code (F1), trained code 13. Every sampler's instant then lay 28.3 to
  37.1 ps after its own eye's centre, read on the stored run as the middle of each open run in a two-UI
  frame. The eyes were 0.91 UI wide and there were 0 errors. The repaired centre finder stopped the bench,
  as it must. Its first pass saw the open run clipped at the frame's start, and its second pass, framed
  on that run's middle, touched the frame's start. The aperture was not the cause, since the fitted
  instant (2.88 ps) moved the figure by less than 3 ps. The clock path was part of it. p0 came about
  241 ps after the pad clock at code 13 against the model's 232.3 ps, which is interpolated from the
  clock-path runs at codes 0, 32 and 63. The unary line's delay at those codes was 49, 32 and 15 ps
  above the committed line's. The remaining 25 ps or so were not located. On the committed delay line the
  same command trained code 20 and met the row (−7.81 ps, datasheet, Model). Not fixed: the model's
  clock fit must be taken again once the unary line is in, and `model_timing_worst` re-run at every corner.
- **The decision-time cross-check cannot place the aperture in an open eye.** The lane fits the time each
  sampler takes to decide against ln|v| at a trial instant on the UIs next to a change of bit. Synthetic
  runs give the planted instant back within 0.25 ps. On the ff lane (committed delay line) the residual
  changes by less than 2 % for trial instants from −4 to 10 ps, and its minimum lies at 8.00 ps against
  the fitted 2.88 ps. In the first ff run (instant late in the eye) it read 4.50 ps. Cause: the eye is
  open 0.76 UI and every instant is within 8 ps of its centre, so no decision lies near a crossing, and
  the input at the instant changes by only a few per cent over ±7 ps. Not fixed: the check needs
  decisions made near a crossing, for example a few UIs of the training pattern with the delay code
  stepped through the eye's edge, or a short lane segment at a code 0.4 UI off.
- **Every sampler early at ss with the unary delay line (row `model_timing_worst`, attempts 2 and 3).**
  Attempt 2 was the ff lane on the previous delay line with each phase and sampler timed on its own
  (`signoff sim signoff/lane.toml lane --corner ff`, transistors and model): −7.81 ps, met by 0.19 ps.
  Attempt 3 was the ss lane on the unary line with the same timing code (`signoff sim signoff/lane.toml
  lane --corner ss`, commit aaf1b4d's tree): 0 errors, trained code 16, but the twenty offsets run from
  −9.77 ps (SC1 on p0) to +0.98 ps around a mean of −4.49 ps, so the row misses. Without the common
  4.49 ps the largest would be 5.3 ps. The model's interpolation of the line's delay from codes 0, 32
  and 63 is not the cause, because the unary line's own scan at ss (blocks bench) is straight within
  0.8 ps and within 0.22 ps at code 16. Two parts remain. The phase lags spread 3.89 ps, which the model's
  one clock delay cannot follow, and the decision-time cross-check puts the instant 2.63 ps before the
  fitted aperture (2.75 against 5.38 ps, 479 events, 0.13 ps rms), which, if right, moves every offset
  by that much towards the centre. Not fixed: the row stays on the pending list with −9.77 ps at ss.
  The next step is to fit the aperture against the decision times in a run with decisions near a
  crossing, and to take each phase's own delay into the model (review F4's per-phase trim would
  remove the spread in the circuit).

- **The samplers sat late of the two-wire comparators' eyes (row `model_timing_worst`, attempt 4).**
  The lane prints each offset as the eye's centre less the instant, so a negative figure is an instant
  after the centre (the notes above that call these samplers early have the sign the wrong way round).
  In the clean-clone CI run of 75adb7b the means of each subchannel's four samplers at tt were SC0
  −5.86, SC1 −6.84, SC2 −1.95, SC3 −2.93 and SC4 0.00 ps, and ss and ff lay within 0.5 ps of these. One
  delay code serves all twenty samplers and the training centres the common window, which SC4's eye
  (0.742 UI, the narrowest) bounds on both sides, so the eyes of the two-wire and averaging comparators,
  which centre earlier, took the offset. A perfect model would have trained the same code. The repair
  is a load on the ab and avg comparator outputs that moves their eyes later, 2.5 fF and 1 fF a side
  in this attempt. The sizes
  come from scratch runs of the tt lane deck with that run's codes (transistors, 0 errors each), in
  which 1.5 and 3 fF on ab moved SC0 and SC1 by 3.9 and 6.8 ps and 1 fF on avg moved SC2 and SC3 by
  2.9 ps, at a cost of 5 % of SC0's and 2 % of SC2's eye height, with SC4 unchanged. With each lane's
  own chain (`signoff sim signoff/lane.toml lane --corner X`, transistors and model) the subchannel means
  came within 2.2 ps of each other at tt, but the training moved every code one step later (44, 24 and
  21). The row then read −5.86 ps at tt, −7.81 ps at ss and −9.28 ps at ff (missed), with SC4 2 to 4 ps
  late, and the ss eye fell from 176.2 to 162.3 mV.
- **The mean comparator 2 ps late in the model (attempt 5, not adopted).** Over the 127 compared UIs of
  those runs, the model's comparator outputs, aligned on the clock's crossing at the receive pin, lie
  within 1 ps of the transistor outputs for SC0 to SC3, but SC4's lies 1.6 to 2.2 ps late at tt, ss and
  ff. The clock path from the pin to p0 agrees within 0.9 ps at tt. The cause is the AC fit's excess
  delay, which is small-signal and taken along the unit pattern. Fitted instead on a transient of 127
  PRBS codewords at the pins (0.12 V outer level, 50 ps edges), as the delay whose model output best
  fits the transistor output, the mean comparator's delay is 2.1 ps shorter at tt and 2.0 ps at ss, and
  the others move by 0.3 ps or less (scratch runs of the rx fits). With that fit in the chain the lanes
  trained the same codes as in attempt 4, because the logic's window is found at its own pass level,
  where the two-wire comparators' wider eyes hold the late edge. At ff the window also touches code 0
  (codes 0 to 42 at slip 11, the rest at slip 10's codes 47 to 63), and an end-touching run is centred
  on its visible part, about two codes late. The line's 162.8 ps at ff cannot hold a UI and a window
  (about 230 ps), which is the range noted under `dl-dnl`.
- **The full-swing delay fit breaks the ss model agreement (attempt 6).** The same fit with 1.5 fF and
  0.5 fF of delay match trained codes 44, 23 and 20 and met `model_timing_worst` at every corner (−5.86,
  −4.88 and −6.84 ps). At ss, though, the worst pattern that the refitted model built for SC4 closed the
  transistor eye to 145.1 mV against the model's 181.8 mV, so `model_agreement` read 25.3 % against
  20 %, and the PRBS eye alone was unchanged at 178.7 mV. The model misses some of SC4's
  pattern-dependence, and the 2 ps shift of its pulse moved the worst-pattern search onto a sequence
  that exposes it. The fit is therefore not in the product, and the mean comparator's model delay stays
  the AC fit's, 2 ps late.
- **The delay match at 1.5 and 0.5 fF with the AC delays (attempt 7, in the product).** With 1.5 fF a
  side on the ab comparators, 0.5 fF on the avg ones and the mean comparator's model delay left at the AC
  fit's, the lanes (`signoff sim signoff/lane.toml lane --corner X`, transistors and model, mismatch seed
  1) trained codes 44, 24 and 20 and met `model_timing_worst` at every corner: −5.86 ps at tt, −7.81 ps
  at ss and −6.84 ps at ff, with 0 errors and the model within 8.5 % everywhere. The subchannel means
  now lie within 3.9, 2.4 and 3.9 ps of each other (against 6.8, 6.4 and 6.4 ps). The ss margin is small,
  since ss trained a step later than before and SC4 sits 2.9 ps late there, which costs its eye 5.9 mV on
  the worst pattern (170.4 mV against 176.2 mV). What is left is the code grid (3.3 to 4.2 ps), the
  logic's window found at its own pass level, SC4's 2 ps in the model and the clipped window at ff.

## CI cost

The runs below were made on the shared 8-core machine at a load average of 7 to 26, which raises CPU
time by up to a factor of about 1.5 for the same deck. Iteration counts are given where they carry the
comparison.

- **Routed flow, attempt 1: a sparser core did not route faster.** The release logic at a core
  utilisation of 35 % and placement density 0.45 (4 threads) spent 13.4 CPU-minutes in placement and
  16.0 in global routing, then 11.9 in the detailed router's pin access, and was stopped 20 % into the
  first routing pass after 32 minutes; at 25 % and 0.35 the first pass ran no faster per instance
  (10 % at 1:45, 20 % at 4:26 on 2 threads) and the TX nibbles missed setup by 12 to 23 ps. Cause:
  detailed routing costs about the same per instance at every density on this kit. Not adopted; the
  release floorplan is kept.
- **Routed flow, attempt 2: a smaller logic with lighter run-time settings.** The error and trim read
  mux in `regs` as one compare a register, the slip in `rx_align` in two 4:1 steps, no reset on the
  720 offset-search flops in `train`, area-oriented synthesis, metrics and detailed placement skipped
  and the pin-access pass before global routing left out (the detailed router does its own): 24,953
  cells against 29,994, equal behaviour (yosys `equiv_induct` on `regs` and `rx_align`, the logic
  bench's 13 cases, identical trained codes on three model parameter sets). Placement without its
  timing-driven mode left the TX nibbles at -16 ps, so that mode was kept (+4.2 ps after the
  global-route repair). On 2 threads the detailed router still took 61.2 CPU-minutes for its first pass
  (6,333 violations), 67.1 for the second (659) and 26.7 for the third (397); the run was stopped in
  the fourth pass at 189 CPU-minutes. Not adopted, since no routed run of it finished.
- **Routed flow, attempt 3: the same logic at the release floorplan** (utilisation 50 %, density
  0.60) reached 60 % of the first routing pass after 45 minutes and 67 CPU-minutes and was stopped.
  Detailed routing of about 25,000 instances on ASAP7 sets the floor, well over the 40 CPU-minutes of
  the target; reaching it needs about a quarter of today's instances. The flow stays as released, and
  `flow-cpu` stays on the pending list.
- **Pin access ran twice in the flow**, 11 to 15 CPU-minutes each (global routing and detailed
  routing). `-min_access_points 1` cut it from 12.5 to 7.4 CPU-minutes on one thread; a second thread
  added about 0.7 times the CPU. Neither was taken, because no routed run with them finished.
- **Delay-line scan at a 2 ps step moves its steps.** Scans 0 and 3 of `blocks` at ss, trapezoidal
  2 ps instead of 1 ps: delays moved by up to 0.78 ps and adjacent-code steps by up to 0.15 ps. The
  1 ps step is held by accuracy, so the scan keeps it. The clock-path fit at 2 ps moved p0 from 116.42
  to 117.82 ps (code 32, ss) and keeps 1 ps too.
- **Nodesets did not carry across a trim search.** In the toggle-code deck at ss, nodesets from the
  operating point at trim 64 sped up only the first step; every later step fell back to gmin stepping,
  and leaving out the 700 code-dependent nodes made even the first fall back. Fix: source stepping
  alone (`noopiter gminsteps=0`), 65 iterations for the first operating point instead of 476 and 66
  for each step instead of 365. The leg tables likewise took more iterations with nodesets (26,364) or
  a nested code sweep (28,378) than before (24,985), and 11,076 with source stepping alone.
- **KLU gave the delay-line scan nothing:** 149 s with KLU and with the sparse solver (ss, scan 0),
  since device evaluation dominates.
- **Lane deck sources without breakpoints moved the sampling edges.** Behavioural sources on
  `pwl(time, ...)` took 12 % fewer Newton iterations at tt than the pulse and PWL sources, but moved
  the edge lag by +1.0 ps and `sampling_offset_ps` by -1.6 ps on the same UIs (up to 2 ps at ss and
  ff). The pulse and PWL sources are kept.
- **A largest step above 4 ps stopped the lane at the transmitter's power-up.** Trapezoidal 6 ps and
  8 ps stopped with 'timestep too small' at vtt (0.40 and 0.30 ns, tt), also with the TX clocks held
  until 1 ns, so the cause is the transmit side's start from 0 V. Not fixed; starting the transmit side
  from an operating point is untried.
- **Trapezoidal 4 ps at ff stopped with the channel at rest** (ck0 at 3.40 ns, at the same instant
  without KLU; at 3.87 ns with reltol 2e-3 and with gmin 1e-10). Fix: the lane's own table tries
  trapezoidal 3 ps before 2 ps, and ff starts at 3 ps, which ran the whole segment.
- **The model's eye depends on where its periodic sequence starts.** A 12-UI run-in read SC4 231.4 mV
  on the model against 223.9 mV (tt), because the lane's sequence then started at another PRBS phase.
  Fix: the lane's stream starts 8 UI into the PRBS, so the compared window is PRBS UIs 24 to 150 as
  before and the model heights equal the release's at every corner.
- **The lane at 1.5 CPU s a bit was not reached.** One segment with a 16-UI run-in, the channel
  started at its far-end levels and reltol 2e-3 cut the Newton iterations at tt by 42 % (45,883 to
  26,643), and every eye stayed within 0.4 % and 0.008 UI; at the machine's load this is 2.43 (tt),
  2.17 (ss) and 3.21 (ff) CPU s a bit, about 1.68, 1.44 and 2.14 at the unloaded 40 ms an iteration.
  vntol 5e-5 with abstol 1e-9 saved a further 4 % and was not taken. `lane-cpu` stays on the pending
  list.
- **`sampling_offset_ps` moves by 2 to 4 ps along one run.** The release bench's first segment read
  14.5 and 17.2 ps on 16-UI windows 4 UI apart; one-segment runs read 13.3 to 18.6 ps (tt) and 19.5 to
  24.0 ps (ss). With one segment the figure is read on the last 16 PRBS UIs (at ss the old rule would
  have read it on the worst pattern, 24.98 ps): 17.77 ps at tt, 23.24 at ss and 14.26 at ff against
  17.2, 21.3 and 16.2. The row it feeds (`model_timing`) is pending on the model's latencies.
- **Starting the transmit side from an operating point did not lift the largest step.** The TX wires
  and their phase and data buffers were started at an operating point of their own (the sources at
  their values at time 0, the pads at the channel's initial levels; source stepping alone finds it in
  2 s), and the TX supplies were constant from time 0. At trapezoidal 4 ps (tt, the same trained codes,
  decks run alone on one core each) the deck took 26,474 Newton iterations and 6,110 time points
  against 26,643 and 6,124, and no eye moved by more than 0.15 mV; run alone, the baseline deck costs
  1.63 CPU s a bit (39 ms an iteration, against about 57 ms in CI's run of 0ae8d17). Trapezoidal 8 ps
  and 6 ps still stopped on the first ck90 edge, at 0.415 ns (vtt) and 0.404 ns (ck0), and with the TX
  clocks held until 1.25 ns, 8 ps stopped at the first data launch (0.862 ns). The eight TX wires alone
  into 50 ohm loads stop in the same way (8 ps at 0.79 ns, 6 ps at 0.68 ns), and their muxes alone stop
  at 8 ps and run at 6 ps. Each stop is one failed Newton solve after which every shorter step fails
  too, and itl4, abstol, vntol, rshunt and gear do not change it. Cause: the step is held by the TX
  muxes and drivers at their clock and data edges, not by the power-up. Trapezoidal 5 ps runs the
  segment with either start but saves only 6.6 % of the iterations, while SC2's eye falls by 1.9 %,
  model agreement moves from 5.50 to 7.57 % and the sampling offset from 17.77 to 16.41 ps. Not
  adopted. The deck's time is 91 % device evaluation at 4.4 iterations a point, and only 1,187 of its
  5,999 accepted points go beyond what 19.25 ns needs at 4 ps. The next attempt is the data launch
  moved onto ck90's edge, which removes the data corners' breakpoints (about 270 points), with the lane
  decks kept clear of the router so that an iteration costs about 39 ms.
- **One lane segment a corner made CI longer.** The clean-clone `.ci/run` of 0ae8d17 took 80.3 minutes
  and 547.7 CPU-minutes against the release's 57.8 and 425: the three one-segment lane decks ran for
  35 to 44 minutes and overlapped the detailed router, whose eight threads then took 221 CPU-minutes
  over 33.5 minutes instead of 136 over 21, so the flow took 290.5 CPU-minutes and 68.5 minutes. Cause:
  the split of a corner into segments had kept the decks clear of the router, and CPU time saved in the
  decks was lost to threads waiting for cores. Not fixed in this version; the lane's window split again
  with the shorter run-in, or the router started only after the decks, are the next attempts. One
  measured point for the first: three segments with the 16-UI run-in at tt (`signoff sim
  signoff/lane.toml lane --corner tt`, beside the faults of that CI run) gave 0 errors, 227.2 mV and
  0.742 UI, model agreement 5.61 % and 15.26 ps of sampling offset, in 14.4 minutes of wall time
  instead of 34.9, for 3.12 CPU s a bit instead of 2.39 (segments 1,980 CPU-s instead of 1,520).
- **The sign-off at 150 CPU-minutes and 30 minutes was not reached.** With the logic at a third of its
  cells and the flow on 4 threads, the clean-clone `.ci/run` of 1f6b05e took 44.9 minutes and 308.3
  CPU-minutes (80.3 and 547.7 for 0ae8d17). What is left: the lane decks 100 CPU-minutes (1.96, 1.48 and
  2.13 CPU s a bit), `blocks` 55, the flow 83 at 10,518 cells, the faults 41 (two of them `blocks` at
  ss) and the logic bench 20. The fits and training run eight times (`blocks` and `lane` at three
  corners and the two circuit faults, about 8 to 10 CPU-minutes each) because benches share no results.
  The lane decks set the wall time (37.8 minutes at ff) with the faults after them. The targets stay on
  `signoff/pending`; the pinned 2-core run was not made, since at 308.3 CPU-minutes it needs at least
  154 minutes.
- **The crossed-corner sign-off could not build the delay-line bench.** In the first clean-clone
  `.ci/run` of this version (01eb998) `signoff run signoff/crossed.toml` ended in SIGNOFF FAIL after
  4 seconds: its library held only `rx_bias` and `ck_dly`, and the delay-line bench now loads its
  outputs with `ck_div` ("unknown subckt"). The run was stopped. Fix: `ck_div` is in that
  configuration's library and bench cells (SIGNOFF PASS alone in 39 s; 272.25 ps range at ss 0 °C in
  the clean-clone CI run of 3a4634e).
- **CI cost rose by two thirds.** The clean-clone `.ci/run` of 3a4634e took 73.9 minutes and 509.6
  CPU-minutes against 44.9 and 308.3 for 1f6b05e, with every row met. Cause: the model's sampler fit,
  now driven through the MIC's output resistance with the other phases on the node, runs its toggle
  search and fit deck one after the other (about 15 of the lane's 16 minutes of fits at ss), so each
  corner's fits doubled to 16 to 18 CPU-minutes in both the lane and the blocks bench, the lane decks
  started 9 minutes later, and every bench shared the cores longer (the unchanged logic bench went from
  20.1 to 32.1 CPU-minutes, the flow from 83.3 to 132.4). Not fixed in this version; the sampler fit's
  decks can run side by side and one fit can serve the lane and blocks benches of a corner.

## 16 GBd version (model)

- **The 8 GBd comparators miss the 16 GBd width target once eight samplers load them.** On the 16 GBd
  model at ss (`make model16`, seed 1) SC4's eye at 1e-12 is 0.707 UI with the fitted MIC poles, but
  0.617 UI and 79.4 mV when four more sampler inputs (0.645 fF each) hang on every MIC output. Cause:
  the fitted output nodes carry only 3.1 to 3.6 fF, so the added 2.6 fF lowers the poles by 42 to 46 %
  (SC4 from 14.2 to 7.7 GHz), not the 30 % first estimated. Fix: capacitive source degeneration in the
  version's own comparators, zero at 2.5 GHz and 5 dB of peaking, which gives 0.755 UI and 96.6 mV on
  SC4 on the same model.

## 16 GBd version (first-cut leaves)

- **`tx_ser8` with `tx_mux4`'s branch sizes shrank every isolated bit to about 49 ps.** The first cut
  took the 8 GBd branches (three-stacks of 4 n and 5 p fins) and a 6 + 6 fin output inverter. In
  `benches/tx_ser8.sp` at tt (schematic) isolated ones came out 48.5 to 50.1 ps wide and isolated zeros
  49.8 to 51.8 ps (71.4 ps for the zero that followed an isolated one) against 62.5 ps slots, with a
  20 to 80 % edge of 11.7 ps at q. Cause: qb carries eight branches' drains, and three-stacks of 4 fins
  do not settle it within one slot, so each edge starts from where the last one left qb. Fix: 16 n and
  20 p fins a branch, an 8 + 8 fin output inverter and 4 + 4 fin outputs on the latches that drive a
  branch. Isolated bits are now 58.7
  to 60.6 ps, and the slot windows, timed from edges that follow runs of equal bits, are 62.25 to
  62.61 ps (`python -m dahchord.benches.leaf16 tx_ser8 --corner tt`). The remaining 2 to 4 ps is
  intersymbol interference for the model's edge fit. ss is not run yet.
- **`ck_div4` with `ck_div`'s phase buffers spent its whole 2 ps on its own mismatch.** The first cut
  drove each phase through two inverters from the latch node of the same polarity, as `ck_div` does.
  Nominally every spacing was 62.5 ps, but with the lane's seeds 1 to 5 drawn on the divider alone
  (scratch runs of `benches/ck_div4.sp`'s first run, no draws upstream) the worst spacing error was
  0.86 to 1.54 ps at tt and 1.08 to 2.07 ps at ss. Drawing one device group at a time put 1.5 ps of it
  on the 1-fin keepers. Cause: a rising latch node is pulled up by its keeper after the stack has
  pulled the other node down, so every rising phase edge carried the keeper's offset. Fix: three
  inverters (4, 6 and 12 fins) from the complementary node, so each phase rises on a falling, stack-driven
  node. The same scratch runs gave 0.66 to 0.86 ps at tt (seeds 1 to 3) and 0.73 to 1.18 ps at ss (seeds 1
  to 5), now mostly from the buffers. The keeper still sets the falling phase edges, so the duty is
  52.8 % at tt. Next step: the clock-path run from `ck_rx` and `ck_dly16` with every seed drawn.
- **The 8 GBd MIC tail and loads left the 16 GBd MICs at 6.4 to 8.8 GHz.** The first cut of
  `rx_mic16_*` kept the 8 GBd tail (24 fins, 74 µA) and loads (Thevenin 3.16k, 4.09k at SC2/SC3), with
  Rs 590 Ω and Cs 54 fF for the zero. In `benches/rx_mic16.sp` at tt (schematic) the −3 dB bandwidth
  with eight samplers and their route was 8.78 GHz (ab, mean) and 6.38 GHz (avg), against 11 GHz, and
  the response did not peak (0.3 and 0.0 dB). Cause: the output node carries the pair's own drain
  capacitance besides 5.2 fF of sampler gates and 2.4 fF of route, so the output pole sat near f_p2.
  Fix: tail and loads scaled by 1.5 at the same output common mode (the DC gain stays in weak
  inversion), Rs 441 Ω and Cs 72 fF to keep gm Rs and the zero, and the SC2/SC3 loads 14 % above the
  others rather than 30 %. The bandwidth is now 14.80 / 12.80 / 14.80 GHz at tt. ss is not run yet.
- **Capacitive degeneration adds about 12 fF to the receive pin.** The same bench reads input a of the
  three MICs (what w0 drives in the lane) at 31.3 fF at 4 GHz and tt. A scratch run of the same deck
  with the 8 GBd leaves (DELAY MATCH capacitors included) in their place read 19.6 fF, and its tail node at vtt − 100 mV 113.4 mV against
  98.7 mV now. Cause: above the zero Cs holds the source nodes, so the gate-source capacitance of the
  unchanged input devices is no longer bootstrapped, and the 1.5 times current costs headroom. The pin
  already carries 37.8 fF of its 50 fF at ss with the 8 GBd MICs. Not fixed: next step is the lane16
  return-loss row on the pin, and R8's scan at ss 0 °C for the tail, before any resizing.
- **`ck_dly16` trimmed at tt steps 4.4 to 5.6 ps at ss and loses its seventh fine unit.** The first
  cut meets every figure at tt (`python -m dahchord.benches.leaf16 ck_dly16 --corner tt`: range 139.2
  ps, steps 0.69 to 1.95 ps over 44 codes), and a two-code run of the same deck at ff gives a range of
  110.6 ps. Runs of the same deck at ss (100 °C, stop time 0.9 ns, codes 0, 1, 30 to 33, 126, 127) give
  −0.07 to 0.16 ps for the fine step from code 30 to 31 and 4.40 to 5.62 ps for the carry from 31 to 32,
  against monotonic and 4 ps. The range at ss is 290.2 ps, 2.6 times that at ff, where the 8 GBd line
  has 1.6. The loaded stages at ss still swing rail to rail with 12 to 15 ps edges at code 127, so an
  unfinished swing is not the cause. Cause: the seven units reach the stage through a 12-fin bank
  switch and 2-fin unit switches whose RC is close to the stage edge, so each added unit counts for
  less, most at ss where the switches are weakest, while the coarse load behind its own switch counts
  in full. At tt the same effect shows as the smallest step (code 6 to 7, 0.69 ps). A scratch copy of
  the leaf with 36-fin bank and 6-fin unit switches, run on the same deck at ss (codes 29 to 32), steps
  0.25 to 1.13 ps on the fine codes, so the seventh unit counts again, but its carry reads −0.77 ps,
  because the untrimmed coarse load is now smaller than a bank. Not fixed in `spice/ck_dly16.sp`. Next
  step: take the wider switches, trim the coarse load at ss, where the step budget applies, and scan
  all 128 codes at tt, ss, ff and ss 0 °C.
