BUILD := build
URRAIL := $(BUILD)/cmake/urrail
CONFIG := urrail.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
# the lists are empty until urrail is built, and each stage's sub-make reads them after the build
CELLS = $(shell test -x $(URRAIL) && $(URRAIL) --config $(CONFIG) cells)
# the cells whose arcs are characterised: all (the main job) or CI's sample (make test)
ARCS := all
ARC_CELLS = $(shell test -x $(URRAIL) && $(URRAIL) --config $(CONFIG) --arcs $(ARCS) arc-cells)
# the flip-flops first, whose clocked states take longest, so that -j does not end on one of them alone
CLOCKED_CELLS = $(shell test -x $(URRAIL) && $(URRAIL) --config $(CONFIG) clocked-cells)
ORDERED_CELLS = $(CLOCKED_CELLS) $(filter-out $(CLOCKED_CELLS),$(CELLS))
PROCESS := tt
STAMPS := $(BUILD)/stamps/$(ARCS)
# the signoff configuration that signs the release, whose pending rows list a cell left out: library for the main
# job, urrail under make test
SIGNOFF_NAME := library

export OMP_NUM_THREADS := 1

# the compiler cache keys on paths below the project, so that each fault's copy finds the objects of this build
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := true

.PHONY: all setup urrail netlists characterise arcs simulate write verify compare release library mapping paths power readers pending signoff unit test clean
.DELETE_ON_ERROR:

all: library

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq cmake g++ make pkg-config ccache libeigen3-dev libssl-dev \
	  libtomlplusplus-dev nlohmann-json3-dev libgtest-dev libjemalloc-dev

urrail: $(BUILD)/cmake/Makefile
	cmake --build $(BUILD)/cmake -j 2

$(BUILD)/cmake/Makefile: CMakeLists.txt tests/CMakeLists.txt
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release

# one run folder and one process a cell, writing both netlists
$(BUILD)/netlists/%.spice $(BUILD)/netlists/rc/%.spice: extract/extract.tcl
	@mkdir -p $(BUILD)/runs/extract/$*
	URRAIL_CELL=$* URRAIL_LAYOUTS=$(LAYOUTS) URRAIL_RUN=$(BUILD)/runs/extract/$* \
	  URRAIL_NETLIST=$(BUILD)/netlists/$*.spice URRAIL_RC_NETLIST=$(BUILD)/netlists/rc/$*.spice \
	  magic -dnull -noconsole -rcfile $(MAGICRC) extract/extract.tcl > $(BUILD)/runs/extract/$*/magic.log 2>&1 < /dev/null

$(BUILD)/results/%/$(PROCESS).json: $(BUILD)/netlists/%.spice $(BUILD)/netlists/rc/%.spice decks/leakage.sp decks/pin_cap.sp \
  decks/clocked_state.sp decks/rail_ac.sp $(URRAIL) $(CONFIG)
	@mkdir -p $(BUILD)/runs/characterise/$*
	@$(URRAIL) --config $(CONFIG) characterise --cell $* > $(BUILD)/runs/characterise/$*/out.txt 2>&1 || \
	  { cat $(BUILD)/runs/characterise/$*/out.txt; exit 1; }
	@cat $(BUILD)/runs/characterise/$*/out.txt

netlists: urrail
	@$(MAKE) --no-print-directory $(foreach cell,$(CELLS),$(BUILD)/netlists/$(cell).spice $(BUILD)/netlists/rc/$(cell).spice)

characterise: netlists
	@$(MAKE) --no-print-directory $(STAMPS)/characterise

$(STAMPS)/characterise: $(foreach cell,$(ORDERED_CELLS),$(BUILD)/results/$(cell)/$(PROCESS).json)
	@mkdir -p $(STAMPS) && touch $@

# the arc bench, a stage of its own that no leakage fault runs
$(BUILD)/results/%/arcs.json: $(BUILD)/netlists/%.spice decks/arc_tran.sp $(URRAIL) $(CONFIG)
	@mkdir -p $(BUILD)/runs/arcs/$*
	@$(URRAIL) --config $(CONFIG) characterise --cell $* --bench arcs > $(BUILD)/runs/arcs/$*/out.txt 2>&1 || \
	  { cat $(BUILD)/runs/arcs/$*/out.txt; exit 1; }
	@cat $(BUILD)/runs/arcs/$*/out.txt

arcs: netlists
	@$(MAKE) --no-print-directory $(STAMPS)/arcs

$(STAMPS)/arcs: $(foreach cell,$(ARC_CELLS),$(BUILD)/results/$(cell)/arcs.json)
	@mkdir -p $(STAMPS) && touch $@

# both benches in one make, since neither reads the other's results, so that -j keeps every core busy across the
# two: the characterisations first, whose longest is a flip-flop's, then the arc sample, longest first
simulate: netlists
	@$(MAKE) --no-print-directory $(STAMPS)/characterise $(STAMPS)/arcs

write: simulate
	@$(MAKE) --no-print-directory $(STAMPS)/write

$(STAMPS)/write: $(STAMPS)/characterise $(STAMPS)/arcs
	$(URRAIL) --config $(CONFIG) --arcs $(ARCS) write
	@touch $@

# one process a cell, since a second model load in one libngspice process is several times slower
verify: write
	@$(MAKE) --no-print-directory $(STAMPS)/verify

$(STAMPS)/verify: $(STAMPS)/write signoff/pending
	@mkdir -p $(BUILD)/verify
	@$(MAKE) --no-print-directory $(foreach cell,$(ORDERED_CELLS),verify-$(cell))
	$(URRAIL) --config $(CONFIG) --arcs $(ARCS) --signoff $(SIGNOFF_NAME) verify
	@touch $@

verify-%:
	-@$(URRAIL) --config $(CONFIG) --arcs $(ARCS) --signoff $(SIGNOFF_NAME) verify --cell $* > $(BUILD)/verify/$*.out 2>&1

# signoff judges the comparison library against the kit's timing tables, and release reads its figures
compare: write
	@$(MAKE) --no-print-directory $(STAMPS)/compare

$(STAMPS)/compare: $(STAMPS)/write
	signoff run signoff/compare.toml
	@touch $@

# OpenSTA's arrivals along each chain of tests/cases/paths against ngspice, on the candidate files; release leaves
# out a three-state driver of a chain that misses
paths: verify
	@$(MAKE) --no-print-directory $(STAMPS)/paths

$(STAMPS)/paths: $(STAMPS)/verify signoff/pending
	$(URRAIL) --config $(CONFIG) --signoff $(SIGNOFF_NAME) paths
	@touch $@

release: verify compare paths
	@$(MAKE) --no-print-directory $(STAMPS)/release

$(STAMPS)/release: $(STAMPS)/verify $(STAMPS)/compare $(STAMPS)/paths signoff/pending
	$(URRAIL) --config $(CONFIG) --signoff $(SIGNOFF_NAME) release
	@touch $@

# OpenSTA's internal and switching power of each design of tests/cases/power against ngspice's energy, on the
# released files
power: release
	@$(MAKE) --no-print-directory $(STAMPS)/power

$(STAMPS)/power: $(STAMPS)/release signoff/pending
	$(URRAIL) --config $(CONFIG) power
	@touch $@

# the main job's sign-off, over every cell of its list at every corner
library: release power
	signoff run signoff/library.toml

# Yosys and Icarus Verilog on every released library
mapping: release
	$(URRAIL) --config $(CONFIG) map

pending: urrail
	@echo "signoff/pending:"
	@cat signoff/pending
	$(URRAIL) --config $(CONFIG) pending

signoff: release
	signoff run signoff/urrail.toml

unit: urrail
	cd $(BUILD)/cmake && ctest --output-on-failure -j 2 -LE flow

# OpenSTA on the written libraries
readers: release
	cd $(BUILD)/cmake && ctest --output-on-failure -L flow

# stage by stage, each timed
test:
	@for stage in unit netlists simulate write verify compare paths release power mapping readers pending signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage ARCS=sample SIGNOFF_NAME=urrail || exit 1; \
	  echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf $(BUILD)
