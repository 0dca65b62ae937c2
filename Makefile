# ------------------------------------------------------------------------------
# Makefile   netlists, benches and records of esd_pad
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

# a Python with the klayout module, for the cut counts
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CELLS    := pad_devices pad_clamp clamp_n clamp_p trigger_n trigger_p
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN    := pad_devices clamp_n
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
CONFIGS  := $(wildcard signoff/*.toml)
BENCHES  := zap padcap hbm_ps hbm_nd ramp leakage padleak hd model

.PHONY: all netlists layouts extractions benches check-measure check-fit check-model \
        check-summary check-cuts check-cpu-profile check-cdm-levels test cpu-profile records \
        pad-drop hbm-sweep supply-ramp supply-ramp-crossings crossings hd-check cap-max \
        hot-metal cdm-levels \
        plots plot-layouts plot-models clean

# a rule that fails after writing its target must not leave it to pass later
.DELETE_ON_ERROR:

all: netlists layouts benches

netlists: $(NETLISTS)

# xschem writes the top level as a commented subcircuit, so the markers are
# restored and the closing .end dropped to make an includable cell
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

# Magic runs each script in build/layout, where it writes its .mag cells and
# CELL.gds. Its batch mode goes on after a Tcl error, and its own command
# errors (an unknown layer, a cell that can't be read) raise none, so the log
# is searched and a stale GDS removed first.
layouts: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< \
	    < /dev/null > $*.log 2>&1
	! grep -i -e '^error' -e 'invalid command' -e "can't" -e "couldn't" \
	    -e 'unrecognized' -e 'unknown layer' -e 'usage:' build/layout/$*.log
	test -s $@

# ------------------------------------------------------------------------------
# Project extractions of the pad cell
# ------------------------------------------------------------------------------

# Magic extracts the flattened pad cell in a style of the kit's extraction
# rules. The netlist is renamed to the cell with the schematic's ports, and
# its devices get pre_layout=0 as in the sign-off extraction, which would
# otherwise add the model's own overlap estimate on top of the drawn metal.
# Magic falls back to its nominal style on a name that it does not know, so
# the log must confirm the style.
EXTRACTED := build/extracted/pad_devices_hc.spice build/extracted/pad_devices_nominal.spice

extractions: $(EXTRACTED)

build/extracted/pad_devices_hc.spice:      STYLE := ngspice(hrhc)
build/extracted/pad_devices_nominal.spice: STYLE := ngspice()

build/extracted/pad_devices_%.spice: build/layout/pad_devices.gds layout/extract.tcl
	@mkdir -p build/extracted/$*
	rm -f build/extracted/$*/flat.spice
	cd build/extracted/$* && EXTRACT_GDS=../../layout/pad_devices.gds EXTRACT_CELL=pad_devices \
	    EXTRACT_STYLE='$(STYLE)' magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/extract.tcl < /dev/null > extract.log 2>&1
	grep -q 'Extraction style is now "$(STYLE)"' build/extracted/$*/extract.log
	! grep -i -e '^error' -e 'invalid command' -e "can't" build/extracted/$*/extract.log
	sed -e 's/^\.subckt flat$$/.subckt pad_devices PAD VDD VSS/' -e 's/^\.ends$$/.ends pad_devices/' \
	    -e '/^X.* sg13_hv_[np]mos /s/$$/ pre_layout=0/' build/extracted/$*/flat.spice > $@
	grep -q '^\.subckt pad_devices PAD VDD VSS$$' $@
	grep -q '^C[0-9]* PAD ' $@

# The largest ratio of maximum to target metal capacitance in the kit's
# process specification (section 2.17) is 1.23, TopMetal2 to TopMetal1. The
# nominal wiring of the pad cell is scaled by it for make cap-max.
CAP_MAX_RATIO := 1.23

build/extracted/pad_devices_cmax.spice: build/extracted/pad_devices_nominal.spice
	awk -v ratio=$(CAP_MAX_RATIO) ' \
	    /^C/ { value = $$4; unit = substr(value, length(value)); \
	           if (unit != "p" && unit != "f") { print "unparsed: " $$0 > "/dev/stderr"; exit 1 } \
	           $$4 = sprintf("%.6g%s", substr(value, 1, length(value) - 1) * ratio, unit); \
	           NF = 4; count++ } \
	    { print } \
	    END { if (!count) { print "no capacitor" > "/dev/stderr"; exit 1 } }' $< > $@

# Every bench once at typical. A row that the configuration judges at other
# corners or conditions is printed as not judged at typical. A missed row is
# counted and the next bench runs, but a bench that errs, leaves a figure
# unmeasured or prints a line that summary.py can't read stops the build.
SIM_JOBS ?= 2
SUMMARY  := benches/summary.py

benches: netlists layouts
	@mkdir -p build/benches
	@rm -f build/benches/tally
	@for bench in $(BENCHES); do \
	    log=build/benches/$$bench.log; \
	    signoff sim signoff/esd_pad.toml $$bench --corner typical -j $(SIM_JOBS) > $$log 2>&1; \
	    $(SUMMARY) bench --config signoff/esd_pad.toml --status $$? \
	        --tally build/benches/tally $$bench $$log || { echo "see $$log"; exit 1; }; \
	done
	@$(SUMMARY) tally build/benches/tally

check-measure:
	tests/measure/run

check-fit:
	tests/fit/run

check-summary:
	tests/summary/run

check-model:
	tests/model/run

check-cpu-profile:
	tests/cpu_profile/run

check-cdm-levels:
	tests/cdm_levels/run

# the cut counts of the path resistors against the drawn cells
check-cuts: layouts
	tests/cuts/run

# Each configuration's wall and CPU time is printed after its verdict. The
# sign-off of esd_pad also runs under the CPU profiler, whose profile .ci/run
# reports.
PROFILER := benches/cpu_profile.py
PROFILE  := build/cpu_profile/esd_pad.profile
PROFILED := $(PROFILER) run --out $(PROFILE) --root build/signoff/esd_pad --

test: netlists layouts extractions check-measure check-fit check-model check-summary \
      check-cuts check-cpu-profile check-cdm-levels
	@rm -f $(PROFILE)
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    profiler=; \
	    [ $$config != signoff/esd_pad.toml ] || profiler="$(PROFILED)"; \
	    /usr/bin/time -f "time of $$config: %e s wall, %U s user, %S s system" \
	        $$profiler signoff run $$config || exit 1; \
	done

# The sign-off of esd_pad under the CPU profiler, every run folder listed
# largest first. The report is printed even when the sign-off fails.
cpu-profile: netlists layouts
	@rm -f $(PROFILE)
	@$(PROFILED) signoff run signoff/esd_pad.toml; status=$$?; \
	$(PROFILER) report $(PROFILE) && exit $$status

# ------------------------------------------------------------------------------
# Records, outside CI
# ------------------------------------------------------------------------------

CORNERS := typical slow_cold fast_hot

records: pad-drop hbm-sweep

# Each corner of a record runs on one ngspice thread and leaves its exit status
# beside its log. The arguments are the configuration, the bench, the corners
# and the number of runs at a time.
define run_corners
	@mkdir -p build/records
	@for corner in $(3); do \
	    rm -f build/records/$@.$$corner.status; \
	    echo $$corner; \
	done | xargs -P $(4) -n 1 sh -c ' \
	    signoff sim $(1) $(2) --corner $$0 -j 1 --out build/records/$@.$$0 \
	        > build/records/$@.$$0.log 2>&1; \
	    echo $$? > build/records/$@.$$0.status'
endef

pad-drop hbm-sweep: netlists layouts
	$(call run_corners,records/sweeps.toml,$(subst -,_,$@),$(CORNERS),3)
	@for corner in $(CORNERS); do \
	    log=build/records/$@.$$corner.log; \
	    [ "$$(cat build/records/$@.$$corner.status)" = 0 ] || { cat $$log; exit 1; }; \
	    grep -v '^row ' $$log; \
	done

# Supply current against ramp time and a hot plug, at the three locked corners
# at once or at the five crossings two at a time. A corner that errs or leaves
# out any figure of the record fails it, and the figures are then printed as
# one table. The ramp times are read from the deck.
RAMP_DECK    := benches/records/supply_ramp.sp
RAMP_TIMES   := $(shell sed -n 's/^foreach ramp_us //p' $(RAMP_DECK))
RAMP_FIGURES := $(foreach time,$(RAMP_TIMES),supply_at_$(time)us_ma clamp_at_$(time)us_ma) \
                safe_ramp_us plug_supply_peak_a plug_clamp_peak_a plug_on_us plug_charge_uc
CROSSINGS    := slow_hot fast_hot_low slow_cold_bcs fast_hot_wcs fast_cold

supply-ramp:           RAMP_CONFIG  := records/sweeps.toml
supply-ramp:           RAMP_CORNERS := $(CORNERS)
supply-ramp:           RAMP_JOBS    := 3
supply-ramp-crossings: RAMP_CONFIG  := records/crossings.toml
supply-ramp-crossings: RAMP_CORNERS := $(CROSSINGS)
supply-ramp-crossings: RAMP_JOBS    := 2

supply-ramp supply-ramp-crossings: netlists layouts
	@test -n "$(RAMP_TIMES)" || { echo "no ramp times in $(RAMP_DECK)"; exit 1; }
	$(call run_corners,$(RAMP_CONFIG),supply_ramp,$(RAMP_CORNERS),$(RAMP_JOBS))
	@for corner in $(RAMP_CORNERS); do \
	    log=build/records/$@.$$corner.log; \
	    [ "$$(cat build/records/$@.$$corner.status)" = 0 ] || { cat $$log; exit 1; }; \
	    ! grep -q -e 'ngspice: ' -e 'not measured' $$log || { cat $$log; exit 1; }; \
	    for figure in $(RAMP_FIGURES); do \
	        grep -q -E "^supply_ramp $$corner: (.*, )?$$figure=" $$log || \
	            { echo "$$corner: $$figure missing, see $$log"; exit 1; }; \
	    done; \
	done
	@awk -F': ' '/^supply_ramp [a-z_]+: / { \
	        corner = substr($$1, 13); corners[++count] = corner; \
	        n = split($$2, item, ", "); \
	        for (i = 1; i <= n; i++) { \
	            split(item[i], pair, "="); \
	            if (!(pair[1] in seen)) { seen[pair[1]] = 1; names[++total] = pair[1] } \
	            value[pair[1], corner] = pair[2] } } \
	    END { printf "%-20s", "figure"; \
	        for (c = 1; c <= count; c++) printf "%15s", corners[c]; print ""; \
	        for (f = 1; f <= total; f++) { printf "%-20s", names[f]; \
	            for (c = 1; c <= count; c++) printf "%15s", value[names[f], corners[c]]; \
	            print "" } }' $(RAMP_CORNERS:%=build/records/$@.%.log)

# Every bench once at each crossing of the specification's ranges that the
# locked corners leave out, JOBS runs at a time.
JOBS ?= 4

crossings: netlists layouts
	records/crossings.sh $(JOBS) $(BENCHES) clamp_drop

# The hd bench at typical as signed off, then with reltol 1e-5 and a 0.25 ns
# step. A figure that moves by more than 1 dB is solver-limited.
hd-check: netlists layouts
	@mkdir -p build/records
	@for config in signoff/esd_pad.toml records/hd_check.toml; do \
	    log=build/records/hd-check.$$(basename $$config .toml).log; \
	    signoff sim $$config hd --corner typical \
	        --out build/records/hd-check.$$(basename $$config .toml) > $$log 2>&1; \
	    [ $$? -le 1 ] || { cat $$log; exit 1; }; \
	    grep -q '^hd typical: hd2_dbc=.*hd3_dbc=' $$log || { cat $$log; exit 1; }; \
	    echo "$$config: $$(grep '^hd typical' $$log)"; \
	done

# The zap at the slow-hot crossing with the path metal 23% above its high
# end (metal_corner 2), about the rise of aluminium from 27 C to 85 C.
hot-metal: netlists layouts
	@mkdir -p build/records
	@signoff sim signoff/esd_pad.toml zap --corner slow_cold --at temp=85 --at metal_corner=2 \
	    -j 1 --out build/records/hot-metal > build/records/hot-metal.log 2>&1; \
	[ $$? -le 1 ] || { cat build/records/hot-metal.log; exit 1; }
	@grep -q '^zap slow_cold[^:]*: .*ps_pad_v=.*nd_pad_v=' build/records/hot-metal.log || \
	    { cat build/records/hot-metal.log; exit 1; }
	@grep -e '^zap slow_cold[^:]*: ' -e '^row [a-z]*_pad_slow_hot' build/records/hot-metal.log

# Highest CDM level holding 7 V across the protected gate, by bisection on a
# 10 V grid for each case and polarity. A corner that errs fails the record,
# and the levels of the three corners are then printed as one table.
CDM_JOBS   ?= 3
CDM_LEVELS := benches/records/cdm_levels.py

cdm-levels: netlists layouts
	$(call run_corners,records/cdm_levels.toml,cdm_levels,$(CORNERS),$(CDM_JOBS))
	@for corner in $(CORNERS); do \
	    log=build/records/$@.$$corner.log; \
	    [ "$$(cat build/records/$@.$$corner.status)" = 0 ] || \
	        { cat $$log build/records/$@.$$corner/spec/cdm_levels/$$corner/command.log; exit 1; }; \
	done
	@$(CDM_LEVELS) table $(foreach corner,$(CORNERS),build/records/$@.$(corner)/spec/cdm_levels/$(corner)/cdm_levels.dat)

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------

PLOT_PACKAGES := matplotlib==3.11.2 klayout==0.30.14
PLOT_VENV     := build/plots/venv

plots: $(PLOT_VENV)/installed layouts hbm-sweep plot-models
	$(PLOT_VENV)/bin/python plots/make_plots.py

# the layout plots alone, which need no simulation
plot-layouts: $(PLOT_VENV)/installed layouts
	$(PLOT_VENV)/bin/python plots/make_plots.py --layouts-only

$(PLOT_VENV)/installed: Makefile
	rm -rf $(PLOT_VENV)
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet --disable-pip-version-check $(PLOT_PACKAGES)
	echo $(PLOT_PACKAGES) > $@

# The model bench at each corner, run at once like the records. A missed row
# exits 1 and still leaves its data, but any higher status fails the plots.
# The model's peak against HBM level is then swept at typical, from the
# parameter file that the bench fitted.
plot-models: netlists layouts
	@mkdir -p build/plots
	@for corner in $(CORNERS); do \
	    rm -f build/plots/model.$$corner.status; \
	    ( signoff sim signoff/esd_pad.toml model --corner $$corner -j 1 \
	        --out build/plots/model.$$corner > build/plots/model.$$corner.log 2>&1; \
	      echo $$? > build/plots/model.$$corner.status ) & \
	done; wait
	@for corner in $(CORNERS); do \
	    log=build/plots/model.$$corner.log; \
	    [ "$$(cat build/plots/model.$$corner.status)" -le 1 ] || { cat $$log; exit 1; }; \
	done
	@run=build/plots/model.typical/spec/model/typical; \
	vvp -n $$run/model_tb.vvp +esd_pad_param=$$run/esd_pad_model.param \
	    +zap_v=2000 +zap_ns=100 +cap_out=$$run/levels_cap.dat \
	    +zap_out=$$run/levels_zap.dat +nd_out=$$run/levels_nd.dat +levels_out=$$run/model_levels.dat \
	    > build/plots/model_levels.log 2>&1 || { cat build/plots/model_levels.log; exit 1; }

# ------------------------------------------------------------------------------
# Pad capacitance with the wiring at its specified maximum
# ------------------------------------------------------------------------------

CAP_CORNERS := typical slow_cold fast_hot slow_hot

cap-max: netlists layouts build/extracted/pad_devices_cmax.spice
	@mkdir -p build/records
	@for corner in $(CAP_CORNERS); do \
	    log=build/records/cap-max.$$corner.log; \
	    signoff sim signoff/pad_devices_hc.toml padcap -D wiring=cmax --corner $$corner -j 1 \
	        --out build/records/cap-max.$$corner > $$log 2>&1; \
	    [ $$? -le 1 ] || { cat $$log; exit 1; }; \
	    grep -q "^padcap $$corner: cap_max_ff=" $$log || { cat $$log; exit 1; }; \
	    grep "^padcap $$corner: " $$log; \
	done

clean:
	rm -rf build
