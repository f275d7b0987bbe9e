Design review: findings and where they stand
============================================

Review found faults in the plan, in the first lane and in the signed-off lane: fourteen findings on
the architecture (R1 to R14), six cases from a second reading of the plan, eight findings on the first
transistor lane (L1 to L8), five on the revised plan (P1 to P5), nine on the signed-off lane (A1 to A4,
B1 to B5, with S1 found by A3's repair and the code jump), five on the plan of the 16 GBd version (N1 to N5),
five on the revision of the logic (C1 to C5) and fifteen on the revised logic, the timing fit and the
clock path as they landed (G1, D1 to D5, E1 to E4, F1 to F5). This table keeps, for each, the
failing case, its severity, the fix or the reason for none, the test or run that covers it and its
status. Runs are named by command and corner; every figure comes from transistor netlists (schematic,
doubled wire loads of 0.30 fF a net) unless it says model or logic.

Severity: *high* (a binding row or the link fails), *medium* (a margin or a budget of the plan is
missed), *low* (cost, reporting). Status: *closed* (fixed or handled, and a run or test shows it),
*open* (listed on ``signoff/pending``, with its figure where one was measured), *partly closed* (the
part that is built is shown, the rest is listed).

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 24 25 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - R1
     - RX word boundary is latency mod 16 UI; self-seeding checkers miss a slip or an SC2/SC3 swap
     - high
     - ``rx_align`` slips 0 to 15 UI against a training word; one checker state for all five subchannels
     - logic bench case ``divider_and_latency`` (4 divider states x latencies 0 to 15 UI, 64 of 64 words
       equal); ``fault-logic`` (SC2/SC3 swap in ``rx_retime``) caught by ``signoff run``
     - closed
   * - R2
     - a delay range of one UI at ff splits the window; inverter delays break the ss step
     - high
     - switched-load line with R-C tracking bias; training takes the longer end-touching run above a
       minimum
     - ``blocks`` at every corner (range at ff, step at ss, monotonic); logic bench ``end_window``;
       ``make clk-delayline`` with the shared stage sources: DNL 0.31 LSB at ss and 1.09 LSB at ff (one
       step, code 3 to 4), range 263.7 ps at ss and 162.1 ps at ff; ``signoff run signoff/crossed.toml``
       keeps the ss 0 C range as a row
     - partly closed: rows met; DNL over the plan's 0.3 LSB and ff range under the 200 ps target
       (pending ``dl-dnl``)
   * - R3
     - +-60 mV trim is 2.7 sigma; eye-edge centring finds no edge
     - high
     - offset calibration at the zero-differential pattern; 7-bit trim of at least +-100 mV
     - ``rx_sa_trim`` at tt/ss/ff and the crossed corners: step at most 2.41 mV, range at least
       104.2 mV over the MIC output common-mode window; logic bench ``trim_out_of_range`` raises the
       saturated-trim flag
     - closed
   * - R4
     - mismatch drawn in netlist order differs between decks
     - high
     - ``dahchord.mismatch`` keys each offset by seed and instance path; the block decks pass the lane's
       key prefix
     - ``tests/test_mismatch.py``; ``blocks`` and ``lane`` apply seed 1 to every device that carries
       ``delvtrand``
     - closed
   * - R5
     - a sampler's output changes inside the p0 retiming window
     - high
     - ``rx_retime`` captures each sampler on its opposite phase first; every hand-off at least 250 ps
     - logic bench with sampler clock-to-q drawn from 20 to 130 ps (``rx_sa`` measures 30.5 to 53.3 ps
       at 1 mV); the flow's SDC gives each sampler output 130 ps (max) and 24 ps (min) against its own
       phase, and the routed slacks hold (``flow`` in the release run: setup 39.0 ps slow, hold 7.7 ps)
     - closed
   * - R6
     - TX mux captures race the RTL launch on ck0
     - high
     - ``tx_mux4`` captures on ck180 and re-latches later slots
     - ``tx_wire_r6`` at tt/ss/ff: slot order kept for data 40 to 200 ps after ck0, worst margin 24.5 ps
       (ss); the SDC holds the routed logic's launch-to-valid to 200 ps (setup slack 39.0 ps at the
       slow library, with the clock trees of SLVT buffers)
     - closed
   * - R7
     - divide-by-two turns duty error into quadrature error
     - medium
     - ck_rx coupled into self-biased inverters; per-phase offsets in the model
     - ``ck_rx`` duty error at most 0.41 % at every locked and crossed corner; ``make clk-seeds``; model
       margin with +-4 ps phase offsets 0.652 UI against 0.716 UI (model, nominal ss)
     - partly closed: the 4 ps path budget holds in 42 of 45 runs over seeds 1 to 5 (see L1)
   * - R8
     - MIC gain and output common mode follow the input common mode
     - high
     - degenerated pair in weak inversion with one tail and Thevenin loads
     - ``rx_mic_*`` at tt/ss/ff and ``make rx-crossed``: gain at least 1.54 (avg, ff 0.665 V 100 C),
       output common-mode shift at most 21.1 mV
     - closed
   * - R9
     - CI over its time limit if the lane runs serially
     - medium
     - the lane's window in three segments run side by side; codes from the model chain instead of lane
       runs; the circuit faults aimed at one-corner ``blocks`` rows (``fault-model-row`` at model_margin,
       ``fault-circuit`` at inner_levels, both at ss); the 1x wire-load comparison is ``make margins``
     - ``.ci/run`` on a clean clone (wall time in the closing record of each landing; the datasheet's CI
       cost table)
     - partly closed: the release run with the routed flow took 55.6 minutes on 8 cores and 410
       CPU-minutes (the flow alone 175); the lane is now one segment a corner and the fits take about
       half their CPU, with each step's and bench's CPU printed by CI (datasheet, CI cost); not run on 2
       cores (pending ``ci-cost``, ``flow-cpu``, ``lane-cpu``, ``ci-two-cores``)
   * - R10
     - switch-only trim cannot remove the resistor spread
     - high
     - legs of ``tx_slice`` (resistor with its own switch), 6-bit codes
     - ``tx_sst_z``: step at most 1.93 %, span 2.21; calibrated codes 14 to 41 at the locked corners and
       15 to 39 at the crossed ones, inside 4 to 59
     - closed
   * - R11
     - the cal comparator's offset moves the code; one Rref cannot calibrate the pull-down
     - high
     - ZQ replica: pull-up against Rref, then a calibrated pull-up copy against the pull-down; chopped
       comparator, two held-polarity searches averaged
     - ``make tx-cal``: forced offsets of +-10, +-20, +-30 mV at ss and ff give 73.8 to 76.2 ohm with no
       flag; ``make tx-seeds``: seeds 1 to 5 at tt, ss and ff (comparator offsets -5.7 to +15.9 mV) give
       73.8 to 76.2 ohm with no flag; Rref 150 ohm flags at tt, ss and ff; logic bench
       ``impossible_calibration``
     - closed
   * - R12
     - a 1e-12 statistical eye is smaller than a noiseless 127-UI transistor eye
     - medium
     - agreement compares the model run noiseless on the lane's own sequence; the MICs' compression at
       codeword swing (which left the model 23.5 % high at ss) is fitted from DC codeword sweeps of
       rx_front
     - ``lane`` prints ``model_eye_err_pct`` and the sequence length; ``tests/test_stateye.py`` on the
       figure's definition, ``tests/test_rx_fit.py`` on the limiter fit; the ss lane's stored data
       against the re-fitted model: 5.3 % (SC2)
     - closed for the definition; the row is confirmed by the lane runs of ``signoff run``
   * - R13
     - a held divider stops p0, so synchronous RX resets never act
     - high
     - RX-domain reset asserted asynchronously, released on the core clock and synchronised to p0
     - Icarus reset test on both power-up phase files: 0 of 16 outputs unknown
     - closed
   * - R14
     - energy leaves out the TX phases' charging power
     - low
     - phases and data pass through kit cells on the TX supply
     - ``lane`` prints each supply's power
     - closed
   * - case 1
     - word lock before the delay sweep fails with an open eye at a bad starting phase
     - high
     - word lock inside the sweep, all 16 slips at each code
     - logic bench ``arrival_phase_ss`` and ``arrival_phase_ff``: 16 of 16 trained codes within +-2 codes
       of the model's centre
     - closed
   * - case 2
     - two dies with their own sequencers train out of order
     - high
     - each end's state and pattern held and stepped from ``regs`` with done flags; checkers seed from
       received bits
     - logic bench ``two_dies`` (resets 2,000 word clocks apart): PRBS7 both ways, 0 errors
     - closed
   * - case 3
     - a chopped search settles at the comparator offset
     - high
     - each search run twice with the chop polarity held, the codes averaged
     - ``make tx-cal`` (as R11)
     - closed
   * - case 4
     - a wide eye at ff is refused as "no window"
     - medium
     - the longer end-touching run is taken when it is wider than a set minimum
     - logic bench ``end_window``: taken at code 37 (true 37), refused below the minimum
     - closed
   * - case 5
     - a contour-width margin lets a badly placed sampling point pass
     - high
     - margin is twice the shorter distance from the trained point to the 1e-12 contour, worst sampler
     - ``tests/test_stateye.py`` moves the point off centre both ways and sees the figure fall
     - closed
   * - case 6
     - PRBS shifts of one UI let crosstalk and ISI share bits
     - medium
     - each subchannel's worst short pattern from the fitted pulse responses (60 UI), appended to the
       ss lane deck after the PRBS window and counted in both eye figures and the model agreement
     - ``lane`` at ss in CI (seed 1): eyes 188.2 mV and 0.727 UI with the pattern against 188.6 mV and
       0.734 UI over the PRBS window alone; ``make lane-seeds`` at seeds 2 to 5: 0 errors, 167.3 to
       189.2 mV and 0.648 to 0.711 UI
     - closed; each pattern is built for its subchannel's least-margin phase, while in the lane the
       decided UIs fall on p90 and p270, so SC0's and SC1's patterns are not quite the worst for the
       phase that samples them (pending ``pattern-phase``)
   * - L1
     - ck_dly's chains share no device and carry no mismatch; the phase split reaches 9 to 22 ps
     - high
     - ``delvtrand`` on every timing device of ck_rx, ck_dly and ck_div; each stage's header and footer
       shared by the two chains, so that source mismatch moves o and ob alike (third redesign; a
       pulse-train single chain and denser sources were tried and reverted)
     - ``make clk-seeds`` at tt, ss and ff, seeds 1 to 5, codes 0, 32, 63: 42 of 45 runs within 4 ps;
       worst 3.48 ps at tt, 5.43 ps at ss (seeds 2 and 3, codes 32 and 63), 2.76 ps at ff, against
       20.96 and 17.08 ps at ss and ff before the sharing
     - partly closed (pending ``mismatch``: three ss runs at 4.84 to 5.43 ps)
   * - L2
     - from power-up the divider runs free; nothing holds it until the bias is up
     - high
     - ``seq`` waits for the bias from RX supply-up, then releases ``ck_div``; nonoverlap feet in
       ``ck_div``
     - ``make clk-powerup`` at ss and ff, 0 and 100 C: p0 at 500 ps within one period of release; a reset
       pulse recovers a free-running start; ``ck_div_overlap`` up to 40 ps
     - closed
   * - L3
     - ck_rx's tail is in triode at ss
     - high
     - no tail: each wire coupled into a self-biased inverter
     - ``ck_rx`` with +-10 mV offset and +-30 mV common mode at every locked and crossed corner
     - closed
   * - L4
     - MIC tails leave saturation cold; output common-mode shift 30.7 mV
     - medium
     - 24-fin tails, lower pair density, larger loads
     - ``make rx-crossed`` at ss 0 C: shift 21.1 mV, gain at least 1.81
     - closed
   * - L5
     - the sampler's trim pair reads 1.43 times at the input; offset sigma 25.5 to 27.8 mV
     - medium
     - 6-fin trim pair at a larger DAC weight; latch pairs carry ``delvtrand``
     - ``make rx-seeds`` at tt, ss and ff: sigma 24.7, 22.2 and 26.2 mV, smallest trim range 4.6, 4.8
       and 4.5 sigma, residual one step
     - closed
   * - L6
     - the offset-calibration pattern sinks 6 times the level current into an ideal vtt
     - medium
     - +1/3 on all six wires; vtt through 0.5 ohm x rfac with 200 pF x cfac
     - ``blocks`` prints the pin common mode during offset calibration (about +46 to +50 mV) and vtt
     - closed
   * - L7
     - no slice shared with ``tx_cal``; the calibration drifts with temperature
     - medium
     - ``tx_slice`` shared by ``tx_sst`` and the replica; background recalibration
     - ``tx_drift`` at ss: calibrated at 0 C, +2.0 to +2.7 % at 100 C, back to 74.15 to 75.31 ohm after
       four one-LSB steps
     - closed
   * - L8
     - the lane costs an hour a corner; CI took 79 minutes
     - high
     - trapezoidal at 4 ps (3 ps at ff, where 4 ps stopped); codes from the model chain; ``blocks`` at
       nice 10 so the lane goes first; the delay line scanned in parts; the clock-path fit at three codes
       side by side; the window in one segment with a 16-UI run-in and the channel started at its far-end
       levels, which costs less CPU than three segments with three run-ins
     - one segment against the release's three at tt: 0 errors, eyes within 0.4 % and 0.008 UI, Newton
       iterations 45,883 to 26,643; ``.ci/run`` timed on a clean clone (datasheet, CI cost)
     - closed
   * - P1
     - the split lane cannot reach 30 minutes; ``lane`` repeats ``blocks``
     - medium
     - ``lane`` runs only the fits at seed 1 and the training, then its window; samplers start from
       their operating point; the fits' operating points from nodesets or source stepping
     - ``.ci/run`` on a clean clone (closing record)
     - partly closed (see R9)
   * - P2
     - a clean-clone CI for every step costs too much
     - low
     - one clean-clone ``.ci/run`` at the end of a session; ``signoff sim`` while working
     - the closing record
     - closed
   * - P3
     - the retimer's hand-offs are too short and the SDC leaves three phases unclocked
     - high
     - hand-offs of at least 250 ps in ``rx_retime``; ``flow/dahchord_top.sdc`` defines p0, p90, p180
       and p270 (125 ps apart, one source latency) and the RX word clock generated from p0; the flow
       fails on any unclocked register pin or unconstrained endpoint; the phase captures carry no reset,
       since a release on p0 reaches a p90 flop 125 ps later
     - logic bench; ``flow`` in the release run: 0 unclocked pins and 0 unconstrained endpoints at each
       corner, all four slacks met; ``fault-layout`` (sampler outputs against p0 alone) caught by
       ``flow --constraints`` at -35.5 ps
     - closed
   * - P4
     - calibration at power-up temperature drifts; recalibration takes the link down
     - medium
     - background search on a timer, new codes one LSB a step at a word boundary
     - logic bench ``background_recalibration`` (16 steps, PRBS7 1,601 words, 0 errors); ``tx_drift``
     - closed
   * - P5
     - the RX reset counts on a glitching p0; the bias wait starts at logic reset
     - high
     - 32 ns bias wait from RX supply-up; RX reset 16 ns after the divider's release, then two flops on
       p0; delay code 0 while ``ck_div`` is in reset
     - Icarus reset test driven by ``tests/cases/powerup_phases_ss.csv`` (from ``make clk-powerup``) and a
       modelled glitch file
     - closed
   * - A1
     - ``rx_bias`` mirrors and the MIC tails carry no mismatch; one seed's draws on them take the delay
       line's ss 0 C step to 9.15 ps
     - high
     - ``delvtrand`` on every ``rx_bias`` device (Npa, Npb, Npr, Npn, Nnd, Npi, Nni, with Nna and Nnb as
       before) and on the tail of each MIC, drawn with the lane's keys in the clock-path seeds and the
       delay-line scans; c0 and c1 of ``ck_dly`` at 1.4 and 2.4 units, so the largest step keeps 1.2 ps
       of margin at ss 0 C without mismatch. The mirrors stay at 3 uA a fin, because the stage footers
       mirror the ibd diode at the same density (a ``ck_dly`` redesign)
     - ``python3 -m dahchord.benches.clk delayline`` at ss 0 C with the bias draws, seeds 1 to 5: largest
       step 6.32 to 7.26 ps (about 7.5 ps with the scan's early-edge bias); code ends at ff 100 C: range
       at least 147.2 ps; ``clk seeds`` at ss and ff; ``tests/test_clk.py`` and
       ``tests/test_mismatch.py`` (the bias draws reach the clock-path and delay-line decks)
     - partly closed: the rows hold with the bias draws; a scan that also draws the delay line's own
       devices does not (``dl-mismatch``)
   * - A2
     - the RX phases carry only the sampler clock pins, not the logic's clock pins and route
     - medium
     - each phase loaded in the lane, the clock-path and the power-up benches with its clock-tree root
       (``ck_root``, the BUFx8_ASAP7_75t_SL root buffer's fins) and the routed port-to-root wire of the
       flow (p0 24.2 um, p90 3.6, p180 7.2, p270 2.5); dummy capacitors make the four loads equal;
       ``ck_div``'s phase drivers 8 fins, first buffers 4
     - ``signoff sim signoff/lane.toml clk_path --corner ss`` (0.39 ps without mismatch, 11.26 ps with
       the loads left unequal); ``clk seeds`` at ss and ff, seeds 1 to 5, codes 0, 32, 63
     - open: phase error misses 4 ps in 4 of 15 runs at ss (worst 5.92 ps), none at ff (worst 2.97 ps),
       from the delay line's output skew (L1), listed under ``mismatch``
   * - A3
     - the sampler benches drive ``rx_sa`` from 500 ohm, six to eight times stiffer than the MICs
     - medium
     - ``rx_sa``, ``rx_sa_trim``, ``rx_sa_aperture``, ``rx_sa_cm`` and the model fit's sampler deck drive
       ``rx_sa`` through 4.09 kohm with the other three phases clocked on the node; the trim step is
       referred to the node, the sampling instant to the node's idle response, averaged over the
       earlier phases' decisions. The drive showed S1
     - ``rx_sa``, ``rx_sa_trim``, ``rx_sa_aperture`` at tt, ss, ff, ``rx_sa_cm`` at ss, ``sampler_runs``
       at ss seed 1; ``tests/test_rx_fit.py`` (the sampler drive)
     - closed
   * - S1
     - (found by A3's repair) the reset of the phase two UIs earlier kicks the shared node through the
       input pair's Cgd as an offset that follows that phase's decision: toggle shift 2.63, 2.31, 2.95 mV
       (tt, ss, ff), ±1 mV decisions follow the earlier data (``rx_sa`` ``sequence_ok`` 0)
     - high
     - a neutralised input pair in ``rx_sa``: a 4-fin dummy, drain tied to source, from each x node to
       the opposite input (a plain capacitor matched to the overlap halved the kick only)
     - ``rx_sa_trim`` at tt, ss, ff (offset from the earlier decision at most 0.05 mV), ``rx_sa``
       (``sequence_ok`` 1 at tt, ss, ff), ``rx_sa_cm`` at ss (250 to 650 mV), ``rx_sa_aperture``; the
       lane and blocks benches in CI with the new sampler
     - closed
   * - A4
     - ``tx_mux4`` and ``tx_sst`` take no mismatch; the ``ck_dly`` bench load is not ``ck_div``
     - medium
     - ``delvtrand`` on 126 of the 130 devices of ``tx_mux4`` (all but the phase-balance dummies), on the
       eight input-chain devices of ``tx_sst`` and the eight gate devices of ``tx_slice``, drawn by the
       lane under each wire's own key (2,976 more draws); the delay-line bench and scans load o and ob
       with a running ``ck_div``
     - ``make tx-wire-seeds`` (tx_wire_r6 and tx_mux4 at tt, ss, ff, seeds 1 to 5 and none: worst
       slot-order margin 23.91 ps at ss, window skew at most 0.71 ps); tx_mux4, tx_sst, tx_sst_z,
       tx_wire_r6 at ss; the delay-line scans at ss, ff and ss 0 C; ``tests/test_tx.py``
     - closed
   * - B1
     - two dies re-centred far apart in time: the first die reads the far die's training word and ends
       in Fail
     - high
     - with hold set, Re-centre is entered in two steps: the first sends +⅓ and holds, the second
       starts the search, so both dies send +⅓ before either measures
     - logic bench ``two_dies_recentre`` (two dies at tt, 2,000 word clocks between every register
       step): fails on the logic before the revision (die A in Fail, trim saturated), passes after
     - closed
   * - B2
     - the trained sampling instant lies 16 to 31 ps from the transistor eye's centre; no row saw it
     - high
     - each MIC's delay beyond its pole is fitted from the phase of its AC response (1 to 6 GHz; 10.6 to
       11.9 ps at ss) and carried by its pulses; on the ss lane the pad data agreed with the model within
       1 ps and p0 with the fitted clock path within 0.5 ps, so the comparators were the error. The
       figure is read over the 127 PRBS UIs from each edge plus the fitted aperture, for each subchannel
     - ``model_timing`` in the lane at tt, ss, ff; first run ``signoff sim signoff/lane.toml lane
       --corner ss`` (this fit alone): code 24 instead of 21, 5.96 ps (3.91 to 8.30 ps over the
       subchannels)
     - closed: clean-clone CI run of 3a4634e, ``model_timing`` 3.16, 2.35, 6.64 ps at tt, ss, ff
       (subchannels −4.39 to 8.30 ps); model margin at ss re-taken, 0.683 UI
   * - B3
     - a window touching the delay line's end is centred on its visible part
     - medium
     - an end-touching run is centred half a window from its known edge; the window is the last
       interior run trained on (kept across relocks), or TRAIN_CFG[13:8] (26 codes, the narrowest,
       at ss) before one, and never narrower than the visible run. A fixed width alone cannot serve:
       the full window is 26 codes at ss, 32 to 33 at tt and 44 at ff (noiseless model), and 40 moved
       the nominal tt code from 48 to 52 (0.79 to 0.57 UI of model margin)
     - logic bench ``arrival_margin_ff`` and ``arrival_margin_ss`` (arrival in 1/16-UI steps, trained
       code's model margin within 0.05 UI of the best code's): 6 of 16 misses at each corner before the
       revision (worst 0.253 UI at ff), none after (worst 0.019 UI at ff, 0.027 at ss);
       ``arrival_phase_*`` and ``end_window`` judge the new rule
     - closed
   * - B4
     - a relock during offset calibration reaches mission untrimmed; ``cal`` changes codes during
       training
     - high
     - a relock goes through Cal when driver calibration had not finished and through Offset when
       offset calibration had not; ``cal`` ends its search on a relock and keeps its codes
     - logic bench ``relock_during_steps`` (relock 40 word clocks into Cal, 40 into Offset, 300 into
       Train): before the revision Mission with trims up to 36 codes off and no flag; after, every run
       trimmed and calibrated, ``cal`` idle within 8 word clocks of the relock
     - closed
   * - B5
     - the statistical eye judges samples late in the UI against the previous UI
     - medium
     - each sampler is framed by the trained slip (sampler j of RX cycle m decides UI 4m + j + 12 − slip
       modulo a word, the 12-UI offset being the logic bench's), or without a slip by the UI whose eye
       centre lies nearest, the centre taken on the subchannel's own statistical eye and never at its
       peak; every model figure uses this framing. At the trained codes of the clean-clone CI run of
       1f6b05e the margins are unchanged (0.725, 0.710, 0.724 UI), the passing windows regain their
       first codes and the model's own centre code lands on the trained one; at nominal tt
       ``nominal_codes`` picks code 48 (0.791 UI) instead of 14 (0.695 UI)
     - ``tests/test_stateye.py``: an eye that opens 0.93 UI before its peak (fails on the old framing,
       passes now), the slip frame against the stream model's pass table, the eye centre in both orders,
       a pure delay leaving the margin, garbled slips
     - closed
   * - jump
     - (from the same review) the training moves the delay code from 63 to its centre in one word clock,
       up to 160 to 260 ps at once, which may swallow a pulse and move ``ck_div`` by two UI
     - high
     - none needed: the clock path loses no pulse at ss or ff at eight jump instants, nor across the full
       range at ss, so the logic keeps its one-word-clock move
     - ``make clk-jump`` (ss 63 to 21, ff 63 to 19, seed 1, 8 instants, against a run held at the code: 0
       pulses lost or gained, p0 within 0.04 ps); ss 63 to 0 (262.1 ps, 0 lost); ``tests/test_clk.py``
       (clean jump, lost and gained pulses, garbled input)
     - closed
   * - C1
     - two dies re-centred with B1's hold point and 2,000 word clocks between steps: the die stepped
       into Mission first sends mission data into the other's re-centring, which ends in Fail
     - high
     - the two-die order steps a die into Mission only after both read re-centre done (datasheet,
       Training)
     - logic bench ``two_dies_recentre``: both in Mission, trims within one code of a single die's
     - closed
   * - C2
     - two dies at ss stepped into Train 2,000 to 2,150 word clocks apart: the far die's training word
       arrives in the middle of a sweep, which takes the rest of the window as an interior run (codes
       35 to 40 against the centre 31)
     - high
     - Train is entered in two steps when held (the training word is sent before the sweep's code 0);
       a sweep whose first passing code follows failing codes from code 0 starts again once
     - logic bench ``two_dies_train_ss`` (spacings 2,000, 2,060, 2,100, 2,150): before the revision
       codes 32, 35, 36, 38 against a centre of 31 (3 of 4 fail); after, within 2 codes
     - closed
   * - C3
     - one sampler searched at a time with 40 samplers takes 9,024 word clocks a pass, and calibration
       plus training would miss the 20,000-word row at 16 GBd
     - medium
     - the number of samplers searched at once is worked out from the sampler count (one at 20, two
       at 40), and every time-out from the same parameters
     - the logic bench prints ``reset_to_mission_word_clocks``: 10,705 at 8 GBd; the 16 GBd logic is
       not built
     - partly closed (pending ``lane16``)
   * - C4
     - at about 5.8 CPU-minutes a thousand cells, 8,000 cells would cost about 47 CPU-minutes of routing
     - medium
     - cell budget 7,000; a first cut routed early to measure the flow's fixed share
     - the first cut, 12,819 cells, routed in 89.6 CPU-minutes (about 26 fixed and 5 a thousand
       cells); the revised logic, 10,518 cells, in 83.3 on 4 threads beside the lane decks (clean-clone
       CI run of 1f6b05e); datasheet, Logic flow
     - open (pending ``logic-cells``, ``flow-cpu``)
   * - C5
     - with one sampler or subchannel counted, an error on another sampler reads as zero
     - high
     - ERROR_WORDS counts every checked word with an error in any of its 80 bits beside the selected
       count (ERRORS), and the bench's error-free checks read both
     - logic bench ``unselected_error``: an error planted on sampler 13 with sampler 0 selected is
       counted in ERROR_WORDS
     - closed
   * - N1
     - at 16 GBd the model's timing error puts the samplers outside a 0.55 UI eye
     - high
     - the 16 GBd version starts only after ``model_timing`` is met within 4 ps at 8 GBd
     - ``model_timing``; ``model16_timing``
     - 8 GBd part met: ``model_timing`` reads −1.86, −3.81 and −1.95 ps at tt, ss and ff in the
       clean-clone CI run of 4707401, and the worst of the twenty samplers −5.86, −7.81 and −6.84 ps;
       ``model16_timing`` not run (pending ``lane16``)
   * - N2
     - R7's timing arithmetic at 16 GBd leaves 0.165 UI against the 0.25 UI margin row
     - high
     - design target 0.70 UI on the model with equalisation; ``ck_dly16`` may take 7 bits; slot skew 1
       ps or less
     - the model's 16 GBd eye at ss (``make model16``, model, seed 1): with the chosen equaliser the
       worst subchannel (SC4) has 0.755 UI and 96.6 mV at 1e-12 at the sampler inputs and 0.609 UI of
       margin with RJ (datasheet, 16 GBd version: model study); ``dl16_step`` and the clock path from
       the TX's own clock legs not run
     - partly closed (0.70 UI target met on the model at ss; pending ``lane16``)
   * - N3
     - a TX divider held in reset stops the forwarded clock and moves the far die's word boundary
     - high
     - the TX ``ck_div4`` is reset only at TX supply-up
     - logic cases with one die in reset and in relock
     - open (pending ``lane16``)
   * - N4
     - both lanes at three corners need about 280 CPU-minutes, over what 2 cores give in 120 minutes
     - medium
     - lane16's CPU table measured before it enters ``signoff/``; the 2-core limit stated as given up
       for the combined sign-off
     - the CI table with blocks16, lane16, logic16 and flow16
     - open (pending ``lane16``, ``ci-two-cores``)
   * - N5
     - an equalising driver or MIC changes blocks shared with the 8 GBd lane
     - medium
     - equalisation in the version's own comparators (``rx_mic16_*``); the driver stays the 8 GBd one
     - the equaliser chosen on the model (``make model16``, ss): capacitive source degeneration in each
       comparator, zero at 2.5 GHz and 5 dB of peaking, with the pair's gm kept so the input gates stay
       the 8 GBd size and the driver unchanged (datasheet, 16 GBd version: model study); the first-cut
       ``rx_mic16_*`` leaves at tt (``python3 -m dahchord.benches.leaf16 rx_mic16 --corner tt``) add
       about 12 fF at the receive pin through the degeneration (31.3 fF of input capacitance at 4 GHz
       against 19.6 fF for the 8 GBd leaves), so the pin's 50 fF is at risk at ss;
       ``drv16_z_*``, ``inner16_levels``, ``return_loss16`` not run
     - open (pending ``lane16``)
   * - G1
     - the lane bench took its fits, model and training from the blocks bench's run at the same corner,
       through a shared folder, a lock and a pickle, so its PRBS, eye and timing rows judged another
       bench's codes and model
     - high
     - the folder, lock and pickle are removed; each bench runs its own chain in a process of its own
     - every ``lane`` and ``blocks`` log of ``signoff run signoff/lane.toml`` prints its own
       ``chain_cpu_s`` above zero, and no run has a ``chain/`` folder (clean-clone CI run, datasheet CI
       cost)
     - closed
   * - D1
     - two dies relocked with hold, steps 2,000 word clocks apart: the first to finish its sweep holds
       and sends +⅓, so the other sweeps to its time-out and fails
     - high
     - a die held after a relock's sweep sends the training word until it is stepped into Mission
     - logic bench ``two_dies_relock`` (tt, 500 and 2,000 word clocks apart): on the earlier logic the
       2,000 case timed out into Fail; now both dies reach Mission at both spacings with every code
       within two of the model's centre. The 500 case also met that bound on the earlier logic
     - closed
   * - D2
     - a relock during Re-centre left sampler 0 at its trial trim and skipped Re-centre; a relock during
       the first Train went straight to Mission
     - high
     - an abort writes the saved trims back; the relock shortcut from Train to Mission is taken only when
       the trims have been re-centred since offset calibration
     - logic bench ``relock_during_steps`` with rows in the first Train and in Re-centre: every trim within
       one code of its bracketing pair, Re-centre passed through (failed on the earlier logic: a trim 41
       codes out)
     - closed
   * - D3
     - the FIFO started one word late, and a relock's 150 ps jump of the write clock lost four words with
       no flag
     - high
     - the read pointer starts at the synchronised write pointer; a level of three or more (or a negative
       one) sets the FIFO error flag; the delay code is held at 0 from a relock to the next sweep
     - ``tests/test_rtl_fifo.py`` (Icarus, ``rx_fifo`` alone, start phases 1 to 1,999 ps, a 150 ps jump
       and a 301 ps sweep): no word lost and no flag; a 2,150 ps jump is flagged; the earlier FIFO, as a
       patch on a copy, loses words at the 149 start phases below 150 ps unflagged
     - closed
   * - D4
     - only ``train`` and ``seq`` take the sampler count, and a search group that does not divide the
       samplers leaves samplers unsearched
     - medium
     - an elaboration check in ``train`` that the group divides the sampler count; the 16 GBd parameters
       through every module belong to the 16 GBd logic
     - ``tests/test_rtl_params.py``: 20/3, 40/3 and 25/2 fail to elaborate in Icarus and in Yosys with
       slang, 20/1, 20/2, 40/2 and 40/4 elaborate
     - partly closed: the check is in; ``UI_PER_CYCLE`` through every module is pending (``lane16``)
   * - D5
     - CHECKED_WORDS wraps after 8.6 s while ERROR_WORDS saturates, so the error rate read back is wrong
     - medium
     - the three counts stop together when one is full, and STATUS bit 23 shows it
     - logic bench ``count_saturation``: CHECKED_WORDS preset near its top stops at 2^32 − 1 with bit 23
       set (wrapped on the earlier logic); with ERROR_WORDS full, CHECKED_WORDS stops too
     - closed
   * - E1
     - ``model_timing`` held the mean of the subchannels, so one subchannel 8.30 ps off passed
     - high
     - the lane prints the twenty sampler offsets and the largest with its sign,
       ``sampling_offset_worst_ps`` (row ``model_timing_worst``)
     - ``model_timing_worst`` at tt, ss and ff (clean-clone CI run; datasheet, Sampling instant against
       the transistor eye)
     - closed: in the clean-clone CI run of 4707401 the row reads −5.86, −7.81 and −6.84 ps at tt, ss
       and ff (met) after the ab and avg comparators' delay match of 1.5 fF and 0.5 fF, which lines their
       eyes up with SC4's; without it −8.30, −8.79 and −7.81 ps (20ce8cf). The full-swing MIC delay fit
       that puts the mean comparator's model 2 ps earlier was tried and is not used, because the ss
       model agreement then read 25.3 % (failure notes, Model, attempts 4 to 7)
   * - E2
     - one lag for all four phases hid a skew of p0/p180 against p90/p270
     - high
     - each phase timed from its own edges, each sampler against its own eye
     - ``tests/test_lane_bench.py``: skewed phases (p0 and p180 late, p90 and p270 early) must not read 0;
       the lane prints each phase's lag and their spread
     - closed
   * - E3
     - the centre finder re-anchored on the tallest phase and clipped the open run at the frame's end:
       an eye centred on the instant with a late height peak read 5.37 to 8.30 ps
     - high
     - the centre is the middle of the first pass's cyclic open run; a run that reaches the frame's end
       fails the bench
     - ``tests/test_lane_bench.py``: asymmetric eyes with the peak late and early read their true centre,
       a run touching the frame's end fails
     - closed
   * - E4
     - training and the figure share one aperture, fitted from a 4.09 kΩ source, with the clocks held low
       and a kit inverter as the phase driver
     - medium
     - each subchannel's aperture fitted behind its own MIC's resistance, clocked through ``ck_div``'s
       driver with the phase's load, the node crossing read in the clocked run; the lane prints the
       instant that best explains its samplers' decision times beside the fit
     - ``tests/test_rx_fit.py`` (an aperture off by 2x or with its sign swapped moves the figure);
       ``lane`` at ff: fit 2.89 / 2.87 ps, cross-check 8.00 ps, but the cross-check's residual is flat
       within 2 % from −4 to 10 ps in an open eye
     - partly closed: the fit is in the lane's conditions; the 2 ps agreement is not shown, because the
       decision times of an open eye do not pin the instant (pending ``aperture-check``)
   * - F1
     - the delay line's carries from code 4k − 1 to 4k swap loads between stages whose currents do not
       match: ss 0 C at seed 2 stepped back 3.64 ps and stepped 11.93 ps
     - high
     - a unary code in rows of four units: each row a coarse load on its own stage and a bank of three
       fine units switched onto that stage only while the row is partly filled, so no step takes load
       from any stage
     - ``tests/test_ck_dly_netlist.py`` on the unary line (switch level, every code, with planted slips;
       the same check on the product's line is a listed miss); ``make dl-mismatch`` on the unary line at
       ss 0 C, own and bias draws: seeds 1 to 3 forward at every code, largest
       steps 6.69, 8.02 and 8.66 ps; seed 4 reads −2.10 to 11.51 ps over codes 0 to 47, not explained;
       ss seeds 2 to 5 and ff 100 C not run
     - open: the unary line (``tests/cases/ck_dly_unary.sp``) steps forward at seeds 1 to 3 but over 8 ps
       at ss 0 C seeds 2 and 3, and in the clean-clone CI run of fd4fea2 its ff lane trained so far off
       that the bench stopped, so the product keeps the binary line (pending ``dl-mismatch``)
   * - F2
     - the sign-off's delay-line rows carried no draws
     - high
     - the blocks bench scans the line a second time with seed 1 on every device of ``ck_dly``, its
       ``rx_bias`` and its ``ck_div`` load (rows ``dl_step_mismatch``, ``dl_monotonic_mismatch``); A1's
       draw re-run
     - ``blocks`` at tt, ss and ff (clean-clone CI run); the unary line met both rows at every corner in
       the CI run of fd4fea2; A1's case (seed 13's bias draws, ss 0 C) steps
       5.34 to 6.45 ps over codes 0 to 47, the codes above not read within the scan's window
     - partly closed: both rows are in the sign-off; in the clean-clone CI run of 20ce8cf
       ``dl_step_mismatch`` is met (7.25 ps at ss) and ``dl_monotonic_mismatch`` misses on the binary
       line (−5.52, −0.91 and −7.43 ps at tt, ss and ff; pending ``lane:spec:dl_monotonic_mismatch``)
   * - F3
     - the plain ``clk_path`` bench's operating point failed at tt and ff: without draws ``ck_rx``'s
       inverters and keepers rest on their balanced point
     - low
     - a one-sigma offset (7.07 mV) on ``ck_rx``'s side-a input inverter in the bench. Starting the wires
       1 mV apart does not help, because ``ck_rx`` is AC coupled, and 1 and 3 mV offsets still failed at
       tt or ff
     - ``signoff sim signoff/lane.toml clk_path --corner tt|ss|ff`` converges at all three: phase error
       0.26 / 0.56 / 0.12 ps at code 32
     - closed
   * - F4
     - the clock path's phase error with the logic's loads reaches 5.92 ps at ss seed 3, code 63, against
       the 4 ps budget
     - medium
     - a per-phase skew trim, or weak resistive coupling between the two chains of the delay line
     - not built: ``make clk-seeds`` was not re-run on the new delay line
     - open (pending ``mismatch``)
   * - F5
     - the RX phases' route balance is three fixed capacitors from one routed flow of ac5957f
     - medium
     - the flow reports each RX phase's route length to its pins, and the lane's loads follow the report
     - not built: the flow prints no route lengths yet
     - open (pending ``phase-route``)
