PDK ?= sky130A
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)

RULES := rules/sky130hs.toml
CELLS := jv_xor2_1 jv_tap_1
LOGIC_CELLS := jv_xor2_1
# Twins are drawn with their base; their sign-off is the work of the Jevra architecture, S3
TWINS := jv_xor2l_1
CORNERS := tt_025C_1v80 tt_100C_1v80 ss_100C_1v60
CMAKE_DIR := build/cmake
JV_CELL := $(CMAKE_DIR)/jv-cell
JV_PCELL := $(CMAKE_DIR)/jv-pcell
JV_PLACE := $(CMAKE_DIR)/jv-place
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

GDS := $(CELLS:%=build/gds/%.gds) $(TWINS:%=build/gds/%.gds)
MAG := $(CELLS:%=build/mag/%.mag)
EXTRACTED := $(LOGIC_CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/jevra__%.lib)
VERILOG := $(LOGIC_CELLS:%=build/verilog/%.v)

PCELLS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' pcell/instances.toml)
PCELL_GDS := $(PCELLS:%=build/pcell/%.gds)
PCELL_SPICE := $(PCELLS:%=build/pcell/%.spice)
PCELL_MAG := $(PCELLS:%=build/pcell/mag/%.mag)

ROWS := build/jv_rows
ROWS_RESULTS := $(ROWS)/results/sky130hs/jv_rows/base
ROWS_FINAL := $(ROWS_RESULTS)/6_final.odb $(ROWS_RESULTS)/6_final.gds

.PHONY: all place place-search place-check wiring balance cells mag pcell pcell-bench device-table device-table-commit device-table-check edge-study edge-study-commit lib char-reference char-bench lef-commit lib-commit block test ctest pytest signoff kit flow clean compare compare-hd compare-hs

all: place cells mag pcell

# C++ CORE
# A copy of the tree (a fault run) carries a cache that names the old folder
$(JV_CELL) $(JV_PCELL) $(JV_PLACE) &: CMakeLists.txt $(wildcard src/*.cpp include/jevra/*.hpp apps/*.cpp tests/cpp/*)
	@grep -qs "^CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)$$" $(CMAKE_DIR)/CMakeCache.txt || rm -rf $(CMAKE_DIR)
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS)
	@touch $(JV_CELL) $(JV_PCELL) $(JV_PLACE)

# FOOTPRINT SETS
# A base and its twin are placed as one problem. The placement depends on the schematics,
# the rule table and the placer's own sources only, so that a fault in the drawer or the
# second member of a set never solves it again.
SETS := jv_xor2_1
SET_jv_xor2_1 := jv_xor2_1 jv_xor2l_1
SET_OF_jv_xor2_1 := jv_xor2_1
SET_OF_jv_xor2l_1 := jv_xor2_1
# The nets of the slowest arc, whose estimated wiring capacitance the placer keeps least at
# the least width
NETS_jv_xor2_1 := a_inv a_buf mux Y
# What `make place-search` printed last: the least width, the least columns that the nets span
# together, the least estimate of the nets within them in aF, and the answer under it that
# proves it (unit, 95 or none). The build answers at these figures and under them, and never
# searches.
WIDTH_jv_xor2_1 := 8
COLUMNS_jv_xor2_1 := 20
BOUND_jv_xor2_1 := 5116
PROOF_jv_xor2_1 := unit
PLACE_RLIMIT := 200000000
PLACE_SEEDS := 1,2,3,4,5
# The summed rlimit of every answer of the build (DR34)
PLACE_BUDGET := 1200000000
PLACER_SOURCES := apps/jv-place.cpp $(addprefix src/,place.cpp placement.cpp json.cpp geometry.cpp rules.cpp spice.cpp pcell.cpp) \
                  $(addprefix include/jevra/,place.hpp placement.hpp geometry.hpp rules.hpp spice.hpp pcell.hpp)
PLACE_SET = --rules $(RULES) --set $(1) $(foreach m,$(SET_$(1)),--member $(m)=cells/$(m)/$(m).spice) \
            --rlimit $(PLACE_RLIMIT) --seeds $(PLACE_SEEDS)

place: $(SETS:%=build/place/%.json) | $(JV_PLACE)
	$(JV_PLACE) --budget $(PLACE_BUDGET) $(SETS:%=--placement build/place/%.json)

# The least width and the least estimate, searched; run after a change to a schematic, the
# rule table or the placer, and commit the figures that it prints
place-search: | $(JV_PLACE)
	$(foreach set,$(SETS),$(JV_PLACE) $(call PLACE_SET,$(set)) $(foreach net,$(NETS_$(set)),--net $(net)) \
	  --out build/place-search/$(set).json &&) true

# Every set again at its committed width, one answer a set; the placer's fault (F6) must fail it
place-check: $(SETS:%=build/place/%.json) | $(JV_PLACE)
	$(foreach set,$(SETS),$(JV_PLACE) $(call PLACE_SET,$(set)) --sites $(WIDTH_$(set)) &&) true

# CELLS
cells: $(GDS)

# Sets are placed two at a time under make -j2, each answer on one thread
.SECONDEXPANSION:
build/place/%.json: $$(foreach m,$$(SET_$$*),cells/$$m/$$m.spice) $(RULES) $(PLACER_SOURCES) | $(JV_PLACE)
	$(JV_PLACE) $(call PLACE_SET,$*) --width $(WIDTH_$*) $(foreach net,$(NETS_$*),--net $(net)) \
	  --columns $(COLUMNS_$*) --bound $(BOUND_$*) --proof $(PROOF_$*) --out $@

build/gds/jv_tap_1.gds: cells/jv_tap_1/jv_tap_1.toml $(RULES) $(JV_CELL)
	$(JV_CELL) --rules $(RULES) --cell jv_tap_1 --tap $< --gds $@ --lef build/lef/jv_tap_1.lef

build/gds/%.gds build/diffusion/%.spice: build/place/$$(SET_OF_$$*).json $(RULES) $(JV_CELL)
	$(JV_CELL) --rules $(RULES) --cell $* --placement $< --gds $@ --lef build/lef/$*.lef --spice build/diffusion/$*.spice

# BALANCE ON THE DRAWN DIFFUSION
# Each member's schematic balance bench again, on the schematic that jv-cell writes with the
# diffusion of each finger as drawn
BALANCE_BENCH_jv_xor2_1 := benches/balance_schematic.sp
BALANCE_BENCH_jv_xor2l_1 := benches/balance_schematic_twin.sp

balance: $(LOGIC_CELLS:%=build/balance/%.log) $(TWINS:%=build/balance/%.log)

build/balance/%.log: build/diffusion/%.spice $$(BALANCE_BENCH_$$*)
	@mkdir -p build/balance
	sed 's|^\.include .*|.include $(CURDIR)/$<|' $(BALANCE_BENCH_$*) > build/balance/$*.sp
	grep -q '^\.include $(CURDIR)/$<$$' build/balance/$*.sp
	cd build/balance && ngspice -b $*.sp > $*.log.part 2>&1 || { cat $*.log.part; exit 1; }
	mv build/balance/$*.log.part $@
	@grep -E '^(jv_|a_t|b_t|driven_a_t|driven_b_t)[a-z_0-9]* *=' $@

# MAGIC VIEWS
kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -f $(MAGICRC) || { echo "no Magic set-up for kit '$(PDK)' at $(MAGICRC)"; exit 1; }

mag: $(MAG)

build/mag/%.mag: build/gds/%.gds | kit
	@mkdir -p build/mag
	CELL=$* GDS=$< MAG_DIR=build/mag magic -dnull -noconsole -rcfile $(MAGICRC) magic/gds2mag.tcl > build/mag/$*.log 2>&1 \
	  || { cat build/mag/$*.log; exit 1; }

# PCELL SWEEP
pcell: $(PCELL_GDS) $(PCELL_SPICE) $(PCELL_MAG)

$(PCELL_GDS) &: pcell/instances.toml $(RULES) $(JV_PCELL)
	$(JV_PCELL) --rules $(RULES) --out build/pcell --instances pcell/instances.toml

$(PCELL_SPICE) &: pcell/instances.toml pcell/schematic.py
	$(PYTHON_EXE) pcell/schematic.py pcell/instances.toml --out build/pcell

build/pcell/mag/%.mag: build/pcell/%.gds | kit
	@mkdir -p build/pcell/mag
	CELL=$* GDS=$< MAG_DIR=build/pcell/mag LEF_CLASS=BLOCK magic -dnull -noconsole -rcfile $(MAGICRC) magic/gds2mag.tcl \
	  > build/pcell/mag/$*.log 2>&1 || { cat build/pcell/mag/$*.log; exit 1; }

# The Ion bench measures every FET instance, so it is written from the sweep
pcell-bench:
	$(PYTHON_EXE) pcell/ion_bench.py pcell/instances.toml --out benches/pcell_ion.sp

# DEVICE TABLE
DEVICE_TABLE := build/device_table/run

device-table: $(DEVICE_TABLE)/device_sweeps.csv

$(DEVICE_TABLE)/device_sweeps.csv $(DEVICE_TABLE)/device_table.md &: pcell/device_table.py $(wildcard cells/*/*.spice) \
                                                                    benches/reference/device_table.csv benches/reference/printed_run.csv
	$(PYTHON_EXE) pcell/device_table.py --out-dir $(DEVICE_TABLE)

device-table-commit: device-table
	cp $(DEVICE_TABLE)/device_sweeps.csv $(DEVICE_TABLE)/device_table.md doc/

device-table-check:
	$(PYTHON_EXE) pcell/device_table.py --out-dir build/device_table/check --check

# EDGE STUDY
# The platform's cells at their edges, and the template's side bands judged against them; a
# failed judgement still writes its note, which is removed so that the next make runs it again
EDGE_STUDY := build/edge_study
HS_GDS := $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds

edge-study: $(EDGE_STUDY)/edge_study.csv

$(EDGE_STUDY)/edge_study.csv $(EDGE_STUDY)/edge_study.md &: rules/edge_study.py $(RULES) | flow
	$(PYTHON_EXE) rules/edge_study.py --gds $(HS_GDS) --rules $(RULES) --out-dir $(EDGE_STUDY) --abuts \
	  || { rm -f $(EDGE_STUDY)/edge_study.csv $(EDGE_STUDY)/edge_study.md; exit 1; }

edge-study-commit: edge-study
	cp $(EDGE_STUDY)/edge_study.csv $(EDGE_STUDY)/edge_study.md doc/

# CHARACTERISATION
# Each cell has its own log folder, since signoff empties the folder it is given
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice signoff/jv_cells.toml
	signoff extract signoff/jv_cells.toml $* --out build/extract/$* > /dev/null

lib: $(LIBS)

$(LIBS) $(VERILOG) &: $(EXTRACTED) $(wildcard char/*.py) char/cells.toml signoff/jv_cells.limits.toml
	$(PYTHON_EXE) -m char --jobs $(JOBS)

# The old method, a 5 ps ceiling on the step, kept as the reference of the new one; its views
# go to build/reference and never to build/lib
char-reference: $(EXTRACTED)
	$(PYTHON_EXE) -m char --method reference --out build/reference --jobs $(JOBS)

# Both methods on jv_xor2_1 at every corner, every entry compared, and the note of the run
char-bench: build/extracted/jv_xor2_1.spice
	$(PYTHON_EXE) -m char.bench --cell jv_xor2_1 --out build/char-bench --report doc/char_bench.md --jobs $(JOBS)

lef-commit: cells
	cp $(CELLS:%=build/lef/%.lef) $(TWINS:%=build/lef/%.lef) lef/

lib-commit: lib
	cp $(LIBS) lib/
	for cell in $(LOGIC_CELLS); do cp build/verilog/$$cell.v cells/$$cell/; done

# ROWS BLOCK
flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set: the machine's environment names OpenROAD-flow-scripts"; exit 1; }
	@test -f $(FLOW_HOME)/Makefile || { echo "no OpenROAD-flow-scripts at FLOW_HOME=$(FLOW_HOME)"; exit 1; }

block: $(ROWS_FINAL)

$(ROWS)/jv_rows.v: block/rows/netlist.py
	@mkdir -p $(ROWS)
	$(PYTHON_EXE) block/rows/netlist.py --out $@

$(ROWS)/sky130hs.lyt: block/hs_lyt.py | flow
	@mkdir -p $(ROWS)
	$(PYTHON_EXE) block/hs_lyt.py --out $@

# The flow's own make must not see this one's flags or variables, so it starts from a clean
# MAKEFLAGS; each run starts from an empty folder, so no stage of an older run is reused.
# KLAYOUT_TECH_FILE is given on the command line because the platform assigns it plainly.
$(ROWS_FINAL) &: $(ROWS)/jv_rows.v $(ROWS)/sky130hs.lyt $(wildcard block/rows/*.mk block/rows/*.tcl block/rows/*.sdc) \
                 $(GDS) $(CELLS:%=build/lef/%.lef) lib/jevra__tt_025C_1v80.lib | flow
	rm -rf $(ROWS)/results $(ROWS)/logs $(ROWS)/reports $(ROWS)/objects
	env MAKEFLAGS= MAKELEVEL= make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/rows/config.mk \
	  WORK_HOME=$(CURDIR)/$(ROWS) JEVRA=$(CURDIR) JV_CELLS="$(CELLS)" JV_ROWS_NETLIST=$(CURDIR)/$(ROWS)/jv_rows.v \
	  KLAYOUT_TECH_FILE=$(CURDIR)/$(ROWS)/sky130hs.lyt NUM_CORES=$(JOBS) \
	  > $(ROWS)/flow.log 2>&1 || { tail -40 $(ROWS)/flow.log; exit 1; }
	$(PYTHON_EXE) block/rows/check.py $(ROWS_RESULTS)/6_final.odb || { rm -f $(ROWS_FINAL); exit 1; }

# TESTS
test: ctest pytest wiring signoff

ctest: $(JV_CELL)
	cd $(CMAKE_DIR) && ctest --output-on-failure

pytest: all lib block
	$(PYTHON_EXE) -m pytest -q tests/py

signoff: all lib block
	status=0; signoff run signoff/jv_cells.toml || status=1; \
	  $(PYTHON_EXE) -m compare.speed lib/jevra__tt_025C_1v80.lib build/signoff/jv_cells/report.json \
	    --cell jv_xor2_1 --figure spec.xor2_1_speed --within 3 || status=1; \
	  signoff run signoff/jv_pcells.toml || status=1; exit $$status

clean:
	rm -rf build

# The placer's estimate of each objective net held to Magic's extraction without resistance, on
# the base member of each set, within a factor of 1.5; a copy of the configuration extracts
# with capacitance only, as make compare-hd does
WIRING := build/wiring

wiring: all
	@mkdir -p $(WIRING)
	sed 's/parasitics = "rc"/parasitics = "c"/' signoff/jv_cells.toml > $(WIRING)/jv_cells_c.toml
	! grep -q '"rc"' $(WIRING)/jv_cells_c.toml
	signoff extract $(WIRING)/jv_cells_c.toml $(SETS) --to $(WIRING)/c --out $(WIRING)/extract > /dev/null
	status=0; for set in $(SETS); do \
	  $(PYTHON_EXE) -m compare.wiring build/place/$$set.json $(WIRING)/c/$$set.spice --within 1.5 || status=1; \
	done; exit $$status

# COMPARISON
compare: compare-hd compare-hs

# The kit's cells extract with capacitance only, so a C-only copy of the configuration extracts
# jv_xor2_1 beside sky130_fd_sc_hd__xor2_1; the RC netlist is the one our Liberty is made from
compare-hd: build/gds/jv_xor2_1.gds
	@mkdir -p build/compare
	sed 's/parasitics = "rc"/parasitics = "c"/' signoff/jv_cells.toml > build/compare/jv_cells_c.toml
	! grep -q '"rc"' build/compare/jv_cells_c.toml
	signoff extract build/compare/jv_cells_c.toml jv_xor2_1 sky130_fd_sc_hd__xor2_1 \
	  --to build/compare/c --out build/compare/extract/c > /dev/null
	signoff extract signoff/jv_cells.toml jv_xor2_1 --to build/compare/rc --out build/compare/extract/rc > /dev/null
	$(PYTHON_EXE) -m compare.hd build/compare/c/sky130_fd_sc_hd__xor2_1.spice build/compare/c/jv_xor2_1.spice \
	  build/compare/rc/jv_xor2_1.spice --lef build/lef/jv_xor2_1.lef \
	  $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
	  --out build/compare --jobs $(JOBS) > build/compare/table.md.part
	mv build/compare/table.md.part build/compare/table.md
	@cat build/compare/table.md

# The hs cells of the names of ours, from the platform's GDS: our Magic script extracts them with
# capacitance only and with resistance; signoff extracts them with resistance, each matched to our
# extraction without it, so that they are extracted as ours are. Our script is held to signoff's on
# jv_xor2_1. compare.hs runs char's old method here: the new one misses the old one's energy bound on
# sky130_fd_sc_hs__xor2_2 at ss (review row E4).
HS_LEF := $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
HS_LIB := $(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__
HS_BESIDE := sky130_fd_sc_hs__xor2_1 sky130_fd_sc_hs__xnor2_1 sky130_fd_sc_hs__xor2_2
JV_BESIDE := jv_xor2_1

compare-hs: compare-hd $(JV_BESIDE:%=build/extracted/%.spice) $(JV_BESIDE:%=build/gds/%.gds) | flow
	rm -rf build/compare/hs build/compare/ours build/compare/beside_hs
	$(PYTHON_EXE) -m compare.extract $(HS_BESIDE) --gds $(HS_GDS) --lef $(HS_LEF) --out build/compare/hs \
	  --signoff-config signoff/jv_cells.limits.toml --jobs $(JOBS)
	signoff extract build/compare/hs/signoff.toml $(HS_BESIDE) --to build/compare/hs/signoff \
	  --out build/compare/hs/extract > /dev/null
	for cell in $(JV_BESIDE); do \
	  $(PYTHON_EXE) -m compare.extract $$cell --gds build/gds/$$cell.gds --schematic 'cells/{cell}/{cell}.spice' \
	    --out build/compare/ours --jobs $(JOBS) || exit 1; \
	done
	$(PYTHON_EXE) -m compare.hs --jv $(JV_BESIDE) --hs $(HS_BESIDE) --lef $(JV_BESIDE:%=build/lef/%.lef) $(HS_LEF) \
	  --liberty tt_025C_1v80=$(HS_LIB)tt_025C_1v80.lib tt_100C_1v80=$(HS_LIB)tt_100C_1v80.lib \
	  --method reference --jobs $(JOBS) > build/compare/hs_tables.md.part
	mv build/compare/hs_tables.md.part build/compare/hs_tables.md
	@cat build/compare/hs_tables.md
