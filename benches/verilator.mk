# The benches' Verilator builds, included by the Makefile. Each is a make target
# under build/verilator/ with its sources (and this file, which holds its
# options) as prerequisites, so make redoes a build when one of them is newer
# than the executable, and in a copy of the project (its build folder copied
# with the times kept) rebuilds only what a patched source reaches. A bench asks
# for its build with `make -s TARGET` (benches/verilated.py, which holds a lock
# file beside the builds while make runs, so that benches started side by side
# build a target once and the others wait for it); `make verilated` builds all
# four. Each build is compiled once and shared by the benches of a run: every
# figure that differs between benches (corner, codes, duty, channel, mode) is
# read at run time from the bench's own params file and plusargs; only the
# options below, which change what is compiled, make separate targets.
#
#   tb_rnm        the model's harness model/tb_rnm.sv with the RTL (+define+ADSTEER_RTL):
#                 benches lane, lane12, model, dutylane, the scripts and the tests
#   tb_rnm_play   the harness without the RTL (play mode only)
#   tb_rnm_clock  the harness's duty-loop build (-GCLOCK_PATH_ONLY=1: the clock path
#                 and the logic, no output stage, channel or far end): benches duty, dutytemp
#   logic_tb      bench logic's tb/logic_tb.sv with the RTL and the models, assertions on
#
# Verilator runs from the project root with the sources named from it, its C++
# compile one job (--build-jobs 1) with no compiler cache (OBJCACHE empty) and
# the compiler's temporary files in the build's own folder (TMPDIR); its output
# goes to build.log there. A failed build leaves no executable behind and prints
# one line. The executable is not removed before the run: when only this file
# changed and the options did not, Verilator finds the sources and its arguments
# as it recorded them, skips the build and leaves it as it was, and the touch
# marks it current. When the executable is missing (removed, or left out of a copy
# of the project), Verilator would skip all the same and write none:
# --no-skip-identical then makes it build whole.

VL_DIR := build/verilator
VL_RTL := $(addprefix rtl/,$(addsuffix .sv,prbs7 pam4_map regs train_seq adsteer_tx))
# the block models that the harness instantiates, the package first
VL_RNM := $(addprefix model/,$(addsuffix .sv,rnm_pkg ckbuf_rnm dcc_rnm dutydet_rnm \
  pulsegen_rnm ser4_rnm retime_rnm cmlmux4_rnm icell_rnm postcell_rnm term_rnm \
  channel_rnm farend_rnm bias_rnm lane_rnm))
VL_HARNESS := $(VL_RNM) model/tb_rnm.sv
# bench logic's: every model but the harness (the package first, the others in
# name order), then the bench; tests/test_verilator_build.py checks that every
# model/*.sv but the harness is listed
VL_LOGIC := $(VL_RTL) $(addprefix model/,$(addsuffix .sv,rnm_pkg bias_rnm channel_rnm \
  ckbuf_rnm ckdly_rnm cmlmux4_rnm dcc_rnm dutydet_rnm farend_rnm icell_rnm lane_rnm \
  postcell_rnm pulsegen_rnm qdet_rnm retime_rnm ser4_rnm term_rnm)) tb/logic_tb.sv
# --timescale: the RTL carries no timescale of its own
VL_FLAGS := --binary --timing -Wno-fatal -Wno-lint -Wno-style -O2 --build-jobs 1 \
  --timescale 1ps/1ps
VL_MK := benches/verilator.mk

# $(1): top module, $(2): options of this build, $(3): sources
define VL_BUILD
@mkdir -p $(@D)
@OBJCACHE= TMPDIR=$(CURDIR)/$(@D) verilator $(VL_FLAGS) $(if $(wildcard $@),,--no-skip-identical) $(2) --top-module $(1) -Mdir $(@D) \
  -o $(@F) $(3) > $(@D)/build.log 2>&1 && test -x $@ \
  || { echo "$@: verilator failed: $$( (grep '%Error' $(@D)/build.log || tail -n 3 $(@D)/build.log) | head -n 3 | tr '\n' ' ')(log $(@D)/build.log)" >&2; rm -f $@; exit 1; }
@touch $@
endef

.PHONY: verilated
verilated: $(VL_DIR)/tb_rnm/tb_rnm $(VL_DIR)/tb_rnm_play/tb_rnm $(VL_DIR)/tb_rnm_clock/tb_rnm $(VL_DIR)/logic_tb/logic_tb  ## the four Verilator builds of the benches under build/verilator, each redone when a source changes (99 to 135 CPU s each from nothing, measured here 2026-12-21)

$(VL_DIR)/tb_rnm/tb_rnm: $(VL_RTL) $(VL_HARNESS) $(VL_MK)
	$(call VL_BUILD,tb_rnm,+define+ADSTEER_RTL,$(VL_RTL) $(VL_HARNESS))

$(VL_DIR)/tb_rnm_play/tb_rnm: $(VL_HARNESS) $(VL_MK)
	$(call VL_BUILD,tb_rnm,,$(VL_HARNESS))

$(VL_DIR)/tb_rnm_clock/tb_rnm: $(VL_RTL) $(VL_HARNESS) $(VL_MK)
	$(call VL_BUILD,tb_rnm,+define+ADSTEER_RTL -GCLOCK_PATH_ONLY=1,$(VL_RTL) $(VL_HARNESS))

$(VL_DIR)/logic_tb/logic_tb: $(VL_LOGIC) $(VL_MK)
	$(call VL_BUILD,logic_tb,--assert,$(VL_LOGIC))

# the source list of a build, one name a line (tests/test_verilator_build.py)
.PHONY: vl-sources-tb_rnm vl-sources-logic_tb
vl-sources-tb_rnm:
	@printf '%s\n' $(VL_RTL) $(VL_HARNESS)
vl-sources-logic_tb:
	@printf '%s\n' $(VL_LOGIC)
