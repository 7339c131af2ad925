# Model, harness and training programs, built from source into OUT, never into the tree:
#   make -f model/Makefile OUT=folder [train PARAMS=file DRAW=d] [bench PARAMS=file]

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
RTL_DIR ?= $(ROOT)/rtl
PARAMS ?= $(ROOT)/tests/cases/lawdq_model_tt.txt
DRAW ?= 0

VERILATOR ?= verilator
CC := gcc
CXX := g++

ifeq ($(strip $(OUT)),)
$(error give the build folder: make -f model/Makefile OUT=folder)
endif
ifneq ($(filter-out $(ROOT)/build/%,$(filter $(ROOT) $(ROOT)/%,$(abspath $(OUT)))),)
$(error OUT must lie outside the source folders, under build/ or elsewhere)
endif
OUT := $(abspath $(OUT))
OBJ := $(OUT)/verilated
TOP := Vlawdq_bench_top

# packages ahead of the modules that import them
RTL_SOURCES := $(sort $(wildcard $(RTL_DIR)/*_pkg.sv)) \
               $(filter-out %_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
MODEL_SOURCES := $(addprefix $(ROOT)/model/,lawdq_params.sv lawdq_model_pkg.sv lawdq_analog.sv lawdq_bench_top.sv)
HEADERS := $(wildcard $(ROOT)/sw/*.h) $(ROOT)/model/lawdq_harness.h

# never -march=native: gcc 12 miscompiles under it on some hosts
CFLAGS := -O2 -g -std=c11 -Wall -Wextra -I$(ROOT)/model -I$(ROOT)/sw

# Unrolled, the burst planner's sampler loops inline a sample call into each of 128 copies in
# one 4 MB function. Kept as loops the model builds in half the CPU and trains no slower. The
# channel's inner loop is C in the harness, so -O1 trains as fast as -O2 and builds in a fifth
# less CPU. The Slow files only read the parameter file and set up, so they build unoptimised.
VERILATOR_OPT := -O3 --unroll-count 1
OPT_FAST := -O1
OPT_SLOW := -O0
VERILATOR_FLAGS := --cc --timing --top-module lawdq_bench_top --timescale-override 1ps/1ps $(VERILATOR_OPT) \
                   -Wno-fatal -Wno-DECLFILENAME -CFLAGS -I$(ROOT)/model -Mdir $(OBJ)
LIBS := $(OBJ)/lawdq_harness.o $(OBJ)/lib$(TOP).a $(OBJ)/libverilated.a -pthread -latomic -lm

.PHONY: all tools train bench
all: $(OUT)/lawdq_train $(OUT)/lawdq_bench

tools:
	@for tool in $(VERILATOR) $(CC) $(CXX) $(MAKE); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "lawdq build: $$tool is missing" >&2; exit 1; }; done
	@test -n "$(RTL_SOURCES)" || { echo "lawdq build: no SystemVerilog in $(RTL_DIR)" >&2; exit 1; }
	@test -f $(ROOT)/sw/lawdq_regs.h || { echo "lawdq build: sw/lawdq_regs.h is missing" >&2; exit 1; }
	@mkdir -p $(OUT)

$(OBJ)/lib$(TOP).a: $(RTL_SOURCES) $(MODEL_SOURCES) $(ROOT)/model/lawdq_harness.cpp $(ROOT)/model/lawdq_harness.h \
                     $(ROOT)/model/Makefile | tools
	rm -rf $(OBJ)
	$(VERILATOR) $(VERILATOR_FLAGS) $(RTL_SOURCES) $(MODEL_SOURCES)
	cp $(ROOT)/model/lawdq_harness.cpp $(OBJ)/
	$(MAKE) -C $(OBJ) -f $(TOP).mk CXX=$(CXX) OPT_FAST=$(OPT_FAST) OPT_SLOW=$(OPT_SLOW) \
	  lib$(TOP).a libverilated.a lawdq_harness.o

$(OUT)/%.o: $(ROOT)/sw/%.c $(HEADERS) | tools
	$(CC) $(CFLAGS) -c -o $@ $<

$(OUT)/lawdq_train $(OUT)/lawdq_bench: $(OUT)/%: $(OUT)/%.o $(OUT)/lawdq_sw.o $(OBJ)/lib$(TOP).a
	$(CXX) -o $@ $< $(OUT)/lawdq_sw.o $(LIBS)

train: $(OUT)/lawdq_train
	$(OUT)/lawdq_train $(PARAMS) $(DRAW)

bench: $(OUT)/lawdq_bench
	$(OUT)/lawdq_bench $(PARAMS)
