CELLS := vco outbuf divider pfd pump filter tvc bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM := HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x \
	--tcl 'set top_is_subckt 1; set undo_type memory'

# one run a core; nproc honours taskset
JOBS ?= $(shell nproc)

.PHONY: all setup netlists test signoff check lock lock-corners settling model-cases crossings clean
all: setup netlists cosim

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

test: all
	python3 -m pytest -q tests

# the whole sign-off, then the open items, whatever the verdict
signoff: all
	status=0; signoff run signoff/kedss.toml -j $(JOBS) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff

# the whole loop on transistors at tt, with its plot: about 45 CPU minutes, so CI runs the two stand-in runs
lock: all
	KEDSS_LOOP_RUN=transistor signoff sim signoff/kedss.toml loop --corner tt --out build/signoff/lock
	cp build/signoff/lock/spec/loop/tt/lock.png doc/plots/lock_tt.png

lock-corners: all
	KEDSS_LOOP_RUN=transistor signoff sim signoff/kedss.toml loop --corner slow,fast -j $(JOBS) \
		--out build/signoff/lock-corners

# the stand-in runs that CI makes, at tt, with the settling run's plot
settling: all
	signoff sim signoff/kedss.toml loop --corner tt --out build/signoff/settling
	cp build/signoff/settling/spec/loop/tt/lock.png doc/plots/settling_tt.png

# the model bench at every corner: its parameters become the logic bench's corner tables, and the phase
# noise plot at slow goes to doc/plots
model-cases: all
	KEDSS_NOISE=all KEDSS_SOURCE="written by benches/model.py (bench model) on commit $$(git rev-parse --short HEAD), schematic" \
		signoff sim signoff/kedss.toml model --corner tt,slow,fast -j $(JOBS) --out build/signoff/model-cases
	for corner in tt slow fast; do \
		cp build/signoff/model-cases/spec/model/$$corner/parameters.json tests/cases/model_$$corner.json; done
	cp build/signoff/model-cases/spec/model/slow/phase_noise.png doc/plots/phase_noise_slow.png

# each block's shortest bench at the corners beyond sign-off's three, once, outside CI
CROSSING_BENCHES := vco outbuf divider pfd pump filter tvc bias
crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) \
		--corner slow_cold,fast_hot,slow_passives_low,fast_passives_high --samples 0 -j $(JOBS) \
		--out build/signoff/crossings

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@

clean:
	rm -rf build

# logic
LOGIC_RTL := $(addprefix rtl/,kedss_pkg.sv kedss_reset_sync.sv kedss_regs.sv kedss_sequencer.sv \
	kedss_lock_detector.sv kedss_mash.sv kedss_triangle.sv kedss_logic.sv)
LOGIC_WRAPPERS := $(patsubst benches/cosim/kedss_cosim_%.sv,%,$(wildcard benches/cosim/kedss_cosim_*.sv))
LOGIC_VVP := $(LOGIC_WRAPPERS:%=build/cosim/kedss_cosim_%.vvp)
LOGIC_IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: cosim logic-test cosim-check
all: cosim

cosim: $(LOGIC_VVP)

build/cosim/kedss_cosim_%.vvp: benches/cosim/kedss_cosim_%.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s kedss_cosim_$* -o $@ $(LOGIC_RTL) $<

logic-test:
	python3 -m pytest -q tests/test_logic.py tests/test_modulator.py

# stand-alone, loads the kit itself; about a minute
cosim-check: build/cosim/kedss_cosim_cold.vvp
	cd build/cosim && printf 'set num_threads=1\n' > .spiceinit && \
		OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/benches/cosim/kedss_logic_check.sp \
		> kedss_logic_check.log 2>&1
	@tr '\r' '\n' < build/cosim/kedss_logic_check.log | \
		grep -E '_mid =|_ns =|_slot =|frame|timing_errors|Total (elapsed|analysis) time'
	@! grep -q '^Error' build/cosim/kedss_logic_check.log
	@grep -q '^timing_errors = 0$$' build/cosim/kedss_logic_check.log
