XSCHEM_RC := xschem/xschemrc
LEAVES := ota_main boost_n boost_p bias cmfb switch_sample switch_loop well_filter
CELLS := ota_core bias cmfb switch_sample switch_loop well_filter
SIM_NETLISTS := $(LEAVES:%=build/xschem/%.spice)
LVS_NETLISTS := $(LEAVES:%=build/lvs/%.spice)
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice) $(CELLS:%=build/cells_lvs/%.spice)
SCHEMATIC_PLOTS := $(LEAVES:%=doc/schematics/%.png)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps netlists drives layout extracted layout-plot pins schematic-plots datasheet stage test unit checks supply-nodes signoff model offset-split offset-seed2 crossing supply-split clean

all: netlists layout extracted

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

# the benches' input, supply and clock sources, committed with their generator
drives:
	$(PYTHON) -m maisa.drive

layout: build/layout/ota_core.gds

# a script error leaves Magic at its prompt, so stdin is closed and the output is checked
build/layout/ota_core.gds: layout/ota_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_core.tcl < /dev/null > build/layout/ota_core.log 2>&1
	@test -s $@ || { tail -20 build/layout/ota_core.log; echo "no layout written"; exit 1; }

# signoff extract writes one transistor a finger; the simulated netlist joins them again
extracted: build/extracted/ota_core_merged.spice

build/extracted/ota_core_merged.spice: build/layout/ota_core.gds $(CELL_NETLISTS) maisa/merge_fingers.py
	signoff extract signoff/ota_core.toml ota_core -D simulated=
	$(PYTHON) -m maisa.merge_fingers build/extracted/ota_core.spice $@

layout-plot: doc/ota_core_layout.png

doc/ota_core_layout.png: build/layout/ota_core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# the datasheet's pin table, read from the built GDS
pins: build/layout/ota_core.gds layout/pins.py
	$(KLAYOUT_PYTHON) layout/pins.py $<

schematic-plots: $(SCHEMATIC_PLOTS)

doc/schematics/%.png: xschem/%.sch xschem/plot.py $(XSCHEM_RC)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(PYTHON) xschem/plot.py $< $@

# the datasheet's curves from a run folder of signoff/maisa.toml; outside CI
RUN ?= build/signoff/maisa
NOISE_RUN ?= $(RUN)

datasheet: deps
	@mkdir -p doc/datasheet
	$(PYTHON) doc/plots.py $(RUN) doc/datasheet --noise-run $(NOISE_RUN)
	$(PYTHON) doc/block_diagram.py doc/datasheet/block_diagram.png

deps:
	$(PYTHON) -m pip install --quiet --requirement requirements.txt

stage: deps netlists layout extracted
	signoff sim signoff/maisa.toml function --corner tt
	grep '^\*' build/signoff/maisa.sim.function/spec/function/tt/post.log

unit: deps netlists layout
	$(PYTHON) -m pytest -q tests

checks: netlists
	$(PYTHON) -m maisa.oplist
	$(PYTHON) -m maisa.switch_sweep

# a supply edge 1 ns before P2E at full scale, with the PMOS drain nodes probed; outside CI
supply-nodes: netlists
	$(PYTHON) -m maisa.supply_nodes ss_hot ff_hot

# the model's terms at every corner, from the parameters of a run (RUN, as for datasheet)
model:
	$(PYTHON) model/maisa_model.py --run $(RUN)

signoff: netlists layout extracted
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: deps netlists layout extracted unit checks signoff

# design runs outside CI, recorded in doc/design_notes.rst
offset-split: netlists layout extracted
	$(PYTHON) -m maisa.offset_split

offset-seed2: netlists layout extracted
	$(PYTHON) -m maisa.offset_split --seed 2 --groups pair,sinks,cmfb_sinks,sources,boost_n

# each supply path's shift of a full-scale held sample at five corners, three runs at a time
supply-split: netlists layout extracted
	$(PYTHON) -m maisa.supply_split -j 3

# ss at -40 C and 1.9 V, and each process corner with the other passives
crossing: netlists layout extracted
	$(PYTHON) -m maisa.crossing -j 2

clean:
	rm -rf build
