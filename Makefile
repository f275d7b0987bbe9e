# dahchord: targets name outcomes; each recipe calls one script or command.
# The sign-off command `signoff` and ngspice come with the machine; `make setup` installs the rest.
VENV   := build/venv
PY     := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup tables channel channel-check lane blocks logic test check \
        model-nominal model-plots eye-plot tx-cal tx-seeds tx-wire-seeds tx-corners rx-seeds rx-crossed \
        clk-seeds clk-crossed clk-powerup clk-delayline clk-crossed-dl dl-mismatch clk-drift clk-jump crossed margins margins-rx lane-seeds \
        flow loopback model16

setup: $(VENV)/.installed build/kitcells/bench.sp

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Run-time copies of the kit cells that the block benches use (not committed).
build/kitcells/bench.sp: $(VENV)/.installed dahchord/kitcells.py
	$(PY) -m dahchord.kitcells $@ $(shell cat benches/kitcells.txt)

tables: build/tables/summary.md

build/tables/summary.md: $(VENV)/.installed dahchord/tables.py dahchord/kitcells.py signoff/lane.limits.toml
	$(PY) -m dahchord.tables --out build/tables

# The committed ladder, and a fresh build of it that the sign-off's [[rebuilt]] entry compares.
channel: setup
	$(PY) -m dahchord.channel --write channel/chan8.sp

channel-check: setup
	$(PY) -m dahchord.channel --write build/channel/chan8.sp

lane: setup
	signoff sim signoff/lane.toml lane --corner tt

blocks: setup
	signoff sim signoff/lane.toml blocks --corner tt

logic: setup
	signoff sim signoff/lane.toml logic

# Near-end loopback at tt: CONTROL bit 0 through the RTL, then the die's own TX into its RX on transistors.
loopback: setup
	$(PY) -m dahchord.benches.loopback --out build/loopback

flow: setup
	signoff sim signoff/lane.toml flow

test: setup
	$(PY) -m pytest -q tests

check: setup channel-check
	bash .ci/check

# MODEL
model-nominal: setup
	$(PY) -m dahchord.stateye --nominal ss --out build/model_nominal_ss

model-plots: setup
	$(PY) -m dahchord.plots bathtub build/signoff/lane.sim.blocks/spec/blocks/ss/model doc/plots/bathtub_ss.png
	$(PY) -m dahchord.plots training build/signoff/lane.sim.blocks/spec/blocks/ss/model doc/plots/training_ss.png

# The ss eye with the trained sampling instants, from a lane run's folder (LANE_RUN=build/signoff/lane/spec/lane/ss
# after `make check`).
LANE_RUN ?= build/signoff/lane.sim.lane/spec/lane/ss
eye-plot: setup
	$(PY) -m dahchord.plots eye $(LANE_RUN) doc/plots/eye_ss.png

# The 16 GBd model study at ss: its own block fits and 8 GBd model at mismatch seed 1, then the three MIC
# cases and the equaliser grid at 62.5 ps.
model16: setup
	$(PY) -m dahchord.model16 fit --corner ss --seed 1 --out build/model16
	$(PY) -m dahchord.model16 study --params build/model16/model/params.json --out build/model16 \
	  --plot doc/plots/model16_eye_ss.png

# RECORDED SWEEPS (outside CI; results go to the datasheet)
tx-cal: setup
	signoff sim signoff/lane.toml tx_cal_search tx_cal_rref150 tx_cal_offset --corner tt,ss,ff -j 2
	signoff sim signoff/lane.toml tx_cal_offsets --corner ss,ff
	signoff sim signoff/lane.toml tx_drift --corner ss

tx-seeds: setup
	$(PY) -m dahchord.benches.tx seeds --corners tt,ss,ff --seeds 1,2,3,4,5 --out build/sweeps/tx_seeds --doc doc/seeds_tx.md

# Slot order at the pad and the mux windows with the lane's wire-0 draws, seeds 1 to 5 and none.
tx-wire-seeds: setup
	$(PY) -m dahchord.benches.tx wire-seeds --corners tt,ss,ff --seeds 1,2,3,4,5 --out build/sweeps/tx_wire_seeds

tx-corners: setup
	bash benches/tx_corners.sh

rx-seeds: setup
	$(PY) -m dahchord.benches.rx seeds --corners tt,ss,ff --out build/sweeps/rx_seeds

rx-crossed: setup
	$(PY) -m dahchord.benches.rx crossed --out build/sweeps/rx_crossed

clk-seeds: setup
	$(PY) -m dahchord.benches.clk seeds --corners ss,ff --seeds 1,2,3,4,5 --codes 0,32,63 --out build/clk_seeds

clk-crossed: setup
	$(PY) -m dahchord.benches.clk crossed --out build/clk_crossed

clk-powerup: setup
	$(PY) -m dahchord.benches.clk powerup --out build/clk_powerup --csv tests/cases/powerup_phases_ss.csv

clk-drift: setup
	$(PY) -m dahchord.benches.clk drift --codes ss:22,ff:19 --out build/clk_drift

clk-delayline: setup
	$(PY) -m dahchord.benches.clk delayline --corners ss,ff --out build/clk_dl

clk-crossed-dl: setup
	$(PY) -m dahchord.benches.clk delayline --corners ss_0c,ff_100c,ff_0v665_100c,ss_r085_c090,ff_r115_c110 --out build/clk_crossed_dl

# The delay line with its own and its bias's draws, seeds 1 to 5 at ss 0 C, ss and ff 100 C, and A1's case.
dl-mismatch: setup
	$(PY) -m dahchord.benches.clk dl-mismatch --workers 3 --out build/dl_mismatch

clk-jump: setup
	$(PY) -m dahchord.benches.clk jump --corners ss,ff --out build/clk_jump

crossed: tx-corners rx-crossed clk-crossed

# The ss lane at mismatch seeds 2 to 5 in turn, each with its own fits, training and worst pattern.
lane-seeds: setup
	$(PY) -m dahchord.benches.lane --sweep-seeds 2,3,4,5 --corner ss --out build/lane_seeds

# The wire-load margin table: both benches at 1x and at the locked 2x corners, from the same commit.
margins: setup
	signoff sim signoff/margins.toml blocks --corner tt_1x,ss_1x,ff_1x
	signoff sim signoff/margins.toml lane --corner tt_1x,ss_1x,ff_1x
	signoff sim signoff/lane.toml blocks --corner tt,ss,ff
	signoff sim signoff/lane.toml lane --corner tt,ss,ff
	$(PY) -m dahchord.margins --x1 'build/signoff/margins.sim.{bench}/spec' \
	  --x2 'build/signoff/lane.sim.{bench}/spec' --out doc/margins.md
	$(MAKE) margins-rx

# The receive blocks' part of the table: short deck benches, run again by itself in a few minutes.
margins-rx: setup
	signoff sim signoff/margins.toml rx_mic_ab rx_mic_avg rx_mic_mean rx_sa_trim --corner tt_1x,ss_1x,ff_1x \
	  --out build/signoff/margins.rx
	signoff sim signoff/lane.toml rx_mic_ab rx_mic_avg rx_mic_mean rx_sa_trim --corner tt,ss,ff \
	  --out build/signoff/lane.rx
	$(PY) -m dahchord.margins --set rx --x1 build/signoff/margins.rx/spec --x2 build/signoff/lane.rx/spec \
	  --out doc/margins_rx.md
