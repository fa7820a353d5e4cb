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
# EXTRACTED: the output stage that benches lane, model, levels and taps take
# outside signoff. The default is its extraction, build/extracted/txout.spice,
# remade from layout/txout.tcl when the script or the schematics change (as
# signoff simulates it); EXTRACTED= (empty) runs the schematic spice/txout.sp.
EXTRACTED ?= build/extracted/txout.spice
XTX := $(if $(EXTRACTED),--extracted $(EXTRACTED))
XDEP := $(filter build/extracted/txout.spice,$(EXTRACTED))
TXOUT_SRC := layout/txout.tcl spice/txout.sp spice/cmlmux4.sp spice/icell.sp spice/postcell.sp spice/term.sp
MAGICRC = $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: help setup test unit signoff layout extract layout-png datasheet lane lane-dcc model levels taps rtl logic energy channel blocks sweep-post sweep-cross clean

help:            ## this list
	@grep -hE '^[a-z0-9-]+:.*## ' $(MAKEFILE_LIST) | sed -e 's/:.*## /\t/' | expand -t 17

setup: $(PY)     ## the Python environment (numpy, matplotlib, pytest), once

$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $(PY)

test: unit signoff   ## unit tests (generated files among them), then the layout and both `signoff run`s, whole (29 min on 8 cores in the last clean-clone run, 166 core-minutes)

unit: $(PY)      ## unit tests of the measurements, the benches' scripts and the channel, their temporary folders under build/tmp (about 8 min of one core)
	rm -rf build/tmp && mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(PY) -m pytest -q --basetemp=build/tmp/pytest tests

signoff: $(PY) layout  ## the layout, the pending list, then `signoff run` whole on signoff/txout.toml (DRC, LVS, bench rlm) and on signoff/lane.toml (lane's spec check 21 min and its faults 3 min of wall time on 8 cores in the last clean-clone run); fails if either fails
	@echo "== signoff/pending: what is not met yet =="; cat signoff/pending
	@rc=0; \
	echo "== signoff run signoff/txout.toml"; signoff run signoff/txout.toml || rc=1; \
	echo "== signoff run signoff/lane.toml"; signoff run signoff/lane.toml || rc=1; \
	exit $$rc

layout:          ## draw the output stage: Magic runs layout/txout.tcl, writes build/layout/txout.mag, its device subcells, txout.gds and the DC network txout_pi.txt (about 10 s)
	@test -f layout/txout.tcl || { echo "make layout: layout/txout.tcl is not written yet" >&2; exit 1; }
	rm -f build/layout/txout.mag
	mkdir -p build/layout && cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/txout.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log >&2; exit 1; }
	@test -s build/layout/txout.mag || { tail -20 build/layout/magic.log >&2; echo "make layout: magic wrote no build/layout/txout.mag (build/layout/magic.log)" >&2; exit 1; }
	@tail -1 build/layout/magic.log

extract: layout  ## the layout, then `signoff extract signoff/txout.toml txout`: build/extracted/txout.spice, the benches' default EXTRACTED (about 20 s)
	signoff extract signoff/txout.toml txout

build/extracted/txout.spice: $(TXOUT_SRC)
	$(MAKE) extract

datasheet: $(PY)  ## docs/datasheet.md from the last whole signoff runs (build/signoff/lane, txout), make train-channels and make ber (seconds; fails when one is missing)
	$(PY) docs/datasheet.py

layout-png: layout ## docs/layout_txout.png from build/layout/txout.gds (KLayout's Python module, under PYTHON_EXE)
	$${PYTHON_EXE:?PYTHON_EXE must name the Python that has the KLayout module} docs/plot_layout.py

.PHONY: pi ground-drop pi-magic
pi: $(PY) layout  ## the layout, then bench pi outside signoff: the drawn stage's DC network (build/layout/txout_pi.txt, the muxes' own paths included) from every layer at the technology LEF's largest resistances and licon at the tech file's high variant, with the currents of the schematic's ops at tt, ss and ff (full scale, post code 15; the muxes' slots of a held level): ground_drop_mv and em_worst_pct (average against the LEF's DC limit, rms against its rms limit) with the five worst elements, every via array over 50 % and the Magic cross-check (build/pi/run; about 90 s)
	$(PY) benches/pi.py

pi-magic: $(PY) layout  ## the Magic cross-check alone: two pieces of the drawing (unit A's common-source spine; row 0's vss rail to the left vss pin piece) through Magic's extresist and through bench pi's solver, both resistances printed; fails more than 5 % apart (build/pi/magic; seconds)
	$(PY) layout/pi_magic.py

ground-drop: pi   ## the same as pi (its ground_drop_mv line is the supply drop)

.PHONY: pdn
pdn: $(PY)       ## bench pdn at CORNER outside signoff: the lane's supply network (package 1 nH + 0.1 ohm and the lane's decoupling, spice/decap.sp) small signal, peak |Z| from 10 MHz to 4 GHz, and at 0.5 nH and 2 nH (about a second; build/pdn/CORNER)
	$(PY) benches/pdn.py --corner $(CORNER)

lane: $(PY) $(XDEP)      ## at CORNER (default typical): block simulations, training on the model, the whole transistor lane at the codes found, its far-end eye PNG (about 11 min)
	$(PY) benches/lane.py lane --corner $(CORNER) $(XTX) --plot docs/eye_$(CORNER).png

lane-dcc: $(PY) $(XDEP)  ## the whole transistor lane at CORNER with fixed codes DCC (default 16) and POST (default 12), no training (about 15 min)
	$(PY) benches/lane.py lane --corner $(CORNER) --dcc $(DCC) --post $(POST) $(XTX) \
	  --dir build/lane-dcc/$(CORNER)_dcc$(DCC)_post$(POST)$(if $(EXTRACTED),_extracted)

.PHONY: dutylane
DUTY ?= 55
dutylane: $(PY) $(XDEP)  ## bench dutylane at CORNER with DUTY (45 or 55, default 55) % injected on the 1 GHz phases: block simulations, training on the model, the whole transistor lane at the codes found (about 18 min); build/dutylane/CORNER_dutyDUTY
	@case "$(DUTY)" in 45|55) ;; *) echo "make dutylane: DUTY must be 45 or 55, not '$(DUTY)'" >&2; exit 1;; esac
	$(PY) benches/lane.py dutylane --corner $(CORNER) --duty $(DUTY) $(XTX)

.PHONY: dutytemp
dutytemp: $(PY) $(XDEP)  ## bench dutytemp at CORNER: the duty loop trained on the model at the corner's temperature with 50 % injected, then at 0 C and 85 C 20 000 word clocks of mission mode on the model and the transistor clock path at the code held; build/dutytemp/CORNER
	$(PY) benches/lane.py dutytemp --corner $(CORNER) $(XTX)

.PHONY: duty-cross
DUTY_CROSS := ss_1v71_85C:0 ff_1v89_0C:85
duty-cross: $(PY) ## bench duty (schematic, no mismatch samples) at ss devices 1.71 V 0 C and ff devices 1.89 V 85 C (each corner's own resistors and capacitors, at that temperature), 45 and 55 % injected: four runs one after another, each in build/duty-cross/CORNER_tTEMP_dutyD, then a table of corrected_pct, dcc_code and duty_loop_done (fails when a run left one of them out; about 40 min of one core)
	@set -e; mkdir -p build/duty-cross; for ct in $(DUTY_CROSS); do c=$${ct%%:*}; t=$${ct##*:}; for d in 45 55; do \
	  echo "== bench duty at $$c, $$t C, $$d % injected"; \
	  signoff sim signoff/lane.toml duty --corner $$c --at duty_in_pct=$$d --at temp=$$t \
	    --schematic --samples 0 --out build/duty-cross/$${c}_t$${t}_duty$$d \
	    > build/duty-cross/$${c}_t$${t}_duty$$d.log 2>&1 \
	    || echo "   signoff sim exited $$? (a row outside its limits, or a failed run: the table says which)"; \
	done; done
	$(PY) benches/duty_cross_table.py build/duty-cross

.PHONY: serpath
serpath: $(PY)   ## serpath_tb at CORNER (one ser4 into four retimers on the lane's clock buffers and DCCs at CODE, default 16; schematics): the retimers' setup and hold limits that the README sets beside bench dutylane's margins (45 to 50 min of one core); build/serpath/CORNER
	$(PY) benches/serpath.py --corner $(CORNER) $(if $(CODE),--code $(CODE))

model: $(PY) $(XDEP)     ## bench model at CORNER: block simulations, then the logic trains on the model on the nominal, the closed and the 12 dB channel (a few minutes)
	$(PY) benches/lane.py model --corner $(CORNER) $(XTX)

.PHONY: ber
ber: $(PY) $(XDEP)       ## BER ESTIMATE from the model with the noise (.noise of the output stage) and jitter (clock path; supply noise: bench lane's ripple at each corner from the last whole signoff run, build/signoff/lane, which must exist) it assumes, tt, ss, ff one after another; docs/bathtub.png (about 9 min)
	$(PY) benches/ber.py $(XTX) --plot docs/bathtub.png

sweep-post: $(PY) ## far-end eye at every post-tap code 0..15, output stage with its front end stood in, at CORNER (16 runs; not timed in this tree)
	@set -e; for c in $$(seq 0 15); do echo "== post-tap code $$c"; \
	  $(PY) benches/lane.py lane --frontend-standin --corner $(CORNER) --dcc 16 --post $$c \
	    --dir build/sweep-post/$(CORNER)/post$$c | grep -E '^(eye_height_mv|eye_width_ui|prbs_errors) '; done

levels: $(PY) $(XDEP)    ## bench levels (RLM at the pad, post tap off) at CORNER, outside signoff (under a minute)
	$(PY) benches/txout_bench.py levels --corner $(CORNER) $(XTX)

taps: $(PY) $(XDEP)      ## bench taps (de-emphasis at every post-tap code) at CORNER, outside signoff (about a minute)
	$(PY) benches/txout_bench.py taps --corner $(CORNER) $(XTX)

rtl: $(PY)       ## the logic: Verilator lint and unit checks in Icarus, then the Icarus reset test (seconds)
	$(PY) -m pytest -q tests/test_rtl.py
	tb/reset_tb.sh

sweep-cross: $(PY) ## cmlmux4 swing against the icell's 99 % steering step at the three corners and four cross corners; fails under 60 mV (about two minutes)
	$(PY) benches/crosscorner.py

logic: $(PY)     ## bench logic: the self-checking logic bench on the model (Verilator) and the Icarus reset test (about 6 CPU minutes: 352 s user in a run of this tree)
	$(PY) benches/logic.py

.PHONY: flow
flow: $(PY)      ## bench flow alone: the logic through the stock OpenROAD flow (sky130hd, one CPU), judged at the slow and fast Liberty corners on its extracted wires (SPEF read back) with the 5 % derate, and its power (build/flow/work; about 5 min, one core)
	$(PY) benches/flow.py

energy: $(PY)    ## the energy budget block by block at CORNER, beside bench lane's figure (about 1 min)
	$(PY) model/energy.py --corner $(CORNER)

channel: $(PY)   ## regenerate benches/channel/channel.sp and docs/channel_loss.png (under a minute)
	$(PY) benches/channel/channel_gen.py
	$(PY) benches/channel/plot_channel.py

blocks: $(PY)    ## every block bench at CORNER, one after another (half an hour or more)
	@set -e; for d in benches/blocks/*_tb.sp; do echo "== $$d"; \
	  $(PY) benches/run_block.py $$d $(CORNER); done

.PHONY: train-channels lane-channel lane12
CHANNEL ?= 4db
train-channels: $(PY) $(XDEP) ## the channel family written and checked (build/channels), then at each corner the model's block simulations and the logic trains on the model on each channel; build/train_channels/table.md, docs/training_channels_tt.png (about 6 min, one core)
	$(PY) benches/channel/channel_family.py --dir build/channels
	@rc=0; for c in $(CORNERS); do echo "== $$c"; \
	  $(PY) benches/train_channels.py --corner $$c $(XTX) || rc=1; done; \
	$(PY) benches/train_channels.py table || rc=1; \
	$(PY) benches/train_channels.py plot || rc=1; exit $$rc

lane-channel: $(PY) $(XDEP) ## the whole transistor lane at CORNER on family channel CHANNEL (default 4db; 12db is make lane12) at the codes the logic finds on the model there, its far-end eye PNG (about 16 min, one core)
	@test "$(CHANNEL)" != 12db || { echo "make lane-channel: the 12 dB channel is bench lane12's: make lane12" >&2; exit 1; }
	$(PY) benches/lane.py lane --corner $(CORNER) --channel $(CHANNEL) $(XTX) \
	  --dir build/lane-channel/$(CORNER)_$(CHANNEL)$(if $(EXTRACTED),_extracted) \
	  --plot docs/eye_$(CORNER)_$(CHANNEL).png

lane12: $(PY) $(XDEP)    ## bench lane12 at CORNER outside signoff: block simulations, training on the model on the 12 dB channel, the whole transistor lane on it at the codes found, its far-end eye PNG (about 8 to 11 min, one core); build/lane12/CORNER
	$(PY) benches/lane.py lane12 --corner $(CORNER) $(XTX) --plot docs/eye_$(CORNER)_12db.png

.PHONY: pulse-channel
pulse-channel: $(PY) $(XDEP) ## bench pulse: the single-symbol response (main, first pre and post cursors, peak-distortion eye) of the whole transistor lane and of the model at CORNER on family channel CHANNEL at DCC and POST (two 36 ns lane decks, about 5 min of one core each at tt, then the model's block simulations); build/pulse/CORNER_CHANNEL_dccDCC_postPOST
	$(PY) benches/lane.py pulse --corner $(CORNER) --channel $(CHANNEL) --dcc $(DCC) --post $(POST) $(XTX)

clean:           ## remove build/
	rm -rf build

# The benches' Verilator builds under build/verilator (make verilated; each bench
# asks for its own through benches/verilated.py). Included last, so that the
# first target above stays the default.
include benches/verilator.mk
