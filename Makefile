# =============================================================================
# Makefile    Ugaro netlists, simulations, trim and tests
# =============================================================================
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
CORNER   ?= tt
TEMP     ?= 27
VDD      ?= 1.8

CELLS    := esd_pad dicke_sw ref_trim lna_pair lna_casc out_buf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIMDIR   := build/sim/$(CORNER)_$(TEMP)C_$(VDD)V
KITLIB   := $$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: all netlist sim trim trimbench test signoff layout model clean
all: netlist

# -----------------------------------------------------------------------------
# Netlists from the schematics
# -----------------------------------------------------------------------------
# xschem exits 1 with no netlist when $HOME/.xschem is missing, and runs that
# start in the same second need the in-memory undo buffer.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Plain ngspice runs at one corner: make sim CORNER=ss TEMP=85 VDD=1.71
# -----------------------------------------------------------------------------
# The kit's process sections carry typical resistors and capacitors.
sim: $(NETLISTS)
	@for bench in ac noise stability tran; do \
	    mkdir -p $(SIMDIR)/$$bench; \
	    sed -e 's#^\.lib .*sky130\.lib\.spice tt$$#.lib $(KITLIB) $(CORNER)\n.temp $(TEMP)#' \
	        -e 's#^\.param vdd=.*#.param vdd=$(VDD)#' \
	        -e 's#\.\./spice/#$(CURDIR)/spice/#' benches/$$bench.sp > $(SIMDIR)/$$bench/deck.sp; \
	done
	@echo "ugaro at $(CORNER), $(TEMP) C, $(VDD) V (schematic, plain ngspice)"
	@cd $(SIMDIR)/ac && ngspice -b deck.sp > run.log 2>&1 && grep -E '^(gain|s11|isolation)_db ' run.log
	@cd $(SIMDIR)/noise && ngspice -b deck.sp > run.log 2>&1 && $(PYTHON) -m ugaro.post noise . 2>&1
	@cd $(SIMDIR)/stability && ngspice -b deck.sp > run.log 2>&1 && $(PYTHON) -m ugaro.post stability . 2>&1
	@cd $(SIMDIR)/tran && ngspice -b deck.sp > run.log 2>&1 && grep -E '^power_mw ' run.log && $(PYTHON) -m ugaro.post tran . 2>&1

# -----------------------------------------------------------------------------
# Production trim and the trim search testbench
# -----------------------------------------------------------------------------
trim:
	@test -n "$(DATA)" || { echo "usage: make trim DATA=tester.csv"; exit 2; }
	$(PYTHON) -m ugaro.trim $(DATA)

trimbench: $(NETLISTS)
	@mkdir -p build/trimbench
	@printf '.lib %s %s\n.temp %s\n.param vdd=%s\n' $(KITLIB) $(CORNER) $(TEMP) $(VDD) > build/trimbench/header.spice
	@cat $(NETLISTS) > build/trimbench/cells.spice
	$(PYTHON) -m ugaro.trimbench --header build/trimbench/header.spice --netlist build/trimbench/cells.spice \
	    --dir build/trimbench --vdd $(VDD) --temp $(TEMP) --corner $(CORNER)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: $(NETLISTS)
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# -----------------------------------------------------------------------------
# Parts not built yet
# -----------------------------------------------------------------------------
layout model:
	@echo "make $@: not built yet (see signoff/pending)"; exit 2

clean:
	rm -rf build
