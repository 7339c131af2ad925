# lawdq build, lane and test targets

PYTHON_BOOT ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff
CONFIG := signoff/lawdq.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BLOCK_BENCHES := channel dly sampler qdly edge

CORNERS := tt ss_hot ss_cold ff_hot ff_cold
EXTRA := benches/extra.toml

.PHONY: all venv channel lane blocks extra pytest signoff test plots clean

all: test

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# The committed channel netlist must be what its generator writes now.
channel: venv
	mkdir -p build/channel
	$(PYTHON) channel/gen_channel.py --out build/channel/lawdq_channel.sp
	diff -u channel/lawdq_channel.sp build/channel/lawdq_channel.sp

blocks: venv
	for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

lane: channel blocks
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# Longer block benches with no locked row, at every corner; their figures go into the datasheet.
extra: venv
	for bench in rx capture; do for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(EXTRA) $$bench --corner $$corner || exit 1; done; done

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	$(SIGNOFF) run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: channel pytest signoff

LANE_RUN := build/signoff/lawdq.sim.lane/spec/lane/tt

plots: venv
	$(PYTHON) channel/gen_channel.py --plot doc/channel_loss.png
	$(PYTHON) -m lawdq.plots $(LANE_RUN) --eye doc/lane_eye_tt.png --training doc/training_trace_tt.png

clean:
	rm -rf build
