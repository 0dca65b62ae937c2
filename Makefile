# ------------------------------------------------------------------------------
# Makefile   netlists, benches and records of esd_pad
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := pad_devices clamp_n clamp_p trigger_n trigger_p
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
BENCHES  := zap padcap hbm_ps hbm_nd ramp leakage padleak hd

.PHONY: all netlists benches test clean

all: netlists benches

netlists: $(NETLISTS)

# xschem writes the top level as a commented subcircuit, so the markers are
# restored and the closing .end dropped to make an includable cell
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

benches: netlists
	@for bench in $(BENCHES); do \
	    signoff sim signoff/esd_pad.toml $$bench --corner typical | grep -v '^row ' || exit 1; \
	done

test: netlists
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
