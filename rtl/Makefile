# lawdq logic: lint, reset test, unit and sequencer checks, replay bench, synthesis

BUILD ?= $(CURDIR)/../build/rtl
CASES := $(CURDIR)/../tests/cases

SOURCES := $(addprefix $(CURDIR)/,lawdq_pkg.sv lawdq_sync.sv lawdq_retimer.sv lawdq_gate_ctrl.sv lawdq_decide.sv \
	lawdq_edge_cnt.sv lawdq_prbs7_chk.sv lawdq_train.sv lawdq_regs.sv lawdq_top.sv)

IVERILOG := iverilog -g2012
VVP := vvp -n

# replay settings
WORDS ?= $(CASES)/replay_good.txt
SEED ?= 7f
REPLAY_ARGS ?= +seed1=35 +bl1=16

.PHONY: all lint reset units train replay replay-cases synth clean

all: lint reset units train replay-cases

$(BUILD):
	mkdir -p $@

lint:
	verilator --lint-only -Wall --top-module lawdq_top $(SOURCES)

$(BUILD)/%.vvp: tb/lawdq_%_tb.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -o $@ -s lawdq_$*_tb $(SOURCES) $<

reset: $(BUILD)/reset.vvp
	$(VVP) $<

units: $(BUILD)/units.vvp
	$(VVP) $< | tee $(BUILD)/units.log
	grep -q '^failures = 0$$' $(BUILD)/units.log

train: $(BUILD)/train.vvp
	$(VVP) $< | tee $(BUILD)/train.log
	grep -q '^failures = 0$$' $(BUILD)/train.log

replay: $(BUILD)/replay.vvp
	$(VVP) $< +words=$(WORDS) +seed=$(SEED) $(REPLAY_ARGS)

# The good case must read clean, the slipped and stale cases must count errors.
replay-cases: $(BUILD)/replay.vvp
	$(VVP) $< +words=$(CASES)/replay_good.txt +seed=7f +seed1=35 +bl1=16 > $(BUILD)/replay_good.log
	grep -q '^errors = 0$$' $(BUILD)/replay_good.log
	grep -q '^bits = 144$$' $(BUILD)/replay_good.log
	for case in odd_slip all_slip stale; do \
	    $(VVP) $< +words=$(CASES)/replay_$$case.txt +seed=7f +seed1=35 +bl1=16 > $(BUILD)/replay_$$case.log || exit 1; \
	    grep -q '^errors = [1-9]' $(BUILD)/replay_$$case.log || { echo "replay_$$case counted no errors"; exit 1; }; \
	done
	grep -H '^errors' $(BUILD)/replay_*.log

synth: | $(BUILD)
	yosys -l $(BUILD)/synth.log -p "read_slang $(SOURCES) --top lawdq_top; synth -top lawdq_top -booth; stat" > /dev/null
	grep -E '^ +[0-9]+ +(cells|.._DFF.*)$$' $(BUILD)/synth.log | tail -7

clean:
	rm -rf $(BUILD)
