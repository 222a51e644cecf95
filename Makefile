# Cerulean-wake build, tests and sweeps

PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON    ?= python3
IVERILOG  ?= iverilog
VVP       ?= vvp
YOSYS     ?= yosys
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LEAVES    := lna_core bias_gen fast_charge power_down
CELLS     := $(LEAVES) lna_die
GDS       := $(patsubst %,build/gds/%.gds,$(CELLS))
PEX       := $(patsubst %,build/pex/%.spice,$(CELLS))

SEQ_PORTS := VDD VSS EN MODE CLK CNT3 CNT2 CNT1 CNT0 BIAS_OK FC MODE_Q READY

.PHONY: all die layout pex lef layout-png crossings mc flow model-params model-sweep supply-ramp supply-ramp-doc current-routed test test-rtl test-cosim test-py sizing wake signoff clean

# Build everything
all: build/rtl/lna_seq.vvp build/rtl/lna_seq_gates.spice layout pex lef

# The whole die, drawn, extracted and abstracted
die: build/gds/lna_die.gds build/pex/lna_die.spice build/lef/lna_die.lef

# Layouts from the kit's PCells: the leaves, then the die
layout: $(GDS)

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder, so
# draws that run at once (fault builds) each take a folder of their own.
build/gds/%.gds: layout/%.py layout/kit.py layout/draw.py
	tmp=$$(mktemp -d) && PDK_ROOT=$(PDK_ROOT) TMPDIR=$$tmp $(KLAYOUT_PYTHON) layout/draw.py build/gds $*; \
	  status=$$?; rm -rf $$tmp; exit $$status

# The die places the leaves as drawn by their own scripts; its LVS reads their schematics
build/gds/lna_die.gds: $(patsubst %,layout/%.py,$(LEAVES))
build/pex/lna_die.spice: $(patsubst %,cells/%.spice,$(LEAVES)) cells/lna_die.toml

# Extracted cells for simulation: one instance a finger slowed the transients about twentyfold
pex: $(PEX)

build/pex/%.spice: build/gds/%.gds cells/%.spice layout/merge_fingers.py
	signoff extract layout/extract.toml $*
	mkdir -p build/pex
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# LEF abstract of the die, named from its top cell's port labels
lef: build/lef/lna_die.lef

build/lef/%.lef: build/gds/%.gds cells/%.spice layout/lef.py layout/kit.py
	$(KLAYOUT_PYTHON) layout/lef.py build/gds/$*.gds cells/$*.spice $@

layout-png: $(GDS)
	$(KLAYOUT_PYTHON) layout/png.py build/gds doc

# RTL image that cells/lna_seq_cosim.spice runs through d_cosim (Icarus).
build/rtl/lna_seq.vvp: rtl/lna_seq.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ rtl/lna_seq.sv

# Gate-level view: Yosys onto the kit's cells (abc needs a short TMPDIR and a TERM), then SPICE
# with the kit subcircuits' pin order.
build/rtl/lna_seq_gates.json: rtl/lna_seq.sv rtl/synth.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp TERM=xterm PDK_ROOT=$(PDK_ROOT) OUT=build/rtl \
	  $(YOSYS) -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/lna_seq_gates.spice: build/rtl/lna_seq_gates.json rtl/yosys2spice.py
	$(PYTHON) rtl/yosys2spice.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@ --top lna_seq \
	  --ports "$(SEQ_PORTS)" \
	  --header "lna_seq on SG13G2 standard cells: written by rtl/yosys2spice.py from Yosys (rtl/synth.tcl)"

# Routed view: the stock flow's netlist (cells only, no wire parasitics), then SPICE
ROUTED_V := build/flow/results/ihp-sg13g2/lna_seq/base/6_final.v
$(ROUTED_V): rtl/lna_seq.sv $(wildcard flow/*)
	sh flow/run.sh build/flow

build/rtl/lna_seq_routed.json: $(ROUTED_V)
	mkdir -p build/rtl
	$(YOSYS) -q -l build/rtl/routed.log -p "read_liberty -lib $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  read_verilog $<; hierarchy -check -top lna_seq; check -assert; write_json $@"

build/rtl/lna_seq_routed.spice: build/rtl/lna_seq_routed.json rtl/yosys2spice.py
	$(PYTHON) rtl/yosys2spice.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@ --top lna_seq \
	  --ports "$(SEQ_PORTS)" \
	  --header "lna_seq as routed by the stock flow: written by rtl/yosys2spice.py from build/flow's 6_final.v"

build/rtl/tb_lna_seq.vvp: rtl/lna_seq.sv tests/rtl/tb_lna_seq.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ rtl/lna_seq.sv tests/rtl/tb_lna_seq.sv

test-rtl: build/rtl/tb_lna_seq.vvp
	$(VVP) -n build/rtl/tb_lna_seq.vvp | tee build/rtl/tb_lna_seq.log
	grep -q "^lna_seq_smoke: [0-9]* passed, 0 failed" build/rtl/tb_lna_seq.log

# Tests
test-py:
	$(PYTHON) -m pytest -q tests

test: test-py test-rtl test-cosim

# Sizing table
sizing:
	$(PYTHON) sizing/acm.py

# Wake-up of the whole circuit at tt, and its curve
# Say what runs first: the deck prints nothing until its figures, minutes later.
WAKE_RUN := build/sim_wake
wake: all
	@echo "wake: lna_top with the sequencer's RTL through d_cosim, on the extracted die at tt: four wake-ups"
	@echo "wake: (two in each mode) and a fifth with two MODE changes, 4.12 us of transient at 25 ps steps."
	@echo "wake: It takes about 4 CPU-minutes, longer on a busy machine, and prints nothing until its figures."
	label="make wake, commit $$(git describe --always --dirty 2>/dev/null || echo unknown)"; \
	  signoff sim signoff/lna.toml wake --corner tt -j 1 --out $(WAKE_RUN); status=$$?; \
	  $(PYTHON) doc/plots.py --wake $(WAKE_RUN)/wake.png $(WAKE_RUN) "$$label" || status=1; \
	  echo "wake: run folder $(WAKE_RUN)/spec/wake/tt; wake-up curve $(WAKE_RUN)/wake.png"; exit $$status

# Sign-off of every configuration
signoff: all
	for cfg in signoff/*.toml; do case $$cfg in *.limits.toml) ;; *) signoff run $$cfg || exit 1 ;; esac; done

# Sweeps outside CI: the table is written whatever the verdict, and the verdict goes in with it
crossings: all
	commit=$$(git describe --always --dirty 2>/dev/null || echo unknown); \
	  signoff run sweeps/crossings.toml --only spec > build/crossings.log 2>&1; \
	  { echo "# Range crossings"; echo; \
	  echo "Written by \`make crossings\` (\`signoff run sweeps/crossings.toml --only spec\`) on commit $$commit, on the extracted die, and the leaves for the bias start-up and the switch."; \
	  echo "Verdict: \`$$(tail -n 1 build/crossings.log)\`"; echo; \
	  cat build/signoff/crossings/spec/table.md; } > doc/crossings.md

mc: all
	commit=$$(git describe --always --dirty 2>/dev/null || echo unknown); \
	  signoff run sweeps/mc.toml --only spec > build/mc.log 2>&1; \
	  signoff run sweeps/mc_fingers.toml --only spec > build/mc_fingers.log 2>&1; \
	  { echo "# Mismatch, 100 fixed-seed samples"; echo; \
	  echo "Written by \`make mc\` on commit $$commit, on the extracted die. Each row's sigma and least and greatest"; \
	  echo "sample come from sweeps/mcstats.py; currents and power are taken at the operating point of the sparam bench."; echo; \
	  echo "## Merged fingers, tt"; echo; \
	  echo "\`signoff run sweeps/mc.toml --only spec\`, verdict: \`$$(tail -n 1 build/mc.log)\`"; echo; \
	  $(PYTHON) sweeps/mcstats.py build/signoff/mc/spec/values.csv sweeps/mc.toml; echo; \
	  echo "## Finger by finger, ss_cold (power at tt)"; echo; \
	  echo "\`signoff run sweeps/mc_fingers.toml --only spec\`, verdict: \`$$(tail -n 1 build/mc_fingers.log)\`"; echo; \
	  $(PYTHON) sweeps/mcstats.py build/signoff/mc_fingers/spec/values.csv sweeps/mc_fingers.toml; } > doc/mc.md

clean:
	rm -rf build

# d_cosim smoke deck: the cell and the deck with $ROOT replaced (as signoff does in its decks). ngspice
# lowercases the .vvp path in a .model line, so the image is copied beside the deck and named relatively.
test-cosim: build/rtl/lna_seq.vvp
	mkdir -p build/cosim
	cp build/rtl/lna_seq.vvp build/cosim/lna_seq.vvp
	sed -e 's#\$$ROOT/build/rtl/lna_seq.vvp#lna_seq.vvp#' -e 's#\$$ROOT#$(CURDIR)#g' \
	  cells/lna_seq_cosim.spice > build/cosim/lna_seq_cosim.spice
	sed -e 's#\$$ROOT/cells/#$(CURDIR)/build/cosim/#' -e 's#\$$ROOT#$(CURDIR)#g' \
	  tests/cases/seq_cosim_smoke.sp > build/cosim/seq_cosim_smoke.sp
	cd build/cosim && ngspice -b seq_cosim_smoke.sp > seq_cosim_smoke.log 2>&1
	grep "^seq_cosim_smoke: " build/cosim/seq_cosim_smoke.log
	grep -q "^seq_cosim_smoke: 11 passed, 0 failed" build/cosim/seq_cosim_smoke.log

# Sequencer through the stock OpenROAD flow
flow:
	sh flow/run.sh build/flow

# Model parameters at tt from the extracted blocks
model-params: all
	signoff sim signoff/lna.toml model --corner tt --out build/sim_model_tt
	cp build/sim_model_tt/spec/model/tt/lna_model.params model/lna_model_tt.params

# Wake-up table from the model with the sequencer's RTL (outside CI)
model-sweep:
	$(PYTHON) sweeps/model_sweep.py

# Power-up from a supply ramp with the gate-level sequencer (outside CI: about 40 min at tt)
supply-ramp: all
	signoff sim sweeps/supply_ramp.toml supply_ramp --corner tt --out build/supply_ramp
	$(MAKE) supply-ramp-doc

# The current bench with the routed sequencer at tt and ff_hot (outside CI: 1.6 times the run time)
current-routed: all build/rtl/lna_seq_routed.spice
	mkdir -p build/current_routed
	sed 's#build/rtl/lna_seq_gates.spice#build/rtl/lna_seq_routed.spice#' benches/current.sp > build/current_routed/current.sp
	grep -q lna_seq_routed build/current_routed/current.sp
	# sim judges power_high at ff_hot too, so its status is not the test: all five figures must be printed
	for c in tt ff_hot; do \
	  rm -rf build/current_routed/$$c; \
	  signoff sim sweeps/current_routed.toml current --corner $$c --samples 0 --out build/current_routed/$$c; \
	  log=build/current_routed/$$c/spec/current/$$c/run.log; \
	  [ "$$(grep -cE '^(p_high_mw|i_ratio|i_pd_ua|i_high_ma|i_low_ma) = [-0-9.e]+$$' $$log)" = 5 ] || exit 1; \
	  grep -E '^(p_high_mw|i_ratio|i_pd_ua|i_high_ma|i_low_ma) = ' $$log; \
	done

supply-ramp-doc:
	{ echo "# Power-up from a supply ramp"; echo; \
	  echo "Written by \`make supply-ramp\` (\`signoff sim sweeps/supply_ramp.toml supply_ramp --corner tt\`), on the extracted die,"; \
	  echo "from build/supply_ramp/spec/supply_ramp/tt/post.log. The supply ramps from 0 V to 1.2 V in 1 us with EN and MODE"; \
	  echo "tied to it, CNT = 4, the gate-level sequencer; the tone and the table start at 600 ns, the supply's"; \
	  echo "90% point is at 900 ns, and every time below is counted from there."; echo; \
	  echo '```'; cat build/supply_ramp/spec/supply_ramp/tt/post.log; echo '```'; echo; \
	  echo "The same run judged from 620 ns, with READY's rise inside the table: a wake_ns below the table's"; \
	  echo "length means READY rose after the gain was within 1 dB of its final value."; echo; \
	  echo '```'; $(PYTHON) benches/envelope.py build/supply_ramp/spec/supply_ramp/tt/ready_check.dat; echo '```'; } > doc/supply_ramp.md

