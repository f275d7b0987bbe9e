Second design review: cases and their status
============================================

Six cases came from a second reading of the plan and the specification, with nothing simulated. Each is
entered here in short, with what it would take to show it, what this project did, and where it stands.
A case whose part is not built yet has its rule written into the part's description below and a row
on the pending list (``signoff/pending``); it is tested when the part is built.

Status words: *fixed* (the cause is mended and a run shows it), *handled* (the design already covers
it), *not built yet* (the part does not exist; rule recorded, row pending), *open* (listed and unmet),
*wrong* (the case does not hold, with the reason).

1. Word lock before delay training can fail with an open eye
-------------------------------------------------------------
Where: the training logic (``train``, ``seq``). The forwarded clock arrives at an arbitrary phase; a
starting delay code outside the all-five passing window makes subchannels or phases disagree by one UI,
no slip matches the training word, and the sequencer times out before the delay sweep that would find
the eye. One starting phase a corner can pass by luck.

Rule for the part: word lock runs inside the delay sweep. At every delay code all sixteen slips are
tried; the longest run of codes that passes at one slip is chosen, and that slip is kept with the
centre code. The logic bench starts training from arrival phases spread over one UI.

Status: *not built yet* (pending row ``logic``). The lane bench of this version does not use the
logic: it searches the delay code and one common latency itself.

2. Transmitter and receiver sit on different dies with their own sequencers
---------------------------------------------------------------------------
Where: ``seq``, ``train``, ``prbs_chk``. With all eight wires running from die A to die B and no
handshake, A may send the training word or PRBS while B still sets its trims for a zero differential
input, and B's checkers cannot be seeded from a generator on die A.

Rule for the part: registers hold and step each end's state and pattern, with done flags for each step;
the datasheet gives the two-die order (B's offset calibration while A holds equal levels, then word
lock, then PRBS); checkers seed themselves from received bits after word lock.

Status: *not built yet* (pending row ``logic``).

3. The chopped impedance search settles at the comparator offset
----------------------------------------------------------------
Where: ``tx_cal`` and ``cal`` (R11). With chopping inside one up/down search, the two polarities
disagree once the node is within the offset of the reference, the decisions alternate and the code
stops there: at tt a 10 mV offset gives about 84 ohm after the pull-down step, above 82.5 ohm.

Rule for the part: each search runs twice, once with each chop polarity held fixed, and the settled
codes are averaged. The ``tx_cal`` bench forces comparator offsets of +-10, +-20 and +-30 mV.

Status: *not built yet* (pending rows ``tx_cal``, ``logic``, and the rows ``drv_z_min``/``drv_z_max``).

4. At the fast corner a wide eye can be rejected as "no window"
---------------------------------------------------------------
Where: ``train`` (longest passing run touching neither end) with ``ck_dly`` (range at ff). Windows repeat
every UI; a 200 ps range holds a whole interior window only up to 75 ps wide, so a 90 ps eye placed
badly gives two end-touching runs and a "no window" flag though a centred code exists.

Rule for the part: when no interior run exists, training takes the centre of the longer end-touching
run if it is wider than a set minimum, and flags "no window" only below it; the logic bench sweeps the
arrival phase over one UI at ff and ss. The delay line's range at ff is printed by the ``blocks`` bench.

Status: *not built yet* for the training logic (pending row ``logic``). The lane bench's own code
choice already prefers, among codes that reach the eye centre, the one farthest from both ends.

5. A contour-width margin lets a badly placed sampling point pass
-----------------------------------------------------------------
Where: the statistical eye's margin definition and row ``model_margin``. A 46 ps wide 1e-12 contour
that starts 6 ps before the trained point reads 0.37 UI though the early-side margin is 0.05 UI.

Rule for the part: the margin is twice the shorter distance from the trained sampling point to the edges
of the 1e-12 contour, for the worst subchannel and sampler phase; a pytest moves the point off centre
and sees the figure fall.

Status: *not built yet* (pending row ``model`` and row ``model_margin``).

6. PRBS shifts of one UI make crosstalk and ISI share bits
----------------------------------------------------------
Where: the lane's eye rows and the model agreement. With subchannels shifted 0..4 UI, SC1's present bit is
SC0's previous one, so only 64 of the 1,024 codeword pairs occur and a post-cursor and a crosstalk term
that multiply the same bit can cancel, making the eye read high.

Rule for the part: the ss lane deck appends each subchannel's worst short pattern, found from the pulse
responses with independent subchannels, and both transistor eye figures include it.

Status: *open* (pending row ``review2-case6``): the worst-pattern search needs the pulse-response model,
which is not built. No lane run with independent data was made to show the size of the effect. The
ss lane's worst eye from the shifted PRBS7 is 194.6 mV and 0.766 UI (SC4; ``signoff sim
signoff/lane.toml lane --corner ss``, transistors); how much of it the cancelling terms supply is not
known.
