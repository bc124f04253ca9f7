PDK ?= sky130A
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)

RULES := rules/sky130hs.toml
CELLS := jv_xor2_1 jv_tap_1
CMAKE_DIR := build/cmake
JV_CELL := $(CMAKE_DIR)/jv-cell
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

GDS := $(CELLS:%=build/gds/%.gds)
MAG := $(CELLS:%=build/mag/%.mag)

.PHONY: all cells mag lef-commit test ctest pytest signoff kit clean

all: cells mag

# C++ CORE
# A copy of the tree (a fault run) carries a cache that names the old folder
$(JV_CELL): CMakeLists.txt $(wildcard src/*.cpp include/jevra/*.hpp apps/*.cpp tests/cpp/*)
	@grep -qs "^CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)$$" $(CMAKE_DIR)/CMakeCache.txt || rm -rf $(CMAKE_DIR)
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS)
	@touch $@

# CELLS
cells: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.toml cells/$$*/$$*.spice $(RULES) $(JV_CELL)
	$(JV_CELL) --rules $(RULES) --cell $* --dir cells/$* --gds $@ --lef build/lef/$*.lef --place build/place/$*.json

# MAGIC VIEWS
kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -f $(MAGICRC) || { echo "no Magic set-up for kit '$(PDK)' at $(MAGICRC)"; exit 1; }

mag: $(MAG)

build/mag/%.mag: build/gds/%.gds | kit
	@mkdir -p build/mag
	CELL=$* GDS=$< MAG_DIR=build/mag magic -dnull -noconsole -rcfile $(MAGICRC) magic/gds2mag.tcl > build/mag/$*.log 2>&1 \
	  || { cat build/mag/$*.log; exit 1; }

lef-commit: cells
	cp $(CELLS:%=build/lef/%.lef) lef/

# TESTS
test: ctest pytest signoff

ctest: $(JV_CELL)
	cd $(CMAKE_DIR) && ctest --output-on-failure

pytest: all
	$(PYTHON_EXE) -m pytest -q tests/py

signoff: all
	signoff run signoff/jv_cells.toml

clean:
	rm -rf build
