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
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
GDS := $(DRAWN:%=build/gds/%.gds)
OSDI := build/model/tilecount.osdi
COSIM := build/cosim/search_cosim.vvp
CONFIG := signoff/tilecount.toml
BENCH ?= inject
CORNER ?= tt_27C_1v20

.PHONY: all deps netlists gds model sim count block flow crossed deadtime leakage supplystep schematic plots pytest signoff test clean

all: netlists gds model

netlists: $(NETLISTS)

gds: $(GDS)

model: $(OSDI) $(COSIM)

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
build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/resistor_marks.py
	@rm -rf build/gds/$* $@ && mkdir -p build/gds/$*
	cd build/gds/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	@test -s $@ || { tail -n 20 build/gds/$*/magic.log; echo "error: $* wrote no GDS"; exit 1; }

# channel model for ngspice
$(OSDI): model/tilecount.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# search logic for ngspice's d_cosim
$(COSIM): benches/pixels/search_cosim.sv rtl/trim_search.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s search_cosim -o $@ $^

# picture of a drawn cell, committed beside its script
layout/%.png: build/gds/%.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# one channel bench at one corner: make sim BENCH=hits CORNER=ss_70C_1v08
sim: netlists gds model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the channel's main job: injected hits counted at typical
count: deps netlists gds
	signoff sim $(CONFIG) inject --corner tt_27C_1v20

# one block bench by hand at typical: make block BENCH=csa_ac
block: netlists
	@mkdir -p build/run/$(BENCH)
	@cp $(SPICEINIT) build/run/$(BENCH)/.spiceinit
	cd build/run/$(BENCH) && ngspice -b $(abspath benches/blocks/$(BENCH).sp) > run.log 2>&1; \
	  status=$$?; grep -E ' = ' run.log; exit $$status

# OpenROAD flow of the search logic and its routed timing; logs in build/flow
flow:
	$(PYTHON) -m tilecount.flow build/flow

# every crossing of the specification's ranges and of the passives, outside CI; logs in build/crossed
crossed: deps netlists gds
	status=0; \
	TAG=levels_code0 benches/crossings.sh levels --schematic --at c3=0 || status=1; \
	TAG=levels_code15 benches/crossings.sh levels --schematic --at c0=1 --at c1=1 --at c2=1 --at c3=1 || status=1; \
	benches/crossings.sh hits || status=1; \
	TAG=hits_ramp1us benches/crossings.sh hits --at ramp=1e-6 || status=1; \
	benches/crossings.sh recovery || status=1; \
	TAG=recovery_code15 benches/crossings.sh recovery --at c0=1 --at c1=1 --at c2=1 --at c3=1 || status=1; \
	JOBS=1 benches/crossings.sh trim --samples 20 || status=1; \
	exit $$status

# dead time after 27800 e-, 55600 e- and 83400 e- hits at both settings, outside CI; logs in build/deadtime
# and build/deadtime/high_rate
deadtime: deps netlists gds
	@mkdir -p build/deadtime/high_rate
	for corner in tt_27C_1v20 ss_70C_1v08 ss_m20C_1v08 ff_m20C_1v32; do \
	  signoff sim benches/crossed.toml deadtime --corner $$corner --out build/deadtime/$$corner > build/deadtime/$$corner.txt & \
	  signoff sim benches/crossed.toml deadtime --corner $$corner --at ikrum=64e-9 \
	    --out build/deadtime/high_rate/$$corner > build/deadtime/high_rate/$$corner.txt & \
	done; wait
	for vdd in 1.08 1.32; do \
	  signoff sim benches/crossed.toml deadtime --corner ff_m20C_1v32 --at temp=70 --at vdd=$$vdd \
	    --out build/deadtime/ff_70C_$$vdd > build/deadtime/ff_70C_$$vdd.txt & \
	  signoff sim benches/crossed.toml deadtime --corner ff_m20C_1v32 --at temp=70 --at vdd=$$vdd --at ikrum=64e-9 \
	    --out build/deadtime/high_rate/ff_70C_$$vdd > build/deadtime/high_rate/ff_70C_$$vdd.txt & \
	done; wait
	bash -c 'source benches/report.sh; status=0; report_runs build/deadtime "^deadtime .*dead_time_83400e_ns=" || status=1; \
	  report_runs build/deadtime/high_rate "^deadtime .*dead_time_83400e_ns=" || status=1; exit $$status'

# leakage tolerance at codes 8 and 0 at every corner, outside CI; each run also takes the high-rate
# setting from its rows; logs in build/leakage
# The corners run one after the other, each with its two settings side by side, so that no more than
# two simulations run at once.
leakage: deps netlists gds
	@mkdir -p build/leakage
	for corner in tt_27C_1v20 ss_70C_1v08 ss_m20C_1v08 ff_m20C_1v32; do \
	  echo "leakage at $$corner"; \
	  signoff sim signoff/tilecount.toml leakage --corner $$corner -j 2 --out build/leakage/$$corner > build/leakage/$$corner.txt; \
	done
	bash -c 'source benches/report.sh; report_runs build/leakage "^leakage .*tolerance_code0_na="'

# smallest vdd step that counts, outside CI; logs in build/supplystep
supplystep: deps netlists gds
	@mkdir -p build/supplystep
	for corner in tt_27C_1v20 ss_70C_1v08 ss_m20C_1v08 ff_m20C_1v32; do \
	  signoff sim benches/crossed.toml supplystep --corner $$corner --out build/supplystep/$$corner > build/supplystep/$$corner.txt & \
	done; wait
	bash -c 'source benches/report.sh; report_runs build/supplystep "^supplystep .*supply_step_down_mv="'

# channel benches on the schematic of every cell at the four corners, outside CI; logs in build/schematic
schematic: deps netlists model
	benches/schematic.sh

# datasheet plots from a sign-off run of the channel and the dead-time runs, outside CI:
# make plots SPEC=build/signoff/tilecount/spec after make signoff and make deadtime
SPEC ?= build/signoff/tilecount/spec
plots: deps
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py --spec $(SPEC) --deadtime build/deadtime --out doc/plots

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: netlists gds model
	signoff run $(CONFIG)

# the whole test: measurement code, then the sign-off of every configuration
test: pytest netlists gds model
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# count ratio on 300-hit streams at four rates, both settings, typical and slow, outside CI; logs,
# table and plot in build/rate
RATE_KHZ := 250 500 1000 2000
.PHONY: rate

# write the stream of one rate from the generator's fixed seed
build/rate/rate_%khz.inc: tests/cases/make_rate_stream.py
	@mkdir -p $(dir $@)
	$(PYTHON) $< --rate $*e3 --count 300 --out $@

# copy the rate deck with its includes from the project root and the stream of one rate
build/rate/rate_%khz.sp: benches/rate.sp
	@mkdir -p $(dir $@)
	sed -e 's#^\.include \.\./spice/#.include $$ROOT/spice/#' -e 's#^\.include fixture\.inc#.include $$ROOT/benches/fixture.inc#' \
	  -e 's#tests/cases/rate_1mhz\.inc#build/rate/rate_$*khz.inc#' $< > $@
	@grep -q '^\.include $$ROOT/build/rate/rate_$*khz.inc' $@ && ! grep -qE '^\.include (\.\./|fixture)' $@ \
	  || { echo "error: $@ has an include that was not rewritten"; rm -f $@; exit 1; }

rate: deps netlists gds $(RATE_KHZ:%=build/rate/rate_%khz.inc) $(RATE_KHZ:%=build/rate/rate_%khz.sp)
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	benches/rate.sh
