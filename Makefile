# shim-rail

CONFIG := signoff/shim_rail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
# Four jobs more than the cores. signoff shares its jobs among the planted faults. Three of the
# four rerun a row at the three corners and the trim-procedure fault is a test command that ends
# within seconds, so twelve jobs on eight cores let each rerun its three corners at once, where
# nine left two slots each and a second round of the slowest. The spec check's last long runs can also
# start earlier. nproc is asked without the exported OMP_NUM_THREADS, which it would otherwise report.
JOBS ?= $(shell echo $$(( $$(env -u OMP_NUM_THREADS nproc) + 4 )))

# Crossings and the figures that their report lists beside the rows
CROSSINGS := ss_wcs_hot,ff_bcs_cold,ff_wcs_hot
CROSSING_BENCHES := conv noise cmloop lo_buffer trim_dac
CROSSING_FIGURES := conv.lo_delay_ps conv.power_mw conv.if_cm_v \
    noise.rppd_in_nv noise.rppd_share_pct noise.rsil_in_nv noise.rsil_share_pct \
    cmloop.absorber_margin_p_mv cmloop.absorber_margin_n_mv cmloop.absorber_swing_mv \
    cmloop.cm_gain_lf_db cmloop.cm_crossover_mhz cmloop.if_pole_mhz \
    lo_buffer.lo_delay_ps lo_buffer.lo_delay_lop_fall_ps lo_buffer.lo_power_uw \
    lo_buffer.switch_power_uw lo_buffer.drva_rise_ps lo_buffer.drva_fall_ps \
    lo_buffer.srca_rise_ps lo_buffer.srca_fall_ps lo_buffer.lop_cin_ff \
    trim_dac.dac_if_v trim_dac.dac_lsb_ua trim_dac.dac_lsb_mv trim_dac.dac_dnl_lsb \
    trim_dac.dac_msb_step_lsb trim_dac.dac_zero_na trim_dac.dac_compliance_pct trim_dac.dac_cout_ff

export OMP_NUM_THREADS := 1
SHELL := /bin/bash

.PHONY: conv noise cmloop model model_bench trim trim_report trim_summary probe blocks crossings unit trim_unit signoff pending test noise_coupling layout layout_png

# Run one bench at one corner while designing
conv noise cmloop:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Fit the model and check it against the transistors at one corner
model_bench: model layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# Compile the Verilog-A model
MODEL := build/model/shim_rail.osdi

model: $(MODEL)

$(MODEL): model/shim_rail.va
	@mkdir -p $(dir $@)
	openvaf model/shim_rail.va -o $@

trim:
	signoff sim $(CONFIG) trim --corner tt --samples 20 $(if $(JOBS),-j $(JOBS))

# Report the trim samples of a full sign-off run, or of make trim with its folder as TRIM_RUNS
TRIM_RUNS ?= build/signoff/shim_rail/spec/trim
TRIM_COMMAND ?= $(if $(findstring shim_rail.sim.trim,$(TRIM_RUNS)),make trim,signoff run $(CONFIG))

trim_report:
	@mkdir -p build
	tclsh scripts/trim_report.tcl record $(TRIM_RUNS) records/trim_report.md "$(TRIM_COMMAND)" 20
	tclsh scripts/trim_report.tcl table $(TRIM_RUNS) build/trim_report.data 20

# Print the trim report of the last sign-off run
trim_summary:
	@mkdir -p build
	tclsh scripts/trim_report.tcl record build/signoff/shim_rail/spec/trim build/trim_report.md "signoff run $(CONFIG)" 20
	@cat build/trim_report.md

# Device probes, schematic only
probe:
	signoff sim records/probe.toml probe --schematic --corner $(CORNER)

# Block benches with their real next stages
blocks:
	signoff sim records/crossings.toml lo_buffer trim_dac --corner $(CORNER)

# Run the shortest benches at the three crossings and write their report
crossings:
	@mkdir -p build
	@command="signoff sim records/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(or $(JOBS),2) --out build/crossings"; \
	echo "== $$command" | tee build/crossings.log; \
	$$command 2>&1 | tee -a build/crossings.log; \
	tclsh scripts/wave.tcl crossings build/crossings signoff/shim_rail.limits.toml records/crossings.toml \
	    build/crossings.log records/crossings.md $(CROSSING_FIGURES)

unit:
	tclsh tests/all.tcl

# The trim procedure's suite alone, which the trim fault runs
trim_unit:
	tclsh tests/all.tcl -file trim.test

# Sign off every configuration with its wall time, then show what is still open
# The drawn leaves' configurations run beside the spec check at nice 10, so each of their runs
# takes about a tenth of a core while the spec check fills the machine, and the cores that it
# leaves idle towards its end. Their runs are short and end within minutes even so. The drawn
# macro's configuration runs at normal priority: its conv on the full extraction took 157 s at tt
# on an idle machine (signoff sim at 72ec8b8), and at a tenth of a core beside a spec check that
# fills the machine for more than 30 minutes it reached signoff's 30-minute time-out first.
OTHER_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
FULL_PRIORITY_CONFIGS := signoff/shim_rail_macro.toml

signoff: layout model
	@mkdir -p build
	@status=0; : > build/verdicts; \
	for config in $(OTHER_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    rm -f build/signoff_$$name.code build/signoff_$$name.seconds; \
	    ( start=$$(date +%s); \
	      niceness=10; case " $(FULL_PRIORITY_CONFIGS) " in *" $$config "*) niceness=0;; esac; \
	      nice -n $$niceness signoff run $$config > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.code; \
	      echo $$(( $$(date +%s) - start )) > build/signoff_$$name.seconds ) & \
	done; \
	echo "== signoff run $(CONFIG)"; \
	start=$$(date +%s); \
	signoff run $(if $(JOBS),-j $(JOBS)) $(CONFIG) 2>&1 | tee build/signoff.log; \
	test $${PIPESTATUS[0]} -eq 0 || status=1; \
	seconds=$$(( $$(date +%s) - start )); \
	echo "== $(CONFIG) took $$seconds s"; \
	wait; \
	for config in $(OTHER_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat build/signoff_$$name.log; \
	    test "$$(cat build/signoff_$$name.code)" = 0 || status=1; \
	    echo "== $$config took $$(cat build/signoff_$$name.seconds) s"; \
	    echo "$$config: $$(tail -n 1 build/signoff_$$name.log) ($$(cat build/signoff_$$name.seconds) s)" >> build/verdicts; \
	done; \
	echo "$(CONFIG): $$(tail -n 1 build/signoff.log) ($$seconds s)" >> build/verdicts; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test:
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory trim_summary || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "== verdicts"; cat build/verdicts; \
	tail -n 1 build/signoff.log; \
	exit $$status

# Coupling ten times larger must leave the noise estimate in place
noise_coupling:
	signoff sim $(CONFIG) noise --corner tt --at couple=10n,100n

# Drawn cells, written to build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Each leaf script draws its own cells into the one folder, and the macro
# script, which reads the leaves, runs last
LAYOUT_SCRIPTS := layout/bias_mirror.tcl layout/core.tcl layout/lo_buffer.tcl layout/trim_dac.tcl layout/macro.tcl
DRAWN_CELLS := lo_buffer gm_core if_load bias_mirror trim_dac
MACRO_VIEWS := build/layout/shim_rail.mag build/layout/shim_rail.lef

layout:
	@rm -rf build/layout
	@mkdir -p build/layout
	@: > build/layout.log
	@for script in $(LAYOUT_SCRIPTS); do \
	    echo "== magic $$script" >> build/layout.log; \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $$script < /dev/null >> build/layout.log 2>&1 || { cat build/layout.log; exit 1; }; \
	done
	@for view in $(foreach cell,$(DRAWN_CELLS),build/layout/$(cell).mag) $(MACRO_VIEWS); do \
	    test -f $$view || { cat build/layout.log; echo "layout: $$view was not written"; exit 1; }; \
	done
	@echo "wrote $(foreach cell,$(DRAWN_CELLS),build/layout/$(cell).mag) $(MACRO_VIEWS)"

# Pictures of the drawn cells for the documents
layout_png: layout
	for cell in $(DRAWN_CELLS); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	signoff extract signoff/shim_rail_macro.toml shim_rail
	$(PYTHON_EXE) layout/png.py

# Record the transistor two-tone at three corners beside the model's, about 45 minutes on three cores
.PHONY: twotone
twotone: model
	-signoff sim records/twotone.toml twotone --corner tt,slow,fast -j 3 --out build/twotone
	-signoff sim records/twotone.toml model --corner tt,slow,fast -j 3 --out build/twotone_model
	tclsh scripts/twotone.tcl record build/twotone build/twotone_model records/twotone.md "make twotone"

# Datasheet plots from swept conv and noise runs, and from the trim report's table
PLOT_CORNERS := tt,slow,fast
PLOT_RF := 920e6,930e6,940e6,950e6,960e6,970e6
PLOT_NOISE_FREQUENCIES := 1e5,1.5e5,2e5,3e5,5e5,7e5,1e6,1.5e6,2e6,3e6,5e6,7e6,1e7,1.5e7,2e7,3e7,5e7,7e7,1e8
PLOT_CONV := signoff sim $(CONFIG) conv --corner $(PLOT_CORNERS) --at frf=$(PLOT_RF) -j 3 --out build/plots/conv
PLOT_NOISE := signoff sim $(CONFIG) noise --corner $(PLOT_CORNERS) --at fif=$(PLOT_NOISE_FREQUENCIES) -j 3 --out build/plots/noise
TRIM_TABLE ?= build/trim_report.data

.PHONY: plots
plots: layout_png
	@command -v gnuplot > /dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	@mkdir -p build/plots
	@for command in "$(PLOT_CONV)" "$(PLOT_NOISE)"; do \
	    echo "== $$command"; \
	    $$command || echo "== signoff sim exited with $$?, its runs are judged one by one below"; \
	done
	tclsh scripts/plots.tcl sweeps records/sweeps.md doc "$(PLOT_CONV)" "$(PLOT_NOISE)"
	tclsh scripts/plots.tcl trim $(TRIM_TABLE) doc/trim_offset.png $(CONFIG) 20

# Application records, each written with the command that made it and the revision it ran at
RECORD_CORNERS := tt,slow,fast
REVISION = == revision $$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes')

# Run the sweep held in variable $(2) into build/$(1).log, after the revision it runs at
define sweep
	@mkdir -p build
	@echo "$(REVISION)" > build/$(1).log
	@echo "== $($(2))" | tee -a build/$(1).log
	-$($(2)) 2>&1 | tee -a build/$(1).log
endef

# Run each sweep named in $(2) in turn into build/$(1).log, after the revision they run at
define sweeps
	@mkdir -p build
	@echo "$(REVISION)" > build/$(1).log
	@for command in $(foreach name,$(2),"$($(name))"); do \
	    echo "== $$command" | tee -a build/$(1).log; \
	    $$command 2>&1 | tee -a build/$(1).log; \
	done
endef

# Start-up against the RF coupling, the larger coupling in a longer run
STARTUP_SHORT := signoff sim $(CONFIG) startup --corner $(RECORD_CORNERS) --at couple=5p,10p -j 5 --out build/startup_short
STARTUP_MIDDLE := signoff sim $(CONFIG) startup --corner $(RECORD_CORNERS) --at couple=20p --at tstop=6u -j 3 --out build/startup_middle

.PHONY: startup_record
startup_record: layout model
	$(call sweeps,startup_record,STARTUP_SHORT STARTUP_MIDDLE)
	tclsh scripts/records.tcl startup records/startup.md "make startup_record: $(STARTUP_SHORT); $(STARTUP_MIDDLE)" \
	    build/startup_record.log "build/startup_short build/startup_middle" $(RECORD_CORNERS) 5p,10p,20p

# Input compression from a sweep of conv's RF amplitude
COMPRESSION_LEVELS := 5m,20m,40m,60m,80m,100m,120m
COMPRESSION := signoff sim $(CONFIG) conv --corner $(RECORD_CORNERS) --at arf=$(COMPRESSION_LEVELS) -j 4 --out build/compression

.PHONY: compression
compression: layout model
	$(call sweep,compression,COMPRESSION)
	tclsh scripts/records.tcl compression records/compression.md "make compression: $(COMPRESSION)" \
	    build/compression.log build/compression $(RECORD_CORNERS) $(COMPRESSION_LEVELS)

# Trim with three RF drivers, each code read again with the others
TRIM_DRIVERS := 50,200,1000
TRIM_DRIVER := signoff sim $(CONFIG) trim --corner tt --samples 3 --at driver=$(TRIM_DRIVERS) --at reread=1 -j 3 --out build/trim_driver

.PHONY: trim_driver
trim_driver: layout model
	$(call sweep,trim_driver,TRIM_DRIVER)
	tclsh scripts/records.tcl trim_driver records/trim_driver.md "make trim_driver: $(TRIM_DRIVER)" \
	    build/trim_driver.log build/trim_driver 1,2,3 $(TRIM_DRIVERS) 50,200,1000,10000

# LO duty, edges and skew at tt on three mismatch samples
LO_TOLERANCE := signoff sim records/lo_tolerance.toml conv --corner tt --samples 3 -j 3
LO_SWEEPS := duty=0.45,0.5,0.55/tedge=40p/skew=0 duty=0.5/tedge=200p/skew=0 duty=0.5/tedge=40p/skew=50p
LO_CASES := nominal {duty 0.5 tedge 40p skew 0} "45 % duty" {duty 0.45 tedge 40p skew 0} \
    "55 % duty" {duty 0.55 tedge 40p skew 0} "200 ps edges" {duty 0.5 tedge 200p skew 0} \
    "50 ps skew" {duty 0.5 tedge 40p skew 50p}

.PHONY: lo_tolerance
lo_tolerance: layout model
	@mkdir -p build
	@echo "$(REVISION)" > build/lo_tolerance.log
	@index=0; for sweep in $(LO_SWEEPS); do \
	    index=$$((index + 1)); \
	    command="$(LO_TOLERANCE) $$(echo $$sweep | sed 's|^|--at |; s|/| --at |g') --out build/lo_tolerance/$$index"; \
	    echo "== $$command" | tee -a build/lo_tolerance.log; \
	    $$command 2>&1 | tee -a build/lo_tolerance.log; \
	done
	tclsh scripts/records.tcl lo_tolerance records/lo_tolerance.md "make lo_tolerance: $(LO_TOLERANCE) with each of $(LO_SWEEPS)" \
	    build/lo_tolerance.log "$$(echo build/lo_tolerance/*)" 1,2,3 '$(LO_CASES)'

# Transistor two-tone above the recorded levels, where the IIP3 stops holding
TWOTONE_RANGE_CORNERS := fast
TWOTONE_RANGE := signoff sim records/twotone.toml twotone --corner $(TWOTONE_RANGE_CORNERS) --at low=-20 --at high=-15 -j 3 --out build/twotone_range

.PHONY: twotone_range
twotone_range: model
	$(call sweep,twotone_range,TWOTONE_RANGE)
	tclsh scripts/records.tcl twotone_range records/twotone_range.md "make twotone_range: $(TWOTONE_RANGE)" \
	    build/twotone_range.log build/twotone_range $(TWOTONE_RANGE_CORNERS) -20,-15

# Extracted capacitance on both nets of every differential pair, each leaf extracted alone
PAIRS := lo_buffer:DRVA/DRVB,LOP/LON gm_core:DRVA/DRVB,SRCA/SRCB,RFP/RFN,IFP/IFN \
    if_load:IFP/IFN bias_mirror:RFP/RFN trim_dac:IFP/IFN

# A leaf that signoff refuses to extract leaves no netlist behind, so none is read stale.
.PHONY: pairs
pairs: layout
	@mkdir -p build
	@echo "$(REVISION)" > build/pairs.log
	@for leaf in $(foreach pair,$(PAIRS),$(firstword $(subst :, ,$(pair)))); do \
	    command="signoff extract signoff/$$leaf.toml $$leaf"; \
	    rm -f build/extracted/$$leaf.spice; \
	    echo "== $$command" | tee -a build/pairs.log; \
	    $$command 2>&1 | tee -a build/pairs.log; \
	    echo "== exit $${PIPESTATUS[0]}" | tee -a build/pairs.log; \
	done
	tclsh scripts/pairs.tcl records/pairs.md "make pairs" build/pairs.log build/extracted $(PAIRS)

# Route capacitance of the drawn macro against the leaf-level estimates, and conversion on both
# views. Each route names its net in the macro's extraction and the leaf ports that it joins.
ROUTE_NETS := DRVA=xtop_drva:lo_buffer.DRVA,gm_core.DRVA DRVB=xtop_drvb:lo_buffer.DRVB,gm_core.DRVB \
    IFP=IFP:gm_core.IFP,if_load.IFP,trim_dac.IFP IFN=IFN:gm_core.IFN,if_load.IFN,trim_dac.IFN \
    RFP=RFP:gm_core.RFP,bias_mirror.RFP RFN=RFN:gm_core.RFN,bias_mirror.RFN \
    DACREF=xtop_dacref:bias_mirror.DACREF,trim_dac.DACREF MID=mid:if_load.MID,if_load.CMG \
    LOP=LOP:lo_buffer.LOP LON=LON:lo_buffer.LON EN=EN:lo_buffer.EN,bias_mirror.EN IREF=IREF:bias_mirror.IREF
ROUTE_SWITCHED := SRCA xtop_xcore_srca SRCB xtop_xcore_srcb DRVA xtop_drva DRVB xtop_drvb
ROUTE_LEAVES := signoff sim $(CONFIG) conv --corner $(RECORD_CORNERS) -j 3 --out build/routes/leaves
ROUTE_MACRO := signoff sim signoff/shim_rail_macro.toml conv --corner $(RECORD_CORNERS) -j 3 --out build/routes/macro

.PHONY: routes
routes: layout model
	@mkdir -p build
	@echo "$(REVISION)" > build/routes_extract.log
	@for pair in shim_rail_macro:shim_rail $(foreach cell,$(filter-out shim_rail,$(DRAWN_CELLS)),$(cell):$(cell)); do \
	    command="signoff extract signoff/$${pair%%:*}.toml $${pair#*:}"; \
	    rm -f build/extracted/$${pair#*:}.spice; \
	    echo "== $$command" | tee -a build/routes_extract.log; \
	    $$command 2>&1 | tee -a build/routes_extract.log; \
	    echo "== exit $${PIPESTATUS[0]}" | tee -a build/routes_extract.log; \
	done
	$(call sweeps,routes,ROUTE_LEAVES ROUTE_MACRO)
	tclsh scripts/routes.tcl records/routes.md "make routes: signoff extract of the macro and each leaf; $(ROUTE_LEAVES); $(ROUTE_MACRO)" \
	    build/routes_extract.log build/extracted circuits/shim_rail_routes.spice "$(ROUTE_NETS)" "$(ROUTE_SWITCHED)" \
	    build/routes.log build/routes/leaves build/routes/macro $(RECORD_CORNERS)

# Capacitance that the LO switches on the source nodes and the switch gates, with its power at tt
SWITCH_LOAD := build/extracted/gm_core.spice:SRCA,SRCB,DRVA,DRVB build/extracted/lo_buffer.spice:DRVA,DRVB \
    circuits/shim_rail_routes.spice:DRVA,DRVB

.PHONY: switch_load
switch_load: layout
	@for leaf in gm_core lo_buffer; do \
	    rm -f build/extracted/$$leaf.spice; \
	    echo "== signoff extract signoff/$$leaf.toml $$leaf"; \
	    signoff extract signoff/$$leaf.toml $$leaf || exit 1; \
	done
	tclsh scripts/switch_load.tcl $(SWITCH_LOAD)

# Power-down current from 1 to 100 us after EN falls. The LO runs to 10 us, and runs with the
# LO held reach 100 us, because each running 10 us costs about ten minutes on the extraction.
POWER_DOWN_MARKS := 1,2,5,10,20,50,100
POWER_DOWN_RUNNING := signoff sim $(CONFIG) power_down --corner $(RECORD_CORNERS) --at after=10u --at loose=1 -j 3 --out build/power_down_running
POWER_DOWN_HELD := signoff sim $(CONFIG) power_down --corner $(RECORD_CORNERS) --at after=100u --at loose=1 --at held=1 -j 3 --out build/power_down_held

.PHONY: power_down_record
power_down_record: layout model
	$(call sweeps,power_down_record,POWER_DOWN_RUNNING POWER_DOWN_HELD)
	tclsh scripts/records.tcl power_down records/power_down.md "make power_down_record: $(POWER_DOWN_RUNNING); $(POWER_DOWN_HELD)" \
	    build/power_down_record.log "build/power_down_running build/power_down_held" $(RECORD_CORNERS) $(POWER_DOWN_MARKS)

# Held-phase noise at the recommended and the bench's own coupling, beside the running injection
# NOISE_VIEW=schematic runs the leaves' schematics where a drawn layout does not match its
# schematic yet.
NOISE_VIEW ?= extracted
NOISE_COUPLINGS := 10p,10n
NOISE_FLAGS = $(if $(filter schematic,$(NOISE_VIEW)),--schematic)
NOISE_HELD = signoff sim records/noise.toml noise --corner $(RECORD_CORNERS) --at couple=$(NOISE_COUPLINGS) $(NOISE_FLAGS) -j 2 --out build/noise_held
NOISE_INJECTION = signoff sim records/noise.toml injection --corner $(RECORD_CORNERS) $(NOISE_FLAGS) -j 2 --out build/noise_injection

.PHONY: noise_record
noise_record: layout model
	@case "$(NOISE_VIEW)" in schematic|extracted) ;; *) echo "NOISE_VIEW must be schematic or extracted"; exit 2;; esac
	$(call sweeps,noise_record,NOISE_HELD NOISE_INJECTION)
	tclsh scripts/records.tcl noise records/noise.md "make noise_record NOISE_VIEW=$(NOISE_VIEW): $(NOISE_HELD); $(NOISE_INJECTION)" \
	    build/noise_record.log "build/noise_held build/noise_injection" $(RECORD_CORNERS) $(NOISE_COUPLINGS)
