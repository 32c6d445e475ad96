# -----------------------------------------------------------------------------
# Makefile  Netlists, benches and tests of the eletia front end
# -----------------------------------------------------------------------------

CELLS      := bias ota_int diff_amp servo_filter mepr tia tune_dac tia_dac
SCHEMATIC  := $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
SET_DECKS  := $(shell grep -l 'build/nodesets/' benches/*.sp)
NODESETS   := $(SET_DECKS:benches/%.sp=build/nodesets/%.inc)
CONFIGS    := $(wildcard signoff/*.toml)
PYTHON     ?= python3
PYTHON_EXE ?= python3
MAGICRC     = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlists layout picture pulse records datasheet signoff pytest test clean \
        plots build/plots/ac build/plots/noise build/plots/dac build/records/model build/records/noise

all: netlists layout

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

# Each deck that includes build/nodesets/DECK.inc gets its nodesets from the
# schematic netlists, limited to the nets that the drawn MEPR labels alike.
build/nodesets/%.inc: benches/%.sp $(wildcard benches/*.inc) eletia/nodesets.py $(NETLISTS) build/layout/mepr.mag
	$(PYTHON) -m eletia.nodesets $< $@ --netlists build/xschem --drawn build/layout/mepr.mag

netlists: $(NETLISTS) $(NODESETS)

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# Magic leaves its Tcl errors on the console and still exits 0, so the folder
# is emptied first and the finished cell and the script's last line are checked.
build/layout/mepr.mag: layout/mepr.tcl
	@rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mepr.tcl < /dev/null > build/layout.log 2>&1 || (cat build/layout.log; exit 1)
	@grep -q '^mepr.tcl: wrote' build/layout.log || (cat build/layout.log; echo "layout/mepr.tcl did not finish"; exit 1)
	@test -s $@ || (echo "Magic wrote no $@"; exit 1)

layout: build/layout/mepr.mag

# committed picture, remade by hand after a layout change
picture: build/layout/mepr.mag
	$(PYTHON_EXE) layout/plot.py

# -----------------------------------------------------------------------------
# Main bench at the typical corner
# -----------------------------------------------------------------------------
# The configuration simulates the MEPR extracted from its layout, so the
# layout is drawn first.
pulse: netlists layout
	signoff sim signoff/eletia.toml pulse --corner tt

# -----------------------------------------------------------------------------
# Datasheet plots
# -----------------------------------------------------------------------------
# The plots read only the nominal runs, so --samples 0 leaves out the mismatch
# rows, which would otherwise draw 20 samples at each corner. signoff empties
# each --out folder first.
build/plots/ac: netlists layout
	signoff sim signoff/eletia.toml ac --corner tt,slow,slow_hot,fast --at idc=1e-6 \
	    --samples 0 -j 2 --out $@

build/plots/noise: netlists layout
	signoff sim signoff/eletia.toml noise --corner tt --at idc=0,1e-6 \
	    --samples 0 -j 2 --out $@

build/plots/dac: netlists layout
	signoff sim signoff/eletia.toml dac --corner tt --samples 0 -j 1 --out $@

doc/zt.png: build/plots/ac doc/plots.py
	$(PYTHON) doc/plots.py zt build/plots/ac --out $@

doc/noise.png: build/plots/noise doc/plots.py
	$(PYTHON) doc/plots.py noise build/plots/noise --out $@

doc/dac.png: build/plots/dac doc/plots.py
	$(PYTHON) doc/plots.py dac build/plots/dac/spec/dac/tt --out $@

plots: doc/zt.png doc/noise.png doc/dac.png

# -----------------------------------------------------------------------------
# Model records
# -----------------------------------------------------------------------------
# The model bench at the four corners, and the noise bench at three DC
# currents beside it. Each record names its runs and commit.
build/records/model: netlists layout
	signoff sim signoff/eletia.toml model --corner tt,slow,slow_hot,fast \
	    --samples 0 -j 4 --out $@

build/records/noise: netlists layout
	signoff sim signoff/eletia.toml noise --corner tt,slow,slow_hot,fast \
	    --at idc=0,3e-7,1e-6 --samples 0 -j 4 --out $@

doc/noise_current.png: build/records/model build/records/noise eletia/records.py eletia/model.py
	$(PYTHON) -m eletia.records noise-current build/records/model build/records/noise doc/noise_current

doc/dynamic_range.png: build/records/model eletia/records.py eletia/model.py
	$(PYTHON) -m eletia.records dynamic-range build/records/model doc/dynamic_range

records: doc/noise_current.png doc/dynamic_range.png

# -----------------------------------------------------------------------------
# Datasheet tables
# -----------------------------------------------------------------------------
# Written from the sign-off run that make test leaves in build/signoff, which
# RUN names in the tables.
SIGNOFF_RUN ?= build/signoff/eletia/spec
RUN         ?= make test at $(shell git rev-parse --short HEAD)

datasheet:
	$(PYTHON) -m eletia.datasheet $(SIGNOFF_RUN)/values.csv $(SIGNOFF_RUN)/model "$(RUN)" doc/datasheet

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
