XSCHEM_RC := xschem/xschemrc
LEAVES := ota_main boost_n boost_p bias cmfb switch_sample switch_loop
CELLS := ota_core bias cmfb switch_sample switch_loop
SIM_NETLISTS := $(LEAVES:%=build/xschem/%.spice)
LVS_NETLISTS := $(LEAVES:%=build/lvs/%.spice)
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice) $(CELLS:%=build/cells_lvs/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all deps netlists stage test unit checks supply-nodes signoff clean

all: netlists

netlists: $(SIM_NETLISTS) $(LVS_NETLISTS) $(CELL_NETLISTS)

build/xschem/%.spice: xschem/%.sch $(XSCHEM_RC)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

build/lvs/%.spice: xschem/%.sch $(XSCHEM_RC)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set lvs_ignore 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ota_core is listed as one cell, with its three leaves beneath it
build/cells/ota_core.spice: build/xschem/ota_main.spice build/xschem/boost_n.spice build/xschem/boost_p.spice spice/ota_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

build/cells_lvs/ota_core.spice: build/lvs/ota_main.spice build/lvs/boost_n.spice build/lvs/boost_p.spice spice/ota_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

build/cells/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	cp $< $@

build/cells_lvs/%.spice: build/lvs/%.spice
	@mkdir -p $(@D)
	cp $< $@

deps:
	$(PYTHON) -m pip install --quiet --requirement requirements.txt

stage: deps netlists
	signoff sim signoff/maisa.toml function --corner tt
	grep '^\*' build/signoff/maisa.sim.function/spec/function/tt/post.log

unit: deps
	$(PYTHON) -m pytest -q tests

checks: netlists
	$(PYTHON) -m maisa.oplist
	$(PYTHON) -m maisa.switch_sweep

# a supply edge 1 ns before P2E at full scale, with the PMOS drain nodes probed; outside CI
supply-nodes: netlists
	$(PYTHON) -m maisa.supply_nodes ss_hot ff_hot

signoff: netlists
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: deps netlists unit checks signoff

clean:
	rm -rf build
