CELLS := gasc_inv_2 gasc_tgmux2_1 gasc_ppm_1 gasc_dff_1 gasc_cfglat_1 gasc_tap gasc_fill_1
STUDY_CASES := $(sort $(basename $(notdir $(wildcard tests/cases/*.stick))))

CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
KIT := sky130
RULES := tech/sky130.rules
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

GENERATOR := build/bin/gasc_gen
UNIT_TESTS := build/bin/gasc_tests
CHARACTERISER := build/bin/gasc_char
CHARACTERISER_TESTS := build/bin/gasc_char_tests
TRUTH := build/bin/gasc_truth

SOURCES := $(wildcard src/gen/*.cpp)
TEST_SOURCES := $(wildcard tests/unit/*.cpp)
GENERATOR_OBJECTS := $(SOURCES:%.cpp=build/obj/%.o)
TEST_OBJECTS := $(TEST_SOURCES:%.cpp=build/obj/%.o) $(filter-out build/obj/src/gen/main.o,$(GENERATOR_OBJECTS))
CHARACTERISER_OBJECTS := $(patsubst %.cpp,build/obj/%.o,$(wildcard src/char/*.cpp)) build/obj/src/gen/stick.o
TRUTH_OBJECTS := $(patsubst %.cpp,build/obj/%.o,$(wildcard src/truth/*.cpp)) \
	build/obj/src/char/logic.o build/obj/src/char/common.o build/obj/src/gen/stick.o
CHARACTERISER_TEST_OBJECTS := $(patsubst %.cpp,build/obj/%.o,$(wildcard tests/char/*.cpp)) build/obj/tests/unit/main.o \
	$(filter-out build/obj/src/char/main.o,$(CHARACTERISER_OBJECTS))

# characterisation: each timed cell takes the index grid of the kit cell it is compared with
COMPARED := gasc_inv_2:sky130_fd_sc_hd__inv_2 gasc_tgmux2_1:sky130_fd_sc_hd__mux2_1 gasc_ppm_1:sky130_fd_sc_hd__fa_1 \
	gasc_dff_1:sky130_fd_sc_hd__dfxtp_1 gasc_cfglat_1:sky130_fd_sc_hd__dlxtp_1
TIMED_CELLS := $(foreach pair,$(COMPARED),$(firstword $(subst :, ,$(pair))))
CORNERS := tt_025C_1v80 ss_100C_1v60
TYPICAL := tt_025C_1v80
LIMITS := signoff/gasc.limits.toml
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
KIT_SEQUENTIAL := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1
KIT_CELLS := sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__mux2_1 $(KIT_SEQUENTIAL)
SLOW := ss_100C_1v60
# ngspice sessions of each kit cell: twice the cores, so that each corner of a sequential cell has as many as the
# machine has cores and the corner that ends last keeps them all busy
KIT_JOBS := $(shell echo $$(( 2 * $$(nproc) )))
# the sequential cells keep the kit's own delay grid, which signoff's check between points accepts
KIT_REFINE = $(if $(filter %dfxtp_1 %dlxtp_1,$(1)),1,2)
# fa_1 is extracted for the ripple benches only: characterising it took 42:37 of CPU at commit 422f269
KIT_EXTRACTED := sky130_fd_sc_hd__fa_1
CHARACTERISE = $(CHARACTERISER) liberty --corners $(LIMITS) --models $(MODELS) --kit-lib '$(KIT_LIB)'

CELL_VIEWS := $(foreach cell,$(CELLS),$(addprefix build/cells/$(cell)/$(cell),.mag .cdl .lef))
SITE_LEF := build/tech/gasc_16t.lef
CELL_GDS := $(CELLS:%=build/gds/%.gds)
LIBERTY_VIEWS := $(foreach cell,$(TIMED_CELLS),$(foreach corner,$(CORNERS),build/cells/$(cell)/$(cell)__$(corner).lib))
VERILOG_VIEWS := $(foreach cell,$(TIMED_CELLS),build/cells/$(cell)/$(cell).v)
LIBRARIES := $(CORNERS:%=build/lib/gasc__%.lib)
KIT_LIBRARIES := $(CORNERS:%=build/kit/kit__%.lib) build/kit/kit_sequential__$(SLOW).lib
COMMITTED_VIEWS := $(patsubst build/%,%,$(CELL_VIEWS) $(SITE_LEF))
COMMITTED_MODELS := $(patsubst build/%,%,$(LIBERTY_VIEWS) $(VERILOG_VIEWS))

# the block: a barrel shifter placed and routed on the row cells
BLOCK := barrel8
BLOCK_DIR := build/block
BLOCK_RTL := rtl/barrel8.sv rtl/cfgframes.sv rtl/register.sv
BLOCK_THREADS ?= 4
BLOCK_LIBERTY := build/lib/gasc__$(TYPICAL).lib
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
CELL_LEFS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
LEFDEF_MAP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map
BLOCK_ENV := BLOCK_DESIGN=$(BLOCK) BLOCK_DIR=$(BLOCK_DIR) BLOCK_THREADS=$(BLOCK_THREADS) \
	LIBERTY=$(BLOCK_LIBERTY) NETLIST=$(BLOCK_DIR)/$(BLOCK).v


# stage NAME,COMMAND runs COMMAND and prints its wall time as minutes:seconds
stage = start=$$(date +%s); $(2); status=$$?; \
	elapsed=$$(($$(date +%s) - start)); \
	printf '== %s: %d:%02d\n' '$(1)' $$((elapsed / 60)) $$((elapsed % 60)); \
	exit $$status

.PHONY: all layout models kit-models views block check clean
.DELETE_ON_ERROR:
.SUFFIXES:

all: layout models $(BLOCK_DIR)/report.txt $(BLOCK_DIR)/$(BLOCK).gds
layout: $(GENERATOR) $(UNIT_TESTS) $(CHARACTERISER) $(CHARACTERISER_TESTS) $(TRUTH) $(CELL_VIEWS) $(SITE_LEF)
models: $(LIBRARIES) $(VERILOG_VIEWS)
kit-models: $(KIT_LIBRARIES)

# tools
build/obj/%.o: %.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -I$(<D) -Isrc/gen -MMD -MP -c $< -o $@

$(GENERATOR): $(GENERATOR_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(UNIT_TESTS): $(TEST_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(CHARACTERISER): $(CHARACTERISER_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(CHARACTERISER_TESTS): $(CHARACTERISER_TEST_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(TRUTH): $(TRUTH_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

build/obj/tests/char/%.o: CXXFLAGS += -Isrc/char -Itests/unit
build/obj/src/truth/%.o: CXXFLAGS += -Isrc/char

-include $(GENERATOR_OBJECTS:.o=.d) $(TEST_OBJECTS:.o=.d) $(CHARACTERISER_TEST_OBJECTS:.o=.d) build/obj/src/char/main.d \
	$(TRUTH_OBJECTS:.o=.d)

# cell views
build/cells/%.mag build/cells/%.cdl: cells/%.stick $(GENERATOR) $(RULES)
	@mkdir -p $(@D)
	$(GENERATOR) --kit $(KIT) --rules $(RULES) $< --mag build/cells/$*.mag --cdl build/cells/$*.cdl

build/%.lef: build/%.mag magic/lef.tcl magic/load.tcl
	GASC_MAG=$< GASC_LEF=$@ $(MAGIC) magic/lef.tcl </dev/null >$@.log 2>&1 || { cat $@.log; exit 1; }

# gds, one rule per cell because a pattern rule fills in only the first % of build/cells/%/%.mag
define gds_rule
build/gds/$(1).gds: build/cells/$(1)/$(1).mag magic/gds.tcl magic/load.tcl
	@mkdir -p $$(@D)
	GASC_MAG=$$< GASC_GDS=$$@ $$(MAGIC) magic/gds.tcl </dev/null >$$@.log 2>&1 || { cat $$@.log; exit 1; }
endef
$(foreach cell,$(CELLS),$(eval $(call gds_rule,$(cell))))

$(SITE_LEF): $(GENERATOR) $(RULES)
	@mkdir -p $(@D)
	$(GENERATOR) --kit $(KIT) --rules $(RULES) --site $@

# characterisation of the netlist that signoff extracts from the committed layout
define extract_rule
build/extracted/$(1).spice: cells/$(1)/$(1).mag cells/$(1)/$(1).cdl
	@mkdir -p $$(@D)
	signoff extract signoff/gasc.toml $(1) >build/extracted/$(1).log 2>&1 || { cat build/extracted/$(1).log; exit 1; }
endef
$(foreach cell,$(TIMED_CELLS),$(eval $(call extract_rule,$(cell))))

define liberty_rule
$(foreach corner,$(CORNERS),build/cells/$(1)/$(1)__$(corner).lib) &: build/extracted/$(1).spice cells/$(1)/$(1).stick cells/$(1)/$(1).lef $(CHARACTERISER) $(LIMITS)
	$(CHARACTERISE) --compare $(2) --netlist $$< --stick cells/$(1)/$(1).stick --lef cells/$(1)/$(1).lef --out build/cells/$(1)
endef
$(foreach pair,$(COMPARED),$(eval $(call liberty_rule,$(word 1,$(subst :, ,$(pair))),$(word 2,$(subst :, ,$(pair))))))

build/cells/%.v: build/cells/%__$(TYPICAL).lib cells/%.stick $(CHARACTERISER)
	$(CHARACTERISER) verilog --stick cells/$*.stick --lib $< --out $@

build/lib/gasc__%.lib: $(foreach cell,$(TIMED_CELLS),build/cells/$(cell)/$(cell)__%.lib) $(CHARACTERISER) $(LIMITS)
	@mkdir -p $(@D)
	$(CHARACTERISER) library --corners $(LIMITS) --corner $* --out $@ $(filter %.lib,$^)

# the characteriser on kit cells, against the kit's own tables. Each step of their grid is cut in two,
# because signoff checks kind models halfway between points too, where the kit's coarse grid misses the bend
define kit_extract_rule
build/extracted/$(1).spice: signoff/kit.toml
	@mkdir -p $$(@D)
	signoff extract signoff/kit.toml $(1) >build/extracted/$(1).log 2>&1 || { cat build/extracted/$(1).log; exit 1; }
endef
$(foreach cell,$(KIT_CELLS) $(KIT_EXTRACTED),$(eval $(call kit_extract_rule,$(cell))))

define kit_rule
$(foreach corner,$(CORNERS),build/kit/$(1)__$(corner).lib) &: build/extracted/$(1).spice $(CHARACTERISER) $(LIMITS)
	$(CHARACTERISE) --compare $(1) --netlist $$< --kit-cell --lef $(KIT_LEF) --refine $(call KIT_REFINE,$(1)) \
		--jobs $(KIT_JOBS) --out build/kit
endef
$(foreach cell,$(KIT_CELLS),$(eval $(call kit_rule,$(cell))))

build/kit/kit__$(TYPICAL).lib: $(foreach cell,$(KIT_CELLS),build/kit/$(cell)__$(TYPICAL).lib) $(CHARACTERISER) $(LIMITS)
	$(CHARACTERISER) library --corners $(LIMITS) --corner $(TYPICAL) --name kit__$(TYPICAL) --out $@ $(filter %.lib,$^)

# at the slow corner the kit's own tables of the sequential cells lie 12% to 20% slower than the models give
# their layout, so signoff judges them there in a library of their own, without the median against the kit
build/kit/kit__$(SLOW).lib: $(foreach cell,$(filter-out $(KIT_SEQUENTIAL),$(KIT_CELLS)),build/kit/$(cell)__$(SLOW).lib) \
		$(CHARACTERISER) $(LIMITS)
	$(CHARACTERISER) library --corners $(LIMITS) --corner $(SLOW) --name kit__$(SLOW) --out $@ $(filter %.lib,$^)

build/kit/kit_sequential__$(SLOW).lib: $(foreach cell,$(KIT_SEQUENTIAL),build/kit/$(cell)__$(SLOW).lib) $(CHARACTERISER) $(LIMITS)
	$(CHARACTERISER) library --corners $(LIMITS) --corner $(SLOW) --name kit_sequential__$(SLOW) --out $@ $(filter %.lib,$^)

# signoff judges the kit cells' Liberty, and the medians of its reference check are printed, one line a corner
KIT_REPORT := build/signoff/kit/report.json
KIT_REFERENCE = $(MAKE) --no-print-directory kit-models && \
	signoff run signoff/kit.toml --only liberty,arcs,reference && \
	signoff run signoff/kit_sequential.toml --only liberty,arcs && \
	grep -q '"kit_median_error_' $(KIT_REPORT) && \
	grep -o '"kit_median_error_[A-Za-z0-9_]*_pct": [0-9][0-9.]*' $(KIT_REPORT) | \
	awk -F '"|: ' '{ name = $$2; sub(/^kit_median_error_/, "", name); sub(/_pct$$/, "", name); \
		kind = name; sub(/.*_/, "", kind); sub(/_[a-z]*$$/, "", name); \
		printf "kit median error at %s (%s): %.2f%%\n", name, kind, $$4 }'

# block
$(BLOCK_DIR)/$(BLOCK).v $(BLOCK_DIR)/synth.rpt &: $(BLOCK_RTL) flow/synth.tcl flow/cells.v $(BLOCK_LIBERTY)
	@mkdir -p $(@D)
	$(BLOCK_ENV) RTL='$(BLOCK_RTL)' CELL_MAP=flow/cells.v yosys -q -c flow/synth.tcl -l $(BLOCK_DIR)/synth.log >/dev/null \
		|| { tail -20 $(BLOCK_DIR)/synth.log; exit 1; }

$(BLOCK_DIR)/$(BLOCK).odb $(BLOCK_DIR)/$(BLOCK).def $(BLOCK_DIR)/route.rpt &: $(BLOCK_DIR)/$(BLOCK).v flow/block.tcl $(CELL_LEFS) tech/gasc_16t.lef
	$(BLOCK_ENV) TECH_LEF=$(TECH_LEF) SITE_LEF=tech/gasc_16t.lef CELL_LEFS='$(CELL_LEFS)' \
		openroad -exit -no_init flow/block.tcl >$(BLOCK_DIR)/route.log 2>&1 || { tail -20 $(BLOCK_DIR)/route.log; exit 1; }

$(BLOCK_DIR)/$(BLOCK).gds $(BLOCK_DIR)/merge.rpt &: $(BLOCK_DIR)/$(BLOCK).def flow/merge_gds.py $(CELL_GDS)
	$(PYTHON_EXE) flow/merge_gds.py --def $< --top $(BLOCK) --map $(LEFDEF_MAP) \
		--lef $(TECH_LEF) tech/gasc_16t.lef $(CELL_LEFS) --gds $(CELL_GDS) \
		--out $(BLOCK_DIR)/$(BLOCK).gds --report $(BLOCK_DIR)/merge.rpt

$(BLOCK_DIR)/report.txt: $(BLOCK_DIR)/synth.rpt $(BLOCK_DIR)/route.rpt $(BLOCK_DIR)/merge.rpt
	cat $^ >$@

block: $(BLOCK_DIR)/report.txt $(BLOCK_DIR)/$(BLOCK).gds
	@cat $<

# committed copies, renewed only where they differ; the models follow the layout just copied
views: layout
	@for view in $(COMMITTED_VIEWS); do cmp -s build/$$view $$view || cp -v build/$$view $$view; done
	@$(MAKE) --no-print-directory models
	@for view in $(COMMITTED_MODELS); do cmp -s build/$$view $$view || cp -v build/$$view $$view; done

check: $(CELL_GDS)
check: layout
	@$(call stage,unit tests,$(UNIT_TESTS))
	@$(call stage,characteriser tests,$(CHARACTERISER_TESTS))
	@$(call stage,truth table test,$(PYTHON_EXE) -m unittest tests/test_truth.py)
	@$(call stage,ratio test,$(PYTHON_EXE) -m unittest tests/test_ratio.py)
	@$(call stage,licon9,$(PYTHON_EXE) -m unittest tests/test_licon9.py && $(PYTHON_EXE) tests/licon9.py $(CELL_GDS))
	@$(call stage,study gate tests,$(PYTHON_EXE) -m unittest tests/test_study_report.py && PYTHON_EXE=$(PYTHON_EXE) tests/test_study.sh)
	@$(call stage,router study,PYTHON_EXE=$(PYTHON_EXE) tests/study.sh $(STUDY_CASES))
	@$(call stage,characterisation,$(MAKE) --no-print-directory models)
	@$(call stage,tgmux2 chain test,$(PYTHON_EXE) -m unittest tests/test_tgmux2_chain.py)
	@$(call stage,inv_2 energy test,$(PYTHON_EXE) -m unittest tests/test_inv_energy.py)
	@$(call stage,cfglat constraint test,$(PYTHON_EXE) -m unittest tests/test_cfglat_constraints.py)
	@$(call stage,dff bench,$(PYTHON_EXE) -m unittest tests/test_dff_bench.py tests/test_dff_pulse_load.py)
	@$(call stage,constraint step test,$(PYTHON_EXE) -m unittest tests/test_constraint_step.py)
	@$(call stage,kit reference,$(KIT_REFERENCE))
	@$(call stage,sequential kit tests,$(PYTHON_EXE) -m unittest tests/test_dfxtp_bench.py tests/test_sequential_verilog.py)
	@$(call stage,ripple test,$(MAKE) --no-print-directory $(KIT_EXTRACTED:%=build/extracted/%.spice) && $(PYTHON_EXE) -m unittest tests/test_ripple.py)
	@$(call stage,block,rm -rf $(BLOCK_DIR) && $(MAKE) --no-print-directory block)
	@$(call stage,block tests,$(PYTHON_EXE) -m unittest tests/test_block_sta.py tests/test_block_path.py tests/test_block_flow.py \
		tests/test_block_register_launch.py)
	@$(call stage,signoff,signoff run signoff/gasc.toml)
	@cat signoff/pending

clean:
	rm -rf build
