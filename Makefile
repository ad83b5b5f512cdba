# GERCAP build and checks

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := csa_amp csa_follower csa_bias mf_unit pz_switch dark_servo
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic demo check test signoff crossings clean

all: netlists logic

netlists: $(NETLISTS)

# netlist one leaf cell
# xschem exits 1 without a netlist when HOME has no .xschem folder, and runs
# started in the same second can collide unless undo is kept in memory.
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $(abspath $<)
	@test -s $@ && grep -q '^\.subckt $*' $@

logic: build/logic/pz_decoder.vvp

build/logic/pz_decoder.vvp: rtl/pz_decoder.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

# run the channel at the typical corner
demo: all
	signoff sim signoff/gercap.toml channel --corner tt --at npz=25
	signoff sim signoff/gercap.toml noise --corner tt
	signoff sim signoff/gercap.toml rise --corner tt
	signoff sim signoff/gercap.toml power --corner tt

# run each block's shortest bench at the crossings, outside CI
crossings: all
	python3 scripts/crossings.py

test:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
