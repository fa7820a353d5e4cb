# Adsteer PAM4 transmitter lane: every step of the project.
# `make help` lists the targets. The two commands of the README are `make lane`
# (runs the lane at the typical corner and draws its far-end eye) and
# `make test` (the unit tests and the whole sign-off); each sets up the Python
# environment it needs on first use.

SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= tt_1v80_25C
CORNERS := tt_1v80_25C ss_1v71_85C ff_1v89_0C
DCC ?= 16
POST ?= 12

.PHONY: help setup test unit signoff lane lane-dcc model levels taps rtl logic energy channel blocks sweep-post sweep-cross clean

help:            ## this list
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -e 's/:.*## /\t/' | expand -t 17

setup: $(PY)     ## the Python environment (numpy, matplotlib, pytest), once

$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $(PY)

test: unit signoff   ## unit tests (generated files among them), then `signoff run` whole (about 23 min on 8 cores)

unit: $(PY)      ## unit tests of the measurements, the bench script and the channel (under a minute)
	$(PY) -m pytest -q tests

signoff: $(PY)   ## the pending list, then `signoff run signoff/lane.toml`, whole (about 22 min on 8 cores)
	@echo "== signoff/pending: what is not met yet =="; cat signoff/pending
	signoff run signoff/lane.toml

lane: $(PY)      ## at CORNER (default typical): block simulations, training on the model, the whole transistor lane at the codes found, its far-end eye PNG (about 17 min)
	$(PY) benches/lane.py lane --corner $(CORNER) --plot docs/eye_$(CORNER).png

lane-dcc: $(PY)  ## the whole transistor lane at CORNER with fixed codes DCC (default 16) and POST (default 12), no training (about 15 min)
	$(PY) benches/lane.py lane --corner $(CORNER) --dcc $(DCC) --post $(POST) \
	  --dir build/lane-dcc/$(CORNER)_dcc$(DCC)_post$(POST)

model: $(PY)     ## bench model at CORNER: block simulations, then the logic trains on the model (a few minutes)
	$(PY) benches/lane.py model --corner $(CORNER)

sweep-post: $(PY) ## far-end eye at every post-tap code 0..15, output stage with its front end stood in, at CORNER (16 runs; not timed in this tree)
	@set -e; for c in $$(seq 0 15); do echo "== post-tap code $$c"; \
	  $(PY) benches/lane.py lane --frontend-standin --corner $(CORNER) --dcc 16 --post $$c \
	    --dir build/sweep-post/$(CORNER)/post$$c | grep -E '^(eye_height_mv|eye_width_ui|prbs_errors) '; done

levels: $(PY)    ## bench levels (RLM at the pad, post tap off) at CORNER, outside signoff (under a minute)
	$(PY) benches/txout_bench.py levels --corner $(CORNER)

taps: $(PY)      ## bench taps (de-emphasis at every post-tap code) at CORNER, outside signoff (about a minute)
	$(PY) benches/txout_bench.py taps --corner $(CORNER)

rtl: $(PY)       ## the logic: Verilator lint and unit checks in Icarus, then the Icarus reset test (seconds)
	$(PY) -m pytest -q tests/test_rtl.py
	tb/reset_tb.sh

sweep-cross: $(PY) ## cmlmux4 swing against the icell's 99 % steering step, three corners and two cross corners (about a minute)
	$(PY) benches/crosscorner.py

logic: $(PY)     ## bench logic: the self-checking logic bench on the model (Verilator) and the Icarus reset test (about a CPU minute)
	$(PY) benches/logic.py

energy: $(PY)    ## the energy budget block by block at CORNER, beside bench lane's figure (about 1 min)
	$(PY) model/energy.py --corner $(CORNER)

channel: $(PY)   ## regenerate benches/channel/channel.sp and docs/channel_loss.png (under a minute)
	$(PY) benches/channel/channel_gen.py
	$(PY) benches/channel/plot_channel.py

blocks: $(PY)    ## every block bench at CORNER, one after another (half an hour or more)
	@set -e; for d in benches/blocks/*_tb.sp; do echo "== $$d"; \
	  $(PY) benches/run_block.py $$d $(CORNER); done

clean:           ## remove build/
	rm -rf build
