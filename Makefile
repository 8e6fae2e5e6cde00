LEAVES := bafsett_bias bafsett_input_pair bafsett_output_stage bafsett_comparators bafsett_auxiliary
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'
CONFIG := signoff/bafsett.toml

.PHONY: all netlists drive test unit signoff pending clean

all: drive

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@ || { echo "no netlist written for $<"; exit 1; }

drive: netlists
	signoff sim $(CONFIG) drive --corner tt

unit:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: netlists
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: netlists unit signoff pending

clean:
	rm -rf build
