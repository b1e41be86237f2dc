SIGNOFF ?= signoff
CORNER ?= tt
PYTHON_EXE ?= python3
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

OSDI = build/model/oscillator.osdi
LAYOUT = build/layout/bank.gds
COSIM = build/model/pll_ctrl_cosim.so
MODEL_LOGIC = model/cosim/pll_ctrl_cosim.sv model/cosim/register_driver.sv $(wildcard rtl/*.sv)

# built files each command bench loads
NEEDS_lock = $(OSDI)
NEEDS_loop = $(OSDI)
NEEDS_model = $(OSDI) $(COSIM)
NEEDS_logic = $(OSDI) $(COSIM)

.PHONY: test unit lock bench plots model rtl reset-test flow dr3 dr7 layout layout-plot crossings clean

# tests, the builds, then the whole sign-off of the loop and of the drawn bank
test: unit rtl model layout-plot
	$(SIGNOFF) run signoff/pll.toml
	$(SIGNOFF) run signoff/bank.toml

# measurement tests in Tcl and Python, the RTL testbench and the reset test
unit:
	tclsh tests/run.tcl
	$(PYTHON_EXE) -m unittest discover -s tests -p 'test_*.py'
	mkdir -p build
	tclsh tests/logic/run.tcl > build/logic_testbench.log || (cat build/logic_testbench.log; exit 1)
	grep '^failures' build/logic_testbench.log
	tclsh tests/reset/run.tcl

# whole transistor loop at typical
lock: $(NEEDS_lock) $(LAYOUT)
	$(SIGNOFF) sim signoff/pll.toml lock --corner tt

# one bench at one corner: make bench BENCH=osc CORNER=slow_hot
bench: $(NEEDS_$(BENCH)) $(LAYOUT)
	$(if $(BENCH),,$(error BENCH is not set, for example make bench BENCH=osc))
	$(SIGNOFF) sim signoff/pll.toml $(BENCH) --corner $(CORNER)

# osc, lock and logic benches at typical, and the gain bench at its three corners for the Bode plot
plots: $(NEEDS_lock) $(NEEDS_logic) $(LAYOUT)
	tclsh plots/make_plots.tcl
	test -f build/signoff/pll.sim.gain/spec/gain/fast_cold/bode.txt || $(SIGNOFF) sim signoff/pll.toml gain
	tclsh plots/bode.tcl

# DR-3, outside CI: the loop bench at tt again with the ten cycles' vctrl preset moved by 5 mV
dr3: $(NEEDS_loop) $(LAYOUT)
	$(SIGNOFF) sim signoff/pll.toml loop --corner tt --out build/dr3/base -j 1
	LOOP_PRESET_SHIFT=5e-3 $(SIGNOFF) sim signoff/pll.toml loop --corner tt --out build/dr3/shifted -j 1
	tclsh measure/preset_post.tcl build/dr3/base/spec/loop/tt/command.log build/dr3/shifted/spec/loop/tt/command.log

# DR-7, outside CI: the fast_cold cold start again at reltol 1e-7 on the parameters of the 1e-6 run
dr7: $(NEEDS_model) $(LAYOUT)
	$(SIGNOFF) sim signoff/pll.toml model --corner fast_cold --out build/dr7/base -j 1
	MODEL_RELTOL=1e-7 MODEL_PARAMETERS=build/dr7/base/spec/model/fast_cold/params_fast_cold.spice \
		$(SIGNOFF) sim signoff/pll.toml model --corner fast_cold --out build/dr7/tight -j 1

# the bank drawn in Magic from the kit's generators
# Magic exits 0 when its script stops on a Tcl error, so the log and the GDS are checked.
layout: $(LAYOUT)

$(LAYOUT): layout/bank.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/bank.tcl < /dev/null > build/layout/magic.log 2>&1
	! grep -i "^error" build/layout/magic.log || (cat build/layout/magic.log; exit 1)
	test -s $@ || (cat build/layout/magic.log; exit 1)

# picture of the drawn bank
layout-plot: layout
	$(PYTHON_EXE) plots/bank_layout.py

# every block's shortest bench at the corner crossings, outside CI
crossings: $(LAYOUT)
	tclsh benches/crossings.tcl

# behavioural model: the Verilog-A oscillator and pll_ctrl for d_cosim
model: $(OSDI) $(COSIM)

$(OSDI): model/oscillator.va
	mkdir -p build/model
	openvaf $< -o $@

# vlnggen names its library after the first .v source, and with .sv sources alone writes .so
$(COSIM): $(MODEL_LOGIC)
	rm -rf build/model/cosim
	mkdir -p build/model/cosim
	cd build/model/cosim && ngspice vlnggen -- --top-module pll_ctrl_cosim $(abspath $(MODEL_LOGIC)) > build.log 2>&1 || (cat build.log; exit 1)
	mv build/model/cosim/.so $@

# logic synthesis with Yosys, and the Icarus reset test
rtl:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log rtl/synth.ys

reset-test:
	tclsh tests/reset/run.tcl

# the logic through the kit's OpenROAD flow, rerun only when a source is newer than the routed design
flow: build/flow/results/sky130hd/pll_ctrl/base/6_final.odb

build/flow/results/sky130hd/pll_ctrl/base/6_final.odb: $(wildcard rtl/*.sv) flow/flow.tcl flow/config.mk flow/pll_ctrl.sdc flow/clock_root.tcl flow/clock_tree.tcl flow/power.tcl
	tclsh flow/flow.tcl

clean:
	rm -rf build
