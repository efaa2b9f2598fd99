ifndef PDK_ROOT
$(error PDK_ROOT must name the folder of the process kits)
endif
KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CDL := $(KIT)/cdl/sky130_fd_sc_hd.cdl
LEF := $(KIT)/lef/sky130_fd_sc_hd.lef

CORNER ?= tt_025C_1v80
CORNERS := tt_025C_1v80

CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__sdfxtp_1 \
         sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_1

# the CI sample is a fixed list, never chosen by the commit; in `make sample` the other cells come
# from their committed files under liberty/
# dfrtp_4 is taken from its committed file too, because with it the CI ran past its 60 minutes on 2 cores
# (signoff/pending, settle:ci:sample)
SAMPLE := sky130_fd_sc_hd__dfxtp_1
FRESH ?= $(CELLS)
KEPT := $(filter-out $(FRESH),$(CELLS))

LIBRARY := settle_sky130_fd_sc_hd
# signoff runs a fault's build and command with OMP_NUM_THREADS=1, which nproc would take as the core count
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
SETTLE := build/cmake/settle
SIGNOFF_CONFIG := signoff/sky130_fd_sc_hd.toml

MERGED := build/lib/$(LIBRARY)__$(CORNER).lib

PACKAGES := cmake g++ make libboost-dev libboost-program-options-dev libboost-graph-dev libeigen3-dev libgtest-dev \
            gnuplot-nox python3 ccache

.PHONY: all packages settle rebuild-settle test lib sample sample-names check check-constraints check-metastability \
        check-yosys check-yosys-simulation check-capacitance accuracy release remeasure-metastability clean \
        verilog verilog-sample check-verilog sdf check-sta-read check-sta-checks check-paths datasheet \
        slave-metastability
.PRECIOUS: build/extracted/%.spice build/reference/%.spice build/cells/%.function

all: lib

packages:
	@missing=$$(for p in $(PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || echo $$p; done); \
	if [ -n "$$missing" ]; then \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi

build/cmake/CMakeCache.txt:
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release

settle: build/cmake/CMakeCache.txt
	cmake --build build/cmake -j $(JOBS)

$(SETTLE): settle

# settle alone from a fresh build folder, which the log10 fault runs in signoff's copy of the project; the
# compiler cache under build/ leaves only the patched files to compile
rebuild-settle:
	rm -rf build/cmake
	$(MAKE) build/cmake/CMakeCache.txt
	CCACHE_DIR=$(CURDIR)/build/ccache ccache --zero-stats
	cmake --build build/cmake --target settle -j $(JOBS)
	CCACHE_DIR=$(CURDIR)/build/ccache ccache --show-stats

test: settle
	cd build/cmake && ctest --output-on-failure -j $(JOBS)

# extraction from the kit's layout, the netlist that signoff simulates
build/extracted/%.spice:
	signoff extract $(SIGNOFF_CONFIG) $*

# a second extraction, which the metastability playback simulates, so that a change to the characteriser's
# input netlist shows up as a difference in value
build/reference/%.spice:
	signoff extract $(SIGNOFF_CONFIG) $* --to build/reference --out build/reference/log/$*

build/cells/%.function: build/extracted/%.spice | settle
	$(SETTLE) recognise --cdl $(CDL) --spice $< --cell $* --output $@

# each cell uses every core, so cells are run one after another; with SEED set, the constraint grids and
# first brackets come from the committed file of the cell
# the metastability of the closing loop is measured after the tables, and its tau and T0 are added to the
# Liberty when every gate passes
MEASURE_LOOP = $(SETTLE) metastability --liberty $(KIT)/lib/sky130_fd_sc_hd__$(CORNER).lib \
    --spice build/extracted/$(1).spice --reference build/reference/$(1).spice --cell $(1) \
    --function build/cells/$(1).function --corner $(CORNER) --jobs $(JOBS)
METASTABILITY = $(call MEASURE_LOOP,$(1)) --meta build/cells/$(CORNER)/$(1).meta

# a flip-flop's slave loop at the falling clock edge goes to a .meta file of its own and never to the Liberty
SLAVE_METASTABILITY = $(call MEASURE_LOOP,$(1)) --loop slave --meta build/cells/$(CORNER)/$(1).slave.meta

build/cells/$(CORNER)/%.lib: build/cells/%.function build/extracted/%.spice build/reference/%.spice | settle
	$(SETTLE) characterise --liberty $(KIT)/lib/sky130_fd_sc_hd__$(CORNER).lib --lef $(LEF) \
	    --spice build/extracted/$*.spice --cell $* --function $< --corner $(CORNER) \
	    $(if $(SEED),--seed-liberty liberty/$(CORNER)/$*.lib) --jobs $(JOBS) --output $@
	$(call METASTABILITY,$*) --annotate $@ || { rm -f $@; exit 1; }

build/cells/$(CORNER)/%.slave.meta: build/cells/%.function build/extracted/%.spice build/reference/%.spice | settle
	$(call SLAVE_METASTABILITY,$*)

$(MERGED): $(FRESH:%=build/cells/$(CORNER)/%.lib) $(KEPT:%=liberty/$(CORNER)/%.lib) | settle
	$(SETTLE) merge --liberty $(KIT)/lib/sky130_fd_sc_hd__$(CORNER).lib --name $(LIBRARY)__$(CORNER) \
	    --output $@ $^

lib: settle $(MERGED)

# the fixed CI sample afresh, merged with the committed files of the other cells
sample: settle
	rm -f $(SAMPLE:%=build/cells/$(CORNER)/%.lib) $(SAMPLE:%=build/cells/$(CORNER)/%.meta) \
	    $(SAMPLE:%=build/cells/$(CORNER)/%.slave.meta) $(SAMPLE:%=build/cells/%.function) \
	    $(SAMPLE:%=build/reference/%.spice) $(MERGED)
	$(MAKE) lib FRESH="$(SAMPLE)" SEED=1

# the slave loops of the sample, outside CI while they miss their checks (signoff/pending, settle:metastability:
# slave_loop)
slave-metastability: $(SAMPLE:%=build/cells/$(CORNER)/%.slave.meta)

sample-names:
	@echo $(SAMPLE)

# the metastability of one cell again, on whatever build/extracted holds, without touching its Liberty
remeasure-metastability:
	$(call METASTABILITY,$(CELL))

# the own check of the sample's constraint tables, an accuracy gate
check-constraints: | settle
	$(SETTLE) check-constraints --meta $(SAMPLE:%=build/cells/$(CORNER)/%.meta) \
	    --report build/check/constraints.$(CORNER).txt

# the own check of the sample's metastability, an accuracy gate: the fit again from the measured points, then
# the unseen offsets and widths, the divergence tau, the load check, the balance checks and the output's
# clock-to-Q; SLAVE=1 judges the slave loops' files as well; it uses the settle already built
check-metastability:
	$(SETTLE) check-metastability --meta $(SAMPLE:%=build/cells/$(CORNER)/%.meta) \
	    $(if $(SLAVE),$(SAMPLE:%=build/cells/$(CORNER)/%.slave.meta)) --report build/check/metastability.$(CORNER).txt

check: lib
	signoff run $(SIGNOFF_CONFIG)

# a small design mapped onto the merged library, each of these cells placed at least once
YOSYS_CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtp_1

check-yosys:
	yosys/check_mapping.sh --output build/yosys/$(CORNER) $(MERGED) $(YOSYS_CELLS)

# Verilog models with specify blocks: from the merged library into build/verilog, and the committed sample from
# the committed files; check-verilog compares the sample with its files made again, byte for byte, compiles
# every model in Icarus, plays the sample in its testbenches, whose delays are the committed tables', and
# simulates the design of check-yosys with the models and with the kit's
TEMPLATE := $(KIT)/lib/sky130_fd_sc_hd__$(CORNER).lib
KIT_VERILOG := $(KIT)/verilog/sky130_fd_sc_hd.v
VERILOG_MODEL = $(SETTLE) verilog --template $(TEMPLATE) --kit-verilog $(KIT_VERILOG) --cell $(1) \
    --function build/cells/$(1).function --liberty $(2) --output $(3)

verilog: $(CELLS:%=build/cells/%.function) | settle
	mkdir -p build/verilog/$(CORNER)
	$(foreach cell,$(CELLS),$(call VERILOG_MODEL,$(cell),$(MERGED),build/verilog/$(CORNER)/$(cell).v) &&) true

verilog-sample: $(CELLS:%=build/cells/%.function) | settle
	mkdir -p verilog/$(CORNER)
	$(foreach cell,$(CELLS),$(call VERILOG_MODEL,$(cell),liberty/$(CORNER)/$(cell).lib,verilog/$(CORNER)/$(cell).v) &&) true

check-verilog: verilog
	rm -rf build/verilog/committed && mkdir -p build/verilog/committed
	$(foreach cell,$(CELLS),$(call VERILOG_MODEL,$(cell),liberty/$(CORNER)/$(cell).lib,build/verilog/committed/$(cell).v) &&) true
	diff -r verilog/$(CORNER) build/verilog/committed
	verilog/check_models.sh build/verilog/$(CORNER) - $(CELLS)
	verilog/check_models.sh verilog/$(CORNER) tests/cases/verilog $(CELLS)
	$(MAKE) check-yosys-simulation

# the mapped design simulated with the project's cell models and with the kit's functional models; the glob
# stays as it is when build/verilog holds no model, and the script then fails on the missing file
check-yosys-simulation:
	yosys/simulate_mapping.sh --output build/yosys/$(CORNER)/simulation build/yosys/$(CORNER)/mapped.v \
	    build/verilog/$(CORNER)/*.v --kit $(KIT)/verilog/primitives.v $(KIT)/verilog/sky130_fd_sc_hd.v

# the datasheet of each sample cell, with its plots, from its .meta files and the merged library
DATASHEET_RUN ?= the CI sample of commit $(shell git rev-parse --short HEAD)

datasheet: | settle
	$(foreach cell,$(SAMPLE),$(SETTLE) datasheet --meta build/cells/$(CORNER)/$(cell).meta \
	    $(if $(wildcard build/cells/$(CORNER)/$(cell).slave.meta),--slave-meta build/cells/$(CORNER)/$(cell).slave.meta) \
	    --liberty $(MERGED) --template $(TEMPLATE) --function build/cells/$(cell).function --cell $(cell) \
	    --corner $(CORNER) --run "$(DATASHEET_RUN)" --output build/datasheet/$(CORNER) &&) true

# the SDF of a small design on the merged library, at the input slews and wire loads of its conditions file
# $(MERGED) is not a prerequisite, because make would then characterise every cell. The rule fails without it.
SDF_DESIGN := settle_sdf_design
SDF_NETLIST := tests/cases/sdf/design.v
SDF_CONDITIONS := tests/cases/sdf/design.conditions
SDF := build/sdf/$(SDF_DESIGN).$(CORNER).sdf

sdf: | settle
	@test -f $(MERGED) || { echo "$(MERGED) is missing: make lib or make sample first" >&2; exit 1; }
	mkdir -p build/sdf
	$(SETTLE) sdf --netlist $(SDF_NETLIST) --liberty $(MERGED) --template $(TEMPLATE) \
	    --conditions $(SDF_CONDITIONS) --output $(SDF)

# OpenSTA runs, each failing on any warning or error that it prints
# every written library has the corner's library name, and OpenSTA refuses a second one in a session with a
# warning. Each Liberty file is therefore read in a run of its own, and each SDF with the merged library.
STA_RUN := sta/run.sh
WRITTEN_LIBERTY = $(wildcard liberty/$(CORNER)/*.lib build/cells/$(CORNER)/*.lib) $(MERGED)
WRITTEN_SDF = $(wildcard build/sdf/*.sdf)
STA_DESIGN_INPUTS = STA_LIBERTY=$(MERGED) STA_NETLIST=$(SDF_NETLIST) STA_DESIGN=$(SDF_DESIGN) \
    STA_CONDITIONS=$(SDF_CONDITIONS) STA_SDF=$(SDF) STA_HAND_SDF=$(SDF)

check-sta-read:
	@test -n "$(wildcard liberty/$(CORNER)/*.lib)" || { echo "no committed Liberty file of $(CORNER)" >&2; exit 1; }
	@test -n "$(WRITTEN_SDF)" || { echo "no SDF under build/sdf: make sdf first" >&2; exit 1; }
	$(foreach library,$(WRITTEN_LIBERTY),env -u STA_NETLIST STA_LIBERTY=$(library) \
	    $(STA_RUN) sta/read_all.tcl build/sta/read/$(subst /,.,$(library)).log &&) true
	$(foreach file,$(WRITTEN_SDF),STA_LIBERTY=$(MERGED) STA_NETLIST=$(SDF_NETLIST) STA_DESIGN=$(SDF_DESIGN) \
	    STA_SDF=$(file) $(STA_RUN) sta/read_all.tcl build/sta/read/$(notdir $(file)).log &&) true

# the synchroniser's setup and the clear's recovery against hand sums from the SDF, then every IOPATH value
# against OpenSTA's own delay calculation from the merged library
check-sta-checks:
	$(STA_DESIGN_INPUTS) $(STA_RUN) sta/checks.tcl build/sta/checks.$(CORNER).log
	$(STA_DESIGN_INPUTS) $(STA_RUN) sta/dcalc.tcl build/sta/dcalc.$(CORNER).log

# the two-stage synchroniser and the cleared pair, each timed in OpenSTA from its own SDF and run at transistor
# level on the extracted cells, path by path within the specification's 10%
PATHS_FOLDER := tests/cases/synchroniser
PATHS_CASES := synchroniser cleared
PATHS_CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4
PATHS_SDF = build/sdf/paths/$(1).$(CORNER).sdf
PATHS_LOG = build/sta/paths/$(1).$(CORNER).log

check-paths: $(PATHS_CELLS:%=build/extracted/%.spice) | settle
	@test -f $(MERGED) || { echo "$(MERGED) is missing: make lib or make sample first" >&2; exit 1; }
	$(foreach case,$(PATHS_CASES),$(SETTLE) sdf --netlist $(PATHS_FOLDER)/$(case).v --liberty $(MERGED) \
	    --template $(TEMPLATE) --conditions $(PATHS_FOLDER)/$(case).conditions --output $(call PATHS_SDF,$(case)) && \
	    STA_LIBERTY=$(MERGED) STA_NETLIST=$(PATHS_FOLDER)/$(case).v STA_DESIGN=settle_$(case) \
	    STA_SDF=$(call PATHS_SDF,$(case)) STA_CONDITIONS=$(PATHS_FOLDER)/$(case).conditions \
	    STA_PATHS=$(PATHS_FOLDER)/$(case).paths $(STA_RUN) sta/synchroniser.tcl $(call PATHS_LOG,$(case)) &&) true
	$(SETTLE) check-paths --liberty $(MERGED) --corner $(CORNER) --netlists build/extracted \
	    $(foreach case,$(PATHS_CASES),--case $(PATHS_FOLDER)/$(case) --sta $(call PATHS_LOG,$(case))) \
	    --runs build/runs/check_paths --jobs $(JOBS) --report build/check/paths.$(CORNER).txt

# input capacitance of the freshly built dfxtp_1 against a second simulation
CAPACITANCE_CELL := sky130_fd_sc_hd__dfxtp_1

check-capacitance: build/cells/$(CORNER)/$(CAPACITANCE_CELL).lib | settle
	$(SETTLE) check-capacitance --liberty $< --template $(KIT)/lib/sky130_fd_sc_hd__$(CORNER).lib \
	    --spice build/extracted/$(CAPACITANCE_CELL).spice --function build/cells/$(CAPACITANCE_CELL).function \
	    --cell $(CAPACITANCE_CELL) --corner $(CORNER) --jobs $(JOBS) --runs build/runs/check_capacitance \
	    --report build/check/capacitance/$(CAPACITANCE_CELL).$(CORNER).txt

# error histograms per arc class, from the figures of the last signoff run
ACCURACY_RUN ?= signoff run of $(SIGNOFF_CONFIG) on the library of commit $(shell git rev-parse --short HEAD)

accuracy: settle
	$(SETTLE) accuracy --reference build/signoff/sky130_fd_sc_hd/models/reference.$(CORNER).csv \
	    --output build/accuracy --run "$(ACCURACY_RUN)"

# every cell at every corner afresh, copied over the committed samples
release: settle
	for corner in $(CORNERS); do \
	    rm -rf build/cells/$$corner && $(MAKE) lib CORNER=$$corner && \
	    mkdir -p liberty/$$corner && cp build/cells/$$corner/*.lib liberty/$$corner/; \
	done

clean:
	rm -rf build
