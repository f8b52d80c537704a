# hushrail build and test targets

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES      := bias ota vco_cell vco_bias phase_buffer nopg fc_switch
NETLISTS    := $(LEAVES:%=build/netlist/%.spice)
RTL         := rtl/phase_counter.sv
BANK        := build/cosim/phase_counter_bank.vvp
BANK_QUICK  := build/cosim/phase_counter_bank_quick.vvp
LOGGER      := build/cosim/edge_logger.vvp
REPLAY      := build/cosim/phase_replay.vvp
REPLAY_QUICK := build/cosim/phase_replay_quick.vvp
CONFIG      := signoff/hushrail.toml
export TMPDIR := /tmp

.PHONY: all netlist cosim model layout test check stair stair-offsets collapse plots clean

all: netlist cosim model layout

netlist: $(NETLISTS)

# xschem fails without its folder in HOME, and in bursts without undo_type memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

cosim: $(BANK) $(BANK_QUICK) $(LOGGER) $(REPLAY) $(REPLAY_QUICK)

$(BANK): $(RTL) benches/cosim/phase_counter_bank.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# The staircase and collapse benches qualify their copies after one window
# to cut the wait before the first step. The RTL keeps its eight windows.
$(BANK_QUICK): $(RTL) benches/cosim/phase_counter_bank.sv
	@mkdir -p build/cosim
	iverilog -g2012 -P phase_counter_bank.QUALIFY_WINDOWS=1 -o $@ $^

# The same bank replayed from the crossings that the staircase and wake-up
# decks write, outside ngspice.
REPLAY_SOURCES := $(RTL) benches/cosim/phase_counter_bank.sv benches/cosim/phase_replay.sv
$(REPLAY): $(REPLAY_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -s phase_replay -o $@ $^

$(REPLAY_QUICK): $(REPLAY_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -s phase_replay -P phase_replay.QUALIFY_WINDOWS=1 -o $@ $^

# the real-number model with the counter, and the same with RA and RB held at Vcm
MODEL_SOURCES := models/hushrail_model.sv $(RTL) benches/model/model_run.sv
model: build/model/model_run.vvp build/model/model_run_fixed_sum.vvp build/logic/logic_bench.vvp

build/model/model_run.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -s model_run -o $@ $^

build/model/model_run_fixed_sum.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -s model_run -P model_run.SUM_FEEDS_RESISTORS=0 -o $@ $^

build/logic/logic_bench.vvp: models/hushrail_model.sv $(RTL) benches/logic/logic_bench.sv
	@mkdir -p build/logic
	iverilog -g2012 -s logic_bench -o $@ $^

test: model
	tclsh tests/all.tcl

# Every configuration in signoff/ runs whole, each even if another fails.
check: all test
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

stair: all
	signoff sim $(CONFIG) stair --corner tt
	tclsh scripts/stair_report.tcl build/signoff/hushrail.sim.stair/spec/stair/tt

# The staircase at ss_hot with its steps moved through one clock in eight
# offsets, two runs at a time because the cores are shared. The runs' exit
# status is not used, because at ss_hot signoff also misses the rows held at
# tt. A run that stopped early lacks windows that the report reads, so the
# report fails.
OFFSETS := 0 1.25 2.5 3.75 5 6.25 7.5 8.75
stair-offsets: all layout
	@mkdir -p build/stair_offsets
	printf '%s\n' $(OFFSETS) | xargs -P 2 -I{} sh -c 'signoff sim $(CONFIG) stair \
	  --corner ss_hot --at step_offset={}n --out build/stair_offsets/offset_{}ns \
	  > build/stair_offsets/offset_{}ns.log 2>&1; true'
	tclsh scripts/stair_report.tcl -offsets $(OFFSETS:%=build/stair_offsets/offset_%ns/spec/stair/ss_hot*)

# The rail collapse at ss_hot and ff_cold, from its own configuration
# because every bench of signoff/hushrail.toml runs in CI.
COLLAPSE_CORNERS := ss_hot ff_cold
collapse: all layout
	@mkdir -p build/collapse
	status=0; printf '%s\n' $(COLLAPSE_CORNERS) | xargs -P 2 -I{} sh -c 'signoff sim benches/runs.toml \
	  collapse --corner {} --out build/collapse/{} > build/collapse/{}.log 2>&1' || status=1; \
	for corner in $(COLLAPSE_CORNERS); do tail -n 20 build/collapse/$$corner.log; done; exit $$status

clean:
	rm -rf build spec

$(LOGGER): benches/cosim/edge_logger.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^


# datasheet plots from the stair and inl runs of the last whole sign-off run
RUNS ?= build/signoff/hushrail/spec
plots:
	tclsh scripts/plots.tcl $(RUNS) doc/plots

# drawn core, written to build/layout
.PHONY: layout layout-png
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

layout-png: build/layout/core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/core.gds doc/plots/core_layout.png

# Shortest benches at the crossings of the specification's ranges, then the
# static transfer and the staircase where ss devices meet bcs passives, from
# their own configuration because every bench of signoff/ runs in CI. The
# cores are shared, so at most two simulations run at once.
CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_low_hot,ss_high_cold
CROSSING_SHORT   := ota offset $(if $(wildcard benches/core.sp),core)
CROSSING_LONG    := inl:ss_bcs_cold inl:ss_bcs_hot stair:ss_bcs_cold stair:ss_bcs_hot

.PHONY: crossings inl-dense
crossings: all layout
	@mkdir -p build/crossings
	status=0; signoff sim $(CROSSINGS) $(CROSSING_SHORT) --corner $(CROSSING_CORNERS) -j 2 \
	  --out build/crossings/short > build/crossings/short.log 2>&1 || status=1; \
	printf '%s\n' $(subst :, ,$(CROSSING_LONG)) | xargs -P 2 -n 2 sh -c 'signoff sim $(CROSSINGS) $$0 \
	  --corner $$1 -j 1 --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1' || status=1; \
	grep -h '^row ' build/crossings/short.log $(foreach run,$(subst :,_,$(CROSSING_LONG)),build/crossings/$(run).log); \
	exit $$status

# The closed loop at eleven levels, beside the sign-off inl bench at the same
# corners. Both run from benches/crossings.toml, so both hold the same core.
DENSE_CORNERS := tt ff_cold
inl-dense: all layout
	@mkdir -p build/inl_dense
	status=0; for corner in $(DENSE_CORNERS); do \
	  echo "$(CROSSINGS) inl_dense $$corner"; echo "$(CROSSINGS) inl $$corner"; \
	done | xargs -P 2 -n 3 sh -c 'signoff sim $$0 $$1 --corner $$2 -j 1 --out build/inl_dense/$$1_$$2 \
	  > build/inl_dense/$$1_$$2.log 2>&1' || status=1; \
	for corner in $(DENSE_CORNERS); do for bench in inl_dense inl; do \
	  line=$$(grep -h "^$$bench $$corner:" build/inl_dense/$${bench}_$$corner.log); \
	  echo $$corner $$bench $$(echo "$$line" | grep -o 'closed_pct=[^,]*\|f_1v40_mhz=[^,]*'); \
	done; done; exit $$status

# Analog power at tt split by block, on the core's extraction, from its own
# configuration because every bench of signoff/ runs in CI.
.PHONY: power
power: all
	signoff sim benches/runs.toml power --corner tt -j 1 --out build/power

# The phase counter through the stock flow, with its routing, slack and power
# figures. The flow's work folders are under build/flow/run.
.PHONY: flow
flow:
	tclsh scripts/flow.tcl build/flow/run
