# knitflop build

# Kit root, taken from the environment
# The kit's folder differs between machines, so no default is written here.
ifeq ($(strip $(PDK_ROOT)),)
ifneq ($(MAKECMDGOALS),clean)
$(error PDK_ROOT is not set: export PDK_ROOT as the folder that holds ihp-sg13g2)
endif
endif
export PDK_ROOT

# Platform tracks, taken from the environment
# The flow folder of OpenROAD-flow-scripts holds the stock platform whose
# track setup a user's block gets.
PLATFORM_TRACKS := $(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl

# Other files of the stock platform and the kit that the OpenROAD checks read
PLATFORM_LEF := $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
PLATFORM_ROUTING := $(FLOW_HOME)/platforms/ihp-sg13g2/fastroute.tcl
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
PLATFORM_FILES := $(PLATFORM_LEF) $(PLATFORM_TRACKS) $(PLATFORM_ROUTING) $(KIT_LEF)

# Tools
PYTHON := .venv/bin/python
KLAYOUT := klayout
SIGNOFF := signoff
CMAKE := cmake
TIMED := scripts/timed.sh

# Cells and their LEF port tables
CELLS := knitflop_dfrbp_1
PORTS_knitflop_dfrbp_1 := CLK:input D:input RESET_B:input Q:output Q_N:output VDD:inout:power VSS:inout:ground

# Debian packages the engine build needs
DEBIAN_PACKAGES := nlohmann-json3-dev libssl-dev ccache

# Built files
VENV := .venv/requirements.txt
ENGINE := build/cmake/knitflop_engine
TEMPLATE := build/tech/template.json
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/views/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED := build/extracted/sg13g2_dfrbp_1.spice
TRACK_REPORTS := $(CELLS:%=build/reports/%.metal2_tracks.txt)
PIN_ACCESS := $(CELLS:%=build/reports/%.pin_access.txt)
SMOKE := build/reports/smoke.txt
CONFIG := signoff/knitflop.toml

# Sources
ENGINE_SOURCES := engine/CMakeLists.txt $(wildcard engine/src/*.cpp engine/src/*.hpp)
PCELL_SOURCES := pcells/build.py $(wildcard pcells/knitflop/*.py)
RULE_TABLE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json

.PHONY: all test ctest pytest area packages views engine template gds lef extract tracks pin-access smoke clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(GDS) $(LEF) $(EXTRACTED) $(KIT_EXTRACTED)

engine: $(ENGINE)
template: $(TEMPLATE)
gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED) $(KIT_EXTRACTED)
tracks: $(TRACK_REPORTS)
pin-access: $(PIN_ACCESS)
smoke: $(SMOKE)

# Install the Debian packages
# The check runs on every make, but takes no time once they are installed.
packages:
	scripts/debian_packages.sh $(DEBIAN_PACKAGES)

# Make the virtual environment
# The copy of requirements.txt in .venv records what was installed.
$(VENV): requirements.txt
	test -x $(PYTHON) || $(TIMED) "venv create" python3 -m venv .venv
	$(TIMED) "venv install" $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# Write the row template
$(TEMPLATE): tech/template.py $(VENV)
	$(TIMED) template $(PYTHON) tech/template.py --out $@

# Build the engine
# CMake tracks the sources itself and may leave the binary as it is, so the
# binary is touched to mark it current. A build folder copied from another
# checkout (as signoff's fault copies are) is configured afresh.
$(ENGINE): $(ENGINE_SOURCES) $(VENV) | packages
	grep -qs "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/engine$$" build/cmake/CMakeCache.txt || rm -rf build/cmake
	$(TIMED) "engine configure" $(CMAKE) -S engine -B build/cmake -DPYTHON=$(CURDIR)/$(PYTHON)
	$(TIMED) "engine build" $(CMAKE) --build build/cmake -j2
	touch $@

# Draw each cell
build/gds/%.gds: cells/$$*/$$*.py $(PCELL_SOURCES) $(ENGINE) $(TEMPLATE)
	$(TIMED) "gds $*" $(KLAYOUT) -zz -r pcells/build.py -rd cell=$* -rd out=$@ -rd template=$(TEMPLATE)

# Write each LEF abstract
build/views/%.lef: build/gds/%.gds views/lef.sh views/lef.tcl
	$(if $(PORTS_$*),,$(error no port table PORTS_$* in the Makefile))
	mkdir -p $(@D)
	$(TIMED) "lef $*" views/lef.sh $* $< $@ $(PORTS_$*)

# Extract each cell
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl $(CONFIG)
	$(TIMED) "extract $*" $(SIGNOFF) extract $(CONFIG) $*
	test -s $@

# Extract the kit flop that the strike benches' tests compare against
$(KIT_EXTRACTED): $(CONFIG)
	$(TIMED) "extract $(basename $(@F))" $(SIGNOFF) extract $(CONFIG) $(basename $(@F))
	test -s $@

# Count the free vertical Metal2 tracks of each cell
build/reports/%.metal2_tracks.txt: build/gds/%.gds scripts/metal2_tracks.py $(TEMPLATE) $(PLATFORM_TRACKS) $(RULE_TABLE)
	$(TIMED) "tracks $*" $(PYTHON) scripts/metal2_tracks.py --gds $< --cell $* --template $(TEMPLATE) \
		--tracks $(PLATFORM_TRACKS) --rules $(RULE_TABLE) --report $@

# Check each cell's pin access on the stock platform
build/reports/%.pin_access.txt: build/views/%.lef scripts/pin_access.py scripts/pin_access.tcl scripts/openroad_run.py $(PLATFORM_FILES)
	$(TIMED) "pin-access $*" $(PYTHON) scripts/pin_access.py $* $< $@
	sed -n '/^pin  /,/^$$/p' $@

# Route every cell in one row between kit cells
$(SMOKE): $(LEF) scripts/smoke_route.py scripts/smoke_route.tcl scripts/openroad_run.py $(PLATFORM_FILES)
	$(TIMED) smoke $(PYTHON) scripts/smoke_route.py $@ $(foreach cell,$(CELLS),$(cell) build/views/$(cell).lef)

# Name an input from outside the project that is missing
$(PLATFORM_TRACKS) $(PLATFORM_LEF) $(PLATFORM_ROUTING):
	@echo "make: $@ not found: export FLOW_HOME as the flow folder of OpenROAD-flow-scripts" >&2; exit 1
$(KIT_LEF):
	@echo "make: $@ not found: PDK_ROOT holds no ihp-sg13g2 cell LEF" >&2; exit 1
$(RULE_TABLE):
	@echo "make: $@ not found: PDK_ROOT holds no ihp-sg13g2 rule table" >&2; exit 1

# Copy the built views into the tree
views: $(LEF)
	for cell in $(CELLS); do cp build/views/$$cell.lef cells/$$cell/$$cell.lef; done

# Run the engine's unit tests
ctest: $(ENGINE)
	$(TIMED) ctest ctest --test-dir build/cmake --output-on-failure

# Run the Python tests
pytest: all
	$(TIMED) pytest $(PYTHON) -m pytest tests/

# Judge each cell's LEF size against the area rows
area: $(LEF) $(VENV)
	$(TIMED) area $(PYTHON) scripts/cell_area.py --pending signoff/pending signoff/knitflop.limits.toml $(LEF)

# Run every test, then sign-off
# The tests are independent of one another, so make -j runs them side by side.
test: all ctest pytest area pin-access smoke
	$(TIMED) signoff $(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
