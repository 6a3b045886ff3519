# =============================================================================
# Makefile    Ugaro netlists, simulations, trim and tests
# =============================================================================
SHELL         := /bin/bash
.SHELLFLAGS   := -o pipefail -c
export PYTHONPATH := $(CURDIR)
export OPENBLAS_NUM_THREADS := 1

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
CORNER   ?= tt
TEMP     ?= 27
VDD      ?= 1.8
RESCAP   ?= typical
CORES    ?= $(shell nproc)

DRAWN    := esd_pad dicke_sw ref_trim lna_pair lna_casc out_buf mode_ctl noise_inj esd_ext ext_sw tsense
CELLS    := $(DRAWN)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIMDIR   := build/sim/$(CORNER)_$(TEMP)C_$(VDD)V
ANTENNA  ?= ends
REFERENCE ?= bits
SEED     ?=
TRIMDIR  := build/trimbench/$(CORNER)_$(TEMP)C_$(VDD)V$(if $(filter-out typical,$(RESCAP)),_$(RESCAP)rc)$(if $(filter-out ends,$(ANTENNA)),_antenna_$(ANTENNA))$(if $(filter-out bits,$(REFERENCE)),_reference_$(REFERENCE))$(if $(SEED),_seed$(SEED))
KITLIB   := $$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
SPINIT   := $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

GDS      := $(DRAWN:%=build/layout/%.gds)
CORE     := build/layout/ugaro_core.gds
LINES    := build/core/lines.spice
MERGED   := $(DRAWN:%=build/merged/%.spice)
OSDI     := build/model/ugaro.osdi

.PHONY: all packages netlist gds core extract sim powerup trim trimbench test layout model mimcheck clean
all: netlist

# Python packages that the benches and tests import
packages:
	@$(PYTHON) -c 'import numpy, pytest' 2> /dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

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
# Drawn core from the Magic scripts, then DRC, LVS and extraction
# -----------------------------------------------------------------------------
gds: $(GDS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

# both ESD cells are drawn by one body from their own sizes
build/layout/esd_pad.gds build/layout/esd_ext.gds: layout/esd_cell.tcl

# The core places the cells' GDS and writes its LEF beside its own GDS.
core: $(CORE)

$(CORE): $(GDS)

# Magic extracts every finger as a device of its own, which makes the macro's
# transient forty times slower; the macro simulates the merged copy.
extract: $(MERGED) $(LINES)

# the core's top level, its lines and bond pad with the cells as calls
$(LINES): $(CORE) layout/ugaro_core_lines.tcl ugaro/corelines.py
	@mkdir -p build/core
	cd build/core && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ugaro_core_lines.tcl > lines.log 2>&1 < /dev/null
	@test -s build/core/ugaro_core_top.spice || { echo "magic wrote no build/core/ugaro_core_top.spice, see build/core/lines.log"; exit 1; }
	$(PYTHON) -m ugaro.corelines build/core/ugaro_core_top.spice $@

# esd_ext's configuration simulates this merged copy, so its own extraction
# is taken with that setting emptied
EXTRACT_esd_ext := -D netlist=

build/merged/%.spice: build/layout/%.gds build/xschem/%.spice
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $* $(EXTRACT_$*) > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	$(PYTHON) -m ugaro.merge build/extracted/$*.spice $@

# esd_ext's pex check reads its merged extraction. The checks run one
# configuration at a time: side by side on eight cores they took 560
# CPU-seconds against 465 in series.
layout:
	@$(MAKE) -j $(CORES) $(GDS) $(CORE) $(NETLISTS) build/merged/esd_ext.spice
	@for cell in $(DRAWN) ugaro_core; do \
	    echo "signoff run signoff/$$cell.toml --only drc,lvs,pex"; \
	    signoff run signoff/$$cell.toml --only drc,lvs,pex || exit 1; \
	done

# every MIM size of the leaf cells alone in Magic, against the kit's model
mimcheck: $(NETLISTS)
	$(PYTHON) -m ugaro.mimcheck $(NETLISTS)

# -----------------------------------------------------------------------------
# Plain ngspice runs at one corner: make sim CORNER=ss TEMP=85 VDD=1.71
# -----------------------------------------------------------------------------
# The kit's process sections carry typical resistors and capacitors. Each
# bench gets its own folder, and its post step reads only that folder. The
# kit's spinit goes beside each deck, because its ngbehavior=hsa changes how
# the models read W and nf.
POST_noise     = $(PYTHON) -m ugaro.post noise . && $(PYTHON) -m ugaro.contributions noise_devices.raw
POST_stability = $(PYTHON) -m ugaro.post stability .
POST_tran      = $(PYTHON) -m ugaro.post tran .
POST_hot       = $(PYTHON) -m ugaro.post hot .
POST_standby   = $(PYTHON) -m ugaro.post standby .

# spice/ugaro.spice places the core's lines beside the cells, so the benches
# need the core's extraction even on the schematic
sim: packages
	@$(MAKE) -j $(CORES) $(NETLISTS) $(LINES)
	@echo "ugaro at $(CORNER), $(TEMP) C, $(VDD) V (schematic, plain ngspice)"
	@$(MAKE) -s -j $(CORES) --output-sync=target bench-bias bench-ac bench-noise bench-stability bench-tran bench-hot bench-standby

# supply ramps of 1 to 10 us, and the ESD cell's leakage, at one corner
powerup: packages
	@$(MAKE) -j $(CORES) $(NETLISTS) $(LINES)
	@$(MAKE) -s -j $(CORES) --output-sync=target bench-powerup bench-leakage

bench-%: $(NETLISTS) $(LINES)
	@mkdir -p $(SIMDIR)/$*
	@{ cat $(SPINIT); echo 'set num_threads=1'; } > $(SIMDIR)/$*/.spiceinit
	@sed -e 's#^\.lib .*sky130\.lib\.spice tt$$#.lib $(KITLIB) $(CORNER)\n.temp $(TEMP)#' \
	    -e 's#^\.param vdd=.*#.param vdd=$(VDD)#' \
	    -e 's#\.\./spice/#$(CURDIR)/spice/#' -e 's#\.\./build/#$(CURDIR)/build/#' benches/$*.sp > $(SIMDIR)/$*/deck.sp
	@cd $(SIMDIR)/$* && ngspice -b deck.sp > run.log 2>&1 || { echo "ngspice failed, see $(SIMDIR)/$*/run.log"; exit 1; }
	@! grep -E '^\s*(Error|ERROR)|simulation\(s\) aborted' $(SIMDIR)/$*/run.log
	@grep -E '^[a-z_0-9]+ += +[-+0-9.e]+' $(SIMDIR)/$*/run.log | sed -e 's/ *= */ = /' -e 's/ at=.*//' -e 's/ from=.*//' | sed 's/^/$*./' || true
	@$(if $(POST_$*),cd $(SIMDIR)/$* && ( $(POST_$*) ) | sed 's/^/$*./')

# -----------------------------------------------------------------------------
# Production trim and the trim search testbench
# -----------------------------------------------------------------------------
trim:
	@test -n "$(DATA)" || { echo "usage: make trim DATA=tester.csv"; exit 2; }
	$(PYTHON) -m ugaro.trim $(DATA)

# the drawn cells from their merged extractions, as signoff simulates them
UNDRAWN  := $(filter-out $(DRAWN:%=build/xschem/%.spice),$(NETLISTS))

# RESCAP=high or low puts the kit's resistor and capacitor corner under the
# process section, as the sign-off corners ss_hot, ss_cold (high) and ff_cold
# (low) have it; typical takes the files of the kit's own sections, without
# the 12 s that its .lib call costs. ANTENNA=all simulates the antenna state
# at every code, REFERENCE=all the reference state, and SEED=N draws the
# kit's mismatch with .option seed=N, as a sign-off sample does.
KITDIR   := $$PDK_ROOT/sky130A/libs.tech/combined
RESSET    = $(if $(filter typical,$(RESCAP)),nom,$(RESCAP))
KITFILES  = continuous/parameters_fet_$(CORNER) continuous/parameters_res_$(RESSET) \
            continuous/parameters_cap_$(RESSET) $(addprefix continuous/models_,global fet bjt diodes resistors capacitors) \
            corners/$(CORNER) corners/$(CORNER)/specialized_cells rescap/res_$(RESCAP)__cap_$(RESCAP) \
            rescap/res_$(RESCAP)__cap_$(RESCAP)__lin

trimbench: $(NETLISTS) $(MERGED)
	@case "$(RESCAP)" in typical|high|low) ;; *) echo "RESCAP is typical, high or low" >&2; exit 2;; esac
	@mkdir -p $(TRIMDIR)
	@{ cat $(SPINIT); echo 'set num_threads=1'; } > $(TRIMDIR)/.spiceinit
	@{ printf '.param %s\n' MC_MM_SWITCH=$(if $(SEED),1,0) MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1; \
	    $(if $(SEED),printf '.option seed=%s\n' $(SEED);) \
	    for file in $(KITFILES); do printf '.include %s/%s.spice\n' "$(KITDIR)" $$file; done; \
	    printf '.temp %s\n.param vdd=%s\n' $(TEMP) $(VDD); } > $(TRIMDIR)/header.spice
	@cat $(UNDRAWN) $(MERGED) > $(TRIMDIR)/cells.spice
	@$(PYTHON) -m ugaro.trimbench --header $(TRIMDIR)/header.spice --netlist $(TRIMDIR)/cells.spice \
	    --dir $(TRIMDIR) --vdd $(VDD) --temp $(TEMP) --corner $(CORNER) --antenna $(ANTENNA) --reference $(REFERENCE)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
# The lanes share the machine's cores (nproc, or CORES=N). From six cores up
# the tests, the cell configurations and the macro's configuration run side
# by side with 1, 2 and the rest; on fewer, the macro's configuration waits
# for the other two and then takes every core. Each lane has its own log,
# printed in order once all have ended. UGARO_JOBS caps the tests' parallel
# corner runs.
CONFIGS    := $(filter-out signoff/ugaro.toml %.limits.toml,$(wildcard signoff/*.toml))
SIDE_LANES := $(shell test $(CORES) -ge 6 && echo yes)
CELL_JOBS  := $(if $(SIDE_LANES),2,$(shell echo $$(( $(CORES) > 2 ? $(CORES) - 1 : 1 ))))
MACRO_JOBS := $(if $(SIDE_LANES),$(shell echo $$(( $(CORES) - 3 ))),$(CORES))

test: packages
	@$(MAKE) -j $(CORES) $(NETLISTS) $(MERGED) $(CORE) $(LINES) $(OSDI)
	@mkdir -p build/test
	@echo "make test on $(CORES) cores: pytest 1, cell configurations $(CELL_JOBS), signoff/ugaro.toml $(MACRO_JOBS)$(if $(SIDE_LANES),, after them)"
	@{ UGARO_JOBS=1 $(PYTHON) -m pytest -q tests > build/test/pytest.log 2>&1; echo $$? > build/test/pytest.rc; } & \
	{ status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run -j $(CELL_JOBS) $$config || { status=1; break; }; \
	done > build/test/configs.log 2>&1; echo $$status > build/test/configs.rc; } & \
	$(if $(SIDE_LANES),,wait; )\
	{ echo "signoff run signoff/ugaro.toml"; signoff run -j $(MACRO_JOBS) signoff/ugaro.toml; } > build/test/ugaro.log 2>&1; \
	echo $$? > build/test/ugaro.rc; wait; \
	for lane in pytest configs ugaro; do cat build/test/$$lane.log; done; \
	for lane in pytest configs ugaro; do \
	    test "$$(cat build/test/$$lane.rc)" = 0 || { echo "make test: the $$lane lane failed"; exit 1; }; \
	done
	@echo "zap currents of the sign-off run against tests/cases/esd_split.toml"
	$(PYTHON) -m ugaro.esdsplit build/signoff/ugaro/spec/esdsplit --ext build/signoff/ugaro/spec/extzap \
	    --check tests/cases/esd_split.toml

# -----------------------------------------------------------------------------
# Macro model
# -----------------------------------------------------------------------------
model: $(OSDI)

$(OSDI): model/ugaro.va
	@mkdir -p build/model
	@rm -f $@
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf wrote no $@"; exit 1; }

clean:
	rm -rf build
