LEAVES := bafsett_bias bafsett_input_pair bafsett_output_stage bafsett_comparators bafsett_auxiliary
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'
CONFIG := signoff/bafsett.toml
CONFIGS := signoff/bafsett.toml signoff/bafsett_crossed.toml signoff/bafsett_input_pair.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/bafsett_input_pair.gds

.PHONY: all netlists layout picture plots characteristics sweep drive branches blocks test unit signoff pair crossed pending clean

all: drive

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@ || { echo "no netlist written for $<"; exit 1; }

layout: $(LAYOUTS)

# magic reports every box it draws; its log is shown only when no layout comes out
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) $< </dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "no layout written by $<"; exit 1; }

picture: doc/layout_input_pair.png

doc/layout_input_pair.png: build/layout/bafsett_input_pair.gds layout/snapshot.py
	klayout -zz -rd gds=$< -rd png=$@ -rd width=300 -r layout/snapshot.py

# datasheet plots from the run that make signoff leaves in build/signoff/bafsett
plots: picture
	python3 -m bafsett.plots --run build/signoff/bafsett --out doc

# the datasheet's electrical characteristics, from the run in build/signoff/bafsett
characteristics:
	python3 -m bafsett.characteristics --run build/signoff/bafsett --out doc/characteristics.rst

# 256 gray levels on the model at tt and three slow and fast corners; not part of make test.
# The block runs reuse the model bench's header, cells and ngspice start-up file.
sweep: netlists layout
	signoff sim -j 4 $(CONFIG) model
	SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/bafsett.sim.model/spice python3 -m bafsett.sweep \
	  --runs build/signoff/bafsett.sim.model/spec/model --jobs 4 --out doc

drive: netlists
	signoff sim $(CONFIG) drive --corner tt

# supply branches and offset sensitivities at tt, for doc/corners.rst
branches: netlists layout
	signoff sim -j 2 $(CONFIG) branches --corner tt
	signoff sim -j 2 $(CONFIG) sensitivity --corner tt --schematic

# comparator block bench, comparator edge sensitivities and the slow supply
# ramp at every corner, for doc/corners.rst and the datasheet; no row judges them
blocks: netlists layout
	signoff sim -j 4 $(CONFIG) boost
	signoff sim -j 4 $(CONFIG) edge
	signoff sim -j 4 $(CONFIG) powerup

unit:
	python3 -m pytest -q -p no:cacheprovider tests

# every configuration runs; make fails after the last if any failed
signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

pair: netlists layout
	signoff run signoff/bafsett_input_pair.toml

crossed: netlists layout
	signoff run signoff/bafsett_crossed.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: netlists layout unit signoff pending

clean:
	rm -rf build
