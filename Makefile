CELLS := gasc_inv_2 gasc_tap gasc_fill_1
STUDY_CASES := $(sort $(basename $(notdir $(wildcard tests/cases/*.stick))))

CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
KIT := sky130
RULES := tech/sky130.rules
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

GENERATOR := build/bin/gasc_gen
UNIT_TESTS := build/bin/gasc_tests

SOURCES := $(wildcard src/gen/*.cpp)
TEST_SOURCES := $(wildcard tests/unit/*.cpp)
GENERATOR_OBJECTS := $(SOURCES:%.cpp=build/obj/%.o)
TEST_OBJECTS := $(TEST_SOURCES:%.cpp=build/obj/%.o) $(filter-out build/obj/src/gen/main.o,$(GENERATOR_OBJECTS))

CELL_VIEWS := $(foreach cell,$(CELLS),$(addprefix build/cells/$(cell)/$(cell),.mag .cdl .lef))
SITE_LEF := build/tech/gasc_16t.lef
CELL_GDS := $(CELLS:%=build/gds/%.gds)
COMMITTED_VIEWS := $(patsubst build/%,%,$(CELL_VIEWS) $(SITE_LEF))


# stage NAME,COMMAND runs COMMAND and prints its wall time as minutes:seconds
stage = start=$$(date +%s); $(2); status=$$?; \
	elapsed=$$(($$(date +%s) - start)); \
	printf '== %s: %d:%02d\n' '$(1)' $$((elapsed / 60)) $$((elapsed % 60)); \
	exit $$status

.PHONY: all views check clean
.DELETE_ON_ERROR:
.SUFFIXES:

all: $(GENERATOR) $(UNIT_TESTS) $(CELL_VIEWS) $(SITE_LEF)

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

-include $(GENERATOR_OBJECTS:.o=.d) $(TEST_OBJECTS:.o=.d)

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

# committed copies, renewed only where they differ
views: all
	@for view in $(COMMITTED_VIEWS); do cmp -s build/$$view $$view || cp -v build/$$view $$view; done

check: $(CELL_GDS)
check: all
	@$(call stage,unit tests,$(UNIT_TESTS))
	@$(call stage,licon9,$(PYTHON_EXE) -m unittest tests/test_licon9.py && $(PYTHON_EXE) tests/licon9.py $(CELL_GDS))
	@$(call stage,study gate tests,$(PYTHON_EXE) -m unittest tests/test_study_report.py && PYTHON_EXE=$(PYTHON_EXE) tests/test_study.sh)
	@$(call stage,router study,PYTHON_EXE=$(PYTHON_EXE) tests/study.sh $(STUDY_CASES))
	@$(call stage,signoff,signoff run signoff/gasc.toml)
	@cat signoff/pending

clean:
	rm -rf build
