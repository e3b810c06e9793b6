#------------------------------------------------------------------------------
# Makefile  Loop model, its programs and unit tests
#------------------------------------------------------------------------------

ROOT      := $(abspath $(CURDIR)/..)
BUILD     := $(ROOT)/build/model
VDIR      := $(BUILD)/verilated
OBJDIR    := $(BUILD)/obj

RTL       ?= $(sort $(wildcard $(ROOT)/rtl/*.sv))
VERILATOR ?= verilator
VROOT     := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

CXX       := g++
CXXFLAGS  := -O2 -std=c++17 -Wall -Wextra -MMD -MP
INCLUDES  := -Isrc -isystem $(VDIR) -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd
LDLIBS    := -pthread

SOURCES   := $(sort $(wildcard src/*.cpp))
OBJECTS   := $(patsubst src/%.cpp,$(OBJDIR)/src/%.o,$(SOURCES))
APPS      := $(patsubst app/%.cpp,$(BUILD)/%,$(sort $(wildcard app/*.cpp)))
TESTS     := $(patsubst tests/%.cpp,$(BUILD)/%,$(sort $(wildcard tests/test_*.cpp)))

LIBMODEL  := $(BUILD)/libcriquad_model.a
VSTAMP    := $(VDIR)/.built
VLIBS     := $(VDIR)/libVcriquad_ctrl.a $(VDIR)/libverilated.a

.PHONY: all test clean

all: $(APPS) $(TESTS)

#------------------------------------------------------------------------------
# Verilated controller
#------------------------------------------------------------------------------

$(VSTAMP): $(RTL)
	@test -n "$(RTL)" || { echo "no RTL sources in $(ROOT)/rtl" >&2; exit 1; }
	rm -rf $(VDIR)
	mkdir -p $(VDIR)
	$(VERILATOR) --cc --no-timing -Wno-fatal --top-module criquad_ctrl --Mdir $(VDIR) $(RTL)
	$(MAKE) -s -C $(VDIR) -f Vcriquad_ctrl.mk CXX=$(CXX) \
	  OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 CFG_CXXFLAGS_STD=-std=c++17
	touch $@

$(VLIBS): $(VSTAMP)

#------------------------------------------------------------------------------
# Library, programs and tests
#------------------------------------------------------------------------------

$(OBJDIR)/%.o: %.cpp $(VSTAMP)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c $< -o $@

$(LIBMODEL): $(OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/%: $(OBJDIR)/app/%.o $(LIBMODEL) $(VSTAMP)
	$(CXX) -o $@ $< $(LIBMODEL) $(VLIBS) $(LDLIBS)

$(BUILD)/test_%: $(OBJDIR)/tests/test_%.o $(LIBMODEL) $(VSTAMP)
	$(CXX) -o $@ $< $(LIBMODEL) $(VLIBS) $(LDLIBS)

test: $(TESTS)
	@failed=0; for program in $(TESTS); do \
	  echo "== $$(basename $$program)"; \
	  (cd $(ROOT) && $$program) || { echo "FAILED $$(basename $$program)"; failed=1; }; \
	done; exit $$failed

clean:
	rm -rf $(BUILD)

-include $(OBJECTS:.o=.d) $(wildcard $(OBJDIR)/app/*.d $(OBJDIR)/tests/*.d)
