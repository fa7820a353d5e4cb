# Adsteer logic (rtl/adsteer_tx.sv): clocks and port budgets, for the stock
# OpenROAD flow (flow/config.mk) and for the judge of benches/flow.py
# (flow/judge.tcl). Pins and their clocks: docs/registers.md, "Pins of adsteer_tx".
# Times in ns, capacitances in pF (the sky130_fd_sc_hd Liberty units).

# ------------------------------------------------------------------ clocks
# clk_word 125 MHz and clk_load 250 MHz come from one source with aligned rising
# edges (docs/registers.md, "Reset and clocks"). Two plain clocks of 8 and 4 ns
# give the same edges as a generated clock (every clk_word edge is an edge of
# clk_load), and the flow's synthesis finds its period only in a literal
# `set clk_period` or `-period`.
set clk_period 8
create_clock -name clk_word -period $clk_period [get_ports clk_word]
create_clock -name clk_load -period 4 [get_ports clk_load]

# Uncertainty on both clocks, for the paths each captures (the word-to-load
# crossing is captured by clk_load): 0.2 ns for setup (the period jitter of the
# chip's clock source and the skew between the two clock ports' buffers, which the
# timer does not see), 0.05 ns for hold.
set clk_uncertainty_setup 0.2
set clk_uncertainty_hold 0.05
set_clock_uncertainty -setup $clk_uncertainty_setup [get_clocks {clk_word clk_load}]
set_clock_uncertainty -hold $clk_uncertainty_hold [get_clocks {clk_word clk_load}]

# ------------------------------------------------------------------ drivers and loads
# Every input, clocks too, is driven by a sky130_fd_sc_hd__buf_4 (drive 4): a
# buffer of the chip around the lane. Every output drives 10 fF: one gate of the
# next block plus its wire (docs/architecture.md: dutydet's `up` is one 5 fF
# gate; the trim and thermometer pins each drive a few switch gates).
set inputs_all [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs_all
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------ on-chip variation
# 5 % on-chip-variation derate, early and late, on cells and nets (no flag
# covers both): the flow repairs against the derated delays.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------ port budgets
# Budgets count from the mean clock arrival at the registers: before the tree
# is built at_mean_arrival gives `-clock CLK`, after it a -reference_pin on the
# register nearest the mean (the flow reads this file again after clock-tree
# synthesis, flow/post_cts.tcl, with ::clock_tree_built set).
source /opt/signoff/sdc.tcl
set word_clk [at_mean_arrival clk_word]
set load_clk [at_mean_arrival clk_load]

# Inputs launched by clk_word registers outside the logic: the data word from
# the system and the register bus from its master (the far end's sideband).
# -max 2.0 ns = 25 % of the 8 ns word period for the outside register's
# clock-to-Q and the route to the pins, so 6 ns stay inside; -min 0.1 ns, less
# than any sky130_fd_sc_hd flop's clock-to-Q, so hold is repaired inside.
set word_inputs [get_ports {word[*] reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$word_clk -max 2.0 $word_inputs
set_input_delay {*}$word_clk -min 0.1 $word_inputs

# dd_up, dd_up90 (the duty detectors), sd_up[*] (the slot detectors) and rst_n
# are asynchronous to every clock: the detectors enter through two clk_word
# flops, rst_n asserts the word domain's flops at once and is released through two clk_word flops (docs/registers.md). Their
# setup and recovery keep a bound of the same 2.0 ns budget against clk_word.
set async_inputs [get_ports {dd_up dd_up90 sd_up[*] rst_n}]
set_input_delay {*}$word_clk -max 2.0 $async_inputs
set_input_delay {*}$word_clk -min 0.1 $async_inputs
# Exception: no hold or removal relation exists for an input asynchronous to the
# clock; the two-flop synchronisers take the metastability, so hold and removal
# from the detectors and rst_n are not timed (setup and recovery above still are).
set_false_path -hold -from $async_inputs

# Outputs captured by clk_word registers outside the logic: the DCC trim, the
# post-tap thermometer (static between code changes, DUTY_SETTLE word clocks of
# settling), the slot detectors' chop pin (a register, as dcc_trim), the training
# status and the combinational read data of the bus.
# -max 2.0 ns = 25 % of the word period for the route and the capturing
# register's setup; -min 0.0 ns (the capturing register's hold, on the same tree).
set word_outputs [get_ports {reg_rdata[*] dcc_trim[*] sd_chop post_therm[*] train_done train_fail}]
set_output_delay {*}$word_clk -max 2.0 $word_outputs
set_output_delay {*}$word_clk -min 0.0 $word_outputs

# tx_data: the bus to the eight serialisers. Each serialiser takes d0..d3 on the
# rising edge of its ld (spice/ser4.sp, "Ports"), and the lane's ld is the
# complement of clk_load (the model harness and the logic bench drive
# ld = ~clk_load; bench lane applies the bus 2 ns after ld rises): the bus is
# captured at clk_load's falling edge, half a load period after the rising edge
# that launches tx_data (rtl/pam4_map.sv), so the budgets count from the falling
# edge (-clock_fall). In the lane ld passes the load buffer (a ckbuf, spice/lane.sp)
# and two inverters in each serialiser before it clocks the input flops, whose d
# pins the bus reaches directly: at the lane's pins the flops' setup is negative
# and their hold longer than the flops' own. benches/blocks/ser4in_tb.sp
# (schematic, the lane's ld net: load buffer, 30 fF of wire, eight ld pins)
# measured at the pins, rising / falling data:
#   corner        load buffer   setup            hold
#   tt_1v80_25C   179 ps        -220 / -180 ps   210 / 190 ps
#   ss_1v71_85C   231 ps        -290 / -230 ps   260 / 240 ps
#   ff_1v89_0C    146 ps        -180 / -150 ps   170 / 150 ps
# -max 0.3 ns: the worst setup, -0.15 ns, plus 0.45 ns for the bus's route to the
# serialiser column and the spread of the buffered ld along its 200 um, which
# the bench does not hold.
# -min -0.5 ns: the bus holds 0.5 ns after the ld pin's edge: the worst hold,
# 0.26 ns, plus 0.24 ns for the same route and spread.
set tx_setup_ns 0.3
set tx_hold_ns 0.5
set load_outputs [get_ports {tx_data[*]}]
set_output_delay {*}$load_clk -clock_fall -max $tx_setup_ns $load_outputs
set_output_delay {*}$load_clk -clock_fall -min [expr {-$tx_hold_ns}] $load_outputs
