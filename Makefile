# -----------------------------------------------------------------------------
# Makefile  Netlists, benches and tests of the eletia front end
# -----------------------------------------------------------------------------

CELLS     := bias ota_int diff_amp servo_filter mepr tia
SCHEMATIC := $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
CONFIGS   := $(wildcard signoff/*.toml)
PYTHON    ?= python3

export PDK := ihp-sg13g2

.PHONY: all netlists pulse signoff pytest test clean

all: netlists

# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------
# xschem exits 1 without a netlist when HOME has no .xschem, so it is made here.
build/xschem/%.spice: xschem/%.sch $(SCHEMATIC) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $*"; exit 1)

netlists: $(NETLISTS)

# -----------------------------------------------------------------------------
# Main bench at the typical corner
# -----------------------------------------------------------------------------

pulse: netlists
	signoff sim signoff/eletia.toml pulse --corner tt

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
