SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/dsp_cosim

.PHONY: all netlist cosim unit signoff test clean

all: netlist layout cosim

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines, so they are restored for plain ngspice runs
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice

cosim: $(COSIM)

$(COSIM): rtl/haviq_dsp.sv benches/dsp_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/tests/dsp_popcount: rtl/haviq_dsp.sv tests/dsp_popcount_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

unit: build/tests/dsp_popcount
	tclsh tests/all.tcl
	vvp -n build/tests/dsp_popcount

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# the configurations run side by side, since the smaller one fills the cores that the
# larger one leaves idle near its end; each log is printed whole, in turn, and any
# failure fails the target
RUN_CONFIGS = mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

signoff: all
	@$(RUN_CONFIGS)

# the open items come first, so that they are printed whatever the verdict
test: all unit
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@$(RUN_CONFIGS)

clean:
	rm -rf build

# matched core: Magic layout, its schematic netlist and a picture
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout core-image

layout: build/layout/core.gds build/netlist/core.spice

# magic exits 0 after a script error, so the GDS is removed first and checked after
build/layout/core.gds: layout/core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/core.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(@D)/core.log; exit 1; }

build/netlist/core.spice: build/netlist/ring_stage.spice build/netlist/interp.spice spice/ring.spice spice/core.spice
	@mkdir -p $(@D)
	{ echo "* core: master ring, slave ring and interpolation network"; cat $^; } > $@

core-image: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/core_image.py
	$(PYTHON_EXE) layout/core_image.py $< $@

# the plan's six crossings, outside CI; signoff's verdict is kept in the table
# rather than stopping the target, since a missed crossing is recorded, not hidden
.PHONY: crossings
crossings: all
	@mkdir -p build
	signoff run crossings/crossings.toml --only spec -j $$(nproc) > build/crossings.log 2>&1 || true
	@tail -n 30 build/crossings.log
	tclsh scripts/crossings_table.tcl crossings/crossings.toml build/signoff/crossings/spec/values.csv build/crossings.log doc/crossings.md build/signoff/crossings/spec

# the model bench at the supply and temperature crossings of each process corner,
# outside CI, recorded in the same way; three benches at a time, since each model
# bench starts three ngspice runs side by side
.PHONY: crossings-supply
crossings-supply: all
	@mkdir -p build
	signoff run crossings/supply.toml --only spec -j 3 > build/crossings-supply.log 2>&1 || true
	@tail -n 20 build/crossings-supply.log
	tclsh scripts/crossings_table.tcl crossings/supply.toml build/signoff/supply/spec/values.csv build/crossings-supply.log doc/crossings_supply.md build/signoff/supply/spec

# datasheet figures outside CI: power-up settling at the three corners and the tuning
# curve at both ends of the supply range at tt; the printed lines go to build/datasheet.log
.PHONY: datasheet-runs
datasheet-runs: all
	@mkdir -p build
	{ for corner in tt ss_cold ff_hot; do signoff sim datasheet/datasheet.toml powerup --corner $$corner || exit 1; done; \
	  signoff sim datasheet/datasheet.toml tuning --corner tt --at vdd=1.71,1.89 || exit 1; } > build/datasheet.log 2>&1
	@grep -E '^(powerup|tuning) ' build/datasheet.log

# sampler timing for the logic's toggle input delay, outside CI: both corners run side by
# side, then flow/sampler_timing.tcl is written from their figures and committed
.PHONY: sampler-timing flow
sampler-timing: netlist
	@mkdir -p build/sampler_timing
	@status=0; pids=""; \
	for corner in ss_cold ff_hot; do \
		signoff sim flow/sampler_timing.toml sampler_timing --corner $$corner \
			--out build/sampler_timing/$$corner > build/sampler_timing/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/sampler_timing/ss_cold.log build/sampler_timing/ff_hot.log; \
	exit $$status
	tclsh flow/write_sampler_timing.tcl build/sampler_timing/ss_cold.log build/sampler_timing/ff_hot.log \
		flow/sampler_timing.tcl "make sampler-timing"

# the logic through the OpenROAD flow by hand, into build/flow
flow:
	tclsh flow/flow.tcl

# the logic's deadline for a toggle, outside CI, after sampler-timing: the flow, then
# flow/toggle_deadline.tcl is written from its figures and committed
.PHONY: toggle-deadline
toggle-deadline:
	@mkdir -p build
	tclsh flow/flow.tcl > build/flow.out
	cat build/flow.out
	tclsh flow/write_toggle_deadline.tcl build/flow.out flow/toggle_deadline.tcl "make toggle-deadline"

# the model's SQNR gain against a shift of each corner's tuning curve, from the model
# bench's parameters of a whole sign-off run in build/signoff/haviq; not part of CI
.PHONY: gain-shift
gain-shift:
	tclsh scripts/gain_shift.tcl build/signoff/haviq build/gain_shift build/gain_shift.csv
	test -x build/plots/bin/python || { python3 -m venv build/plots && build/plots/bin/pip install -q matplotlib; }
	build/plots/bin/python doc/plots.py gain-shift "$(PLOT_RUN)" build/gain_shift.csv doc

# the datasheet's curves from a whole sign-off run in build/signoff/haviq, drawn with
# matplotlib from a virtual environment in build/; not part of CI
.PHONY: plots
PLOT_RUN ?= the sign-off run in build/signoff/haviq
plots:
	test -x build/plots/bin/python || { python3 -m venv build/plots && build/plots/bin/pip install -q matplotlib; }
	build/plots/bin/python doc/plots.py "$(PLOT_RUN)" build/signoff/haviq doc
