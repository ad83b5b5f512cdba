# GERCAP build and checks

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS := csa_core csa_bias mf_unit pz_switch dark_servo sh_bias sh_int sh_baseline sh_shape
NETLISTS := $(CELLS:%=build/xschem/%.spice) build/xschem/csa_core_open.spice \
  build/xschem/sh_int_open.spice build/xschem/sh_shape_open.spice
LAYOUTS := build/layout/csa_core.gds build/layout/mf_unit.gds
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic flow layout picture datasheet records op-points tb typical check test signoff crossings clean

all: netlists logic layout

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

# open the core's loop for the loop bench
# The merged core closes its loop inside the cell, so the bench gets a copy
# whose feedback unit hangs on an extra port instead of out.
build/xschem/csa_core_open.spice: build/xschem/csa_core.spice
	sed -e 's/^\.subckt csa_core \(.*\)$$/.subckt csa_core_open \1 feedback/' \
	  -e '/^X\(Mf\|Cf\) /s/ out\b/ feedback/g' $< > $@
	@test $$(grep -c ' feedback' $@) -eq 3

# open the shaper's loops for the loop bench
# sh_int_open hangs the integrating capacitors' series resistor RZ on a port
# of its own instead of s1, and sh_shape_open splits the amplifier's
# output between the follower (drive) and the network (out), so the bench
# can inject between driver and load.
build/xschem/sh_int_open.spice: build/xschem/sh_int.spice
	sed -e 's/^\.subckt sh_int \(.*\)$$/.subckt sh_int_open \1 feedback/' \
	  -e '/^XRZ /s/ s1 / feedback /' $< > $@
	@test $$(grep -c ' feedback' $@) -eq 2

build/xschem/sh_shape_open.spice: build/xschem/sh_shape.spice
	sed -e 's/^\.subckt sh_shape \(.*\)$$/.subckt sh_shape_open \1 out drive/' \
	  -e '/^X\(MF\|MNS\) /s/ out / drive /' $< > $@
	@test $$(grep -c ' drive' $@) -eq 3

# netlist the channel testbench for a run outside signoff
# The kit's .spiceinit goes beside the deck, because ngspice alone reads it there.
tb: build/xschem/gercap_channel_tb.spice

build/xschem/gercap_channel_tb.spice: tb/gercap_channel_tb.sch tb/xschemrc cells/gercap_channel.sym \
  $(NETLISTS) build/xschem/pz_decoder_cosim.spice build/logic/pz_decoder.vvp
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(abspath tb/xschemrc) \
	  --tcl 'set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $(abspath $<)
	@test -s $@ && grep -q ' gercap_channel$$' $@
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(dir $@)

# decoder wrapper with the project's path in place of $ROOT
# signoff fills in $ROOT for its own runs, and ngspice alone does not.
build/xschem/pz_decoder_cosim.spice: spice/pz_decoder_cosim.spice
	@mkdir -p $(dir $@)
	sed 's|\$$ROOT|$(CURDIR)|g' $< > $@

layout: $(LAYOUTS)

# draw mf_unit and csa_core with the kit's generators
# Magic leaves EXTBlock out of the resistor, so it is added to the GDS after.
$(LAYOUTS) &: layout/csa_core.tcl layout/extblock.py
	@rm -f $(LAYOUTS)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa_core.tcl </dev/null >build/layout/magic.log 2>&1
	@for gds in $(LAYOUTS); do test -s $$gds || { tail build/layout/magic.log; exit 1; }; done
	for gds in $(LAYOUTS); do klayout -zz -r layout/extblock.py -rd gds=$$gds || exit 1; done

# picture of the core for the documents
picture: doc/csa_core_layout.png

doc/csa_core_layout.png: build/layout/csa_core.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# curves of the datasheet from the typical corner
# The benches run one after the other, at most two simulations at a time,
# because the machine is shared.
DATASHEET_SIM := signoff sim signoff/gercap.toml
DATASHEET_RUN := --corner tt --samples 0 -j 2

datasheet: all picture op-points
	$(DATASHEET_SIM) residual $(DATASHEET_RUN) --at npz=10,25,40 --at idark=35n
	$(DATASHEET_SIM) noise_cdet $(DATASHEET_RUN) --at cdet=2p,3.7p,5p,8p
	$(DATASHEET_SIM) inl $(DATASHEET_RUN) --at npz=10,40
	$(DATASHEET_SIM) loop $(DATASHEET_RUN) --at cdet=3.7p --at npz=40
	$(DATASHEET_SIM) startup $(DATASHEET_RUN) --at idark=10n,60n
	$(DATASHEET_SIM) shaper $(DATASHEET_RUN)
	python3 scripts/datasheet_plots.py

logic: build/logic/pz_decoder.vvp

build/logic/pz_decoder.vvp: rtl/pz_decoder.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

# place and route the decoder with the stock flow
flow:
	bash flow/run.sh

# run the channel at the typical corner
typical: all
	signoff sim signoff/gercap.toml channel --corner tt --at npz=25
	signoff sim signoff/gercap.toml noise --corner tt
	signoff sim signoff/gercap.toml rise --corner tt
	signoff sim signoff/gercap.toml power --corner tt

# model records at the typical corner, outside CI
# The model bench fits the parameters first, and the records reuse its run.
MODEL_RUN := build/signoff/gercap.sim.model/spec/model/tt
records: all
	signoff sim signoff/gercap.toml model --corner tt
	python3 scripts/model_records.py --run $(MODEL_RUN) --out doc/model_records.md

# run each block's shortest bench at the crossings, outside CI
crossings: all
	python3 scripts/crossings.py

# operating points for the datasheet, on the schematic
op-points: netlists
	signoff sim signoff/gercap.toml op_points --corner tt,ss_cold --schematic
	python3 scripts/op_table.py

test:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
