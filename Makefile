SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: test unit lock bench crossings plots clean

# tests, then the whole sign-off
test: unit
	$(SIGNOFF) run signoff/pll.toml

unit:
	tclsh tests/run.tcl

# whole transistor loop at typical
lock:
	$(SIGNOFF) sim signoff/pll.toml lock --corner tt

# one bench at one corner: make bench BENCH=osc CORNER=slow_hot
bench:
	$(SIGNOFF) sim signoff/pll.toml $(BENCH) --corner $(CORNER)

plots:
	tclsh plots/make_plots.tcl

clean:
	rm -rf build
