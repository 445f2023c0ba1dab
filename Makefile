CELLS := vco outbuf divider pfd pump filter tvc bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM := HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x \
	--tcl 'set top_is_subckt 1; set undo_type memory'

JOBS ?= $(shell nproc)

.PHONY: all netlists test signoff check lock clean
all: netlists cosim

test: all
	python3 -m pytest -q tests

# the whole sign-off, then the open items, whatever the verdict
signoff: all
	status=0; signoff run signoff/kedss.toml -j $(JOBS) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff

# the typical lock run, with its plot
lock: all
	signoff sim signoff/kedss.toml loop --corner tt
	cp build/signoff/kedss.sim.loop/spec/loop/tt/lock.png doc/plots/lock_tt.png

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@

clean:
	rm -rf build
