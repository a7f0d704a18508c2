# tilecount build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS := $(DRAWN:%=build/gds/%.gds)
CONFIG := signoff/tilecount.toml
BENCH ?= inject
CORNER ?= tt_27C_1v20

.PHONY: all deps netlists gds sim count block crossed pytest signoff test clean

all: netlists gds

netlists: $(NETLISTS)

gds: $(GDS)

# Python packages that the measurement scripts import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest

# netlist one leaf cell as a .subckt
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath build/netlist) -N $*.spice $< >/dev/null
	@test -s $@

# draw one cell: its script runs in build/gds/CELL and writes ../CELL.gds
build/gds/%.gds: layout/%.tcl
	@rm -rf build/gds/$* $@ && mkdir -p build/gds/$*
	cd build/gds/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	@test -s $@ || { tail -n 20 build/gds/$*/magic.log; echo "error: $* wrote no GDS"; exit 1; }

# picture of a drawn cell, committed beside its script
layout/%.png: build/gds/%.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# one channel bench at one corner: make sim BENCH=hits CORNER=ss_70C_1v08
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the channel's main job: injected hits counted at typical
count: deps netlists
	signoff sim $(CONFIG) inject --corner tt_27C_1v20

# one block bench by hand at typical: make block BENCH=csa_ac
block: netlists
	@mkdir -p build/run/$(BENCH)
	@cp $(SPICEINIT) build/run/$(BENCH)/.spiceinit
	cd build/run/$(BENCH) && ngspice -b $(abspath benches/blocks/$(BENCH).sp) > run.log 2>&1; \
	  status=$$?; grep -E ' = ' run.log; exit $$status

# the fast and hot crossing (ff, bcs, 1.32 V, 70 C), outside CI; logs in build/crossed
crossed: deps netlists
	@mkdir -p build/crossed
	for bench in levels hits recovery; do \
	  signoff sim $(CONFIG) $$bench --corner ff_m20C_1v32 --at temp=70 | tee build/crossed/$$bench.txt; \
	done
	signoff sim $(CONFIG) trim --corner ff_m20C_1v32 --at temp=70 --samples 20 | tee build/crossed/trim.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

# the whole test: measurement code, then the sign-off of every configuration
test: pytest netlists
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
