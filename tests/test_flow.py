"""Bench flow's parsing and judging (benches/flow.py) on known-answer report snippets
typed into tests/cases/flow/, and the flow's configuration files."""
import os
import re
import shutil
import subprocess

import pytest

import flow

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")


def _case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def _sessions():
    return {tag: flow.parse_figures(_case("judge_%s.log" % tag), flow.TIMING_NAMES)
            for tag in ("slow", "fast")}


# ---- name = number lines ----------------------------------------------------------------
def test_figures_known_answer():
    fig = flow.parse_figures(_case("judge_slow.log"), flow.TIMING_NAMES)
    assert fig["setup_slack_ns"] == pytest.approx(0.912)
    assert fig["hold_slack_ns"] == pytest.approx(0.271)
    assert fig["unrouted_nets"] == 0
    assert fig["cell_count"] == 1985
    assert fig["derate_early_pct"] == pytest.approx(4.999998)
    # setup_slack_readback_ns starts with setup_slack but is its own name
    assert "setup_slack_readback_ns" not in fig


@pytest.mark.parametrize("case", ["judge_garbled.log", "judge_missing.log", "judge_nan.log"])
def test_figures_bad_input_fails(case):
    with pytest.raises(flow.FlowBenchError):
        flow.parse_figures(_case(case), flow.TIMING_NAMES)


def test_figures_twice_fails():
    text = _case("judge_slow.log") + "hold_slack_ns = 0.3\n"
    with pytest.raises(flow.FlowBenchError):
        flow.parse_figures(text, flow.TIMING_NAMES)


def test_figures_empty_fails():
    with pytest.raises(flow.FlowBenchError):
        flow.parse_figures("", flow.TIMING_NAMES)


# ---- route DRC --------------------------------------------------------------------------
def test_drc_markers_known_answer():
    assert flow.count_drc_markers(_case("drc_two.rpt")) == 2
    assert flow.count_drc_markers(_case("drc_empty.rpt")) == 0


def test_drc_garbled_fails():
    with pytest.raises(flow.FlowBenchError):
        flow.count_drc_markers(_case("drc_garbled.rpt"))
    with pytest.raises(flow.FlowBenchError):
        flow.count_drc_markers("no violation here\n")


# ---- power ------------------------------------------------------------------------------
def test_power_known_answer():
    assert flow.parse_power_total_w(_case("power_tt.rpt")) == pytest.approx(5.00e-3)


@pytest.mark.parametrize("case", ["power_garbled.rpt", "power_sum_wrong.rpt",
                                  "power_no_total.rpt"])
def test_power_bad_input_fails(case):
    with pytest.raises(flow.FlowBenchError):
        flow.parse_power_total_w(_case(case))


# ---- the judge --------------------------------------------------------------------------
def test_judge_known_answer():
    fig = flow.judge(_sessions(), {"slow": 0, "fast": 0}, {"slow": 0, "fast": 0}, 5.0e-3)
    assert fig["route_violations"] == 0
    assert fig["setup_slack_slow_ns"] == pytest.approx(0.912)
    assert fig["hold_slack_slow_ns"] == pytest.approx(0.271)
    assert fig["setup_slack_fast_ns"] == pytest.approx(2.680)
    assert fig["hold_slack_fast_ns"] == pytest.approx(0.130)
    assert fig["derate_pct"] == pytest.approx(5.0)
    assert fig["logic_power_mw"] == pytest.approx(5.0)
    assert fig["cell_count"] == 1985
    text = flow.format_figures(fig)
    names = [ln.split(" = ")[0] for ln in text.splitlines()]
    for row in ("route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                "setup_slack_fast_ns", "hold_slack_fast_ns", "derate_pct",
                "unannotated_drivers", "logic_power_mw"):
        assert names.count(row) == 1


def test_judge_picks_the_worst_in_both_orders():
    s = _sessions()
    # DRC markers: the larger count, whichever session has it; unrouted nets add
    assert flow.judge(s, {"slow": 3, "fast": 1}, {"slow": 0, "fast": 0}, 1e-3)["route_violations"] == 3
    assert flow.judge(s, {"slow": 1, "fast": 3}, {"slow": 0, "fast": 0}, 1e-3)["route_violations"] == 3
    for a, b in ((4.0, 5.0), (5.0, 4.0)):
        s["slow"]["derate_late_pct"], s["fast"]["derate_early_pct"] = a, b
        assert flow.judge(s, {"slow": 0, "fast": 0}, {"slow": 0, "fast": 0}, 1e-3)["derate_pct"] == pytest.approx(4.0)
    s = _sessions()
    s["slow"]["unrouted_nets"] = s["fast"]["unrouted_nets"] = 2
    assert flow.judge(s, {"slow": 0, "fast": 0}, {"slow": 0, "fast": 0}, 1e-3)["route_violations"] == 2
    assert flow.worst([0.3, -0.1], "min") == -0.1
    assert flow.worst([-0.1, 0.3], "min") == -0.1
    assert flow.worst([2, 7], "max") == 7 and flow.worst([7, 2], "max") == 7


def test_judge_missing_or_inconsistent_fails():
    s = _sessions()
    with pytest.raises(flow.FlowBenchError):
        flow.judge({"slow": s["slow"]}, {"slow": 0, "fast": 0}, {"slow": 0, "fast": 0}, 1e-3)
    with pytest.raises(flow.FlowBenchError):
        flow.judge(s, {"slow": 0}, {"slow": 0, "fast": 0}, 1e-3)
    with pytest.raises(flow.FlowBenchError):
        flow.judge(s, {"slow": 0, "fast": 0}, {"slow": 0, "fast": 0}, 0.0)
    s["fast"]["cell_count"] += 1
    with pytest.raises(flow.FlowBenchError):
        flow.judge(s, {"slow": 0, "fast": 0}, {"slow": 0, "fast": 0}, 1e-3)
    with pytest.raises(flow.FlowBenchError):
        flow.worst([], "min")


# ---- the flow's files -------------------------------------------------------------------
def _config():
    with open(os.path.join(ROOT, "flow", "config.mk")) as fh:
        return fh.read()


def test_config_deviations():
    text = _config()
    assigned = dict(re.findall(r"^export\s+(\w+)\s*:?=\s*(.*)$", text, re.M))
    assert assigned["DESIGN_NAME"] == "adsteer_tx"
    assert assigned["PLATFORM"] == "sky130hd"
    assert assigned["CORNERS"].split() == ["slow", "fast"]
    assert assigned["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert assigned["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
    assert assigned["NUM_CORES"] == "1"
    assert float(assigned["HOLD_SLACK_MARGIN"]) > 0
    # every export has its reason in a comment right above it (or above its group)
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.startswith("export "):
            j = i - 1
            while j >= 0 and lines[j].startswith("export "):
                j -= 1
            assert j >= 0 and lines[j].startswith("#"), line
    for name in ("prbs7", "pam4_map", "regs", "train_seq", "adsteer_tx"):
        assert os.path.isfile(os.path.join(ROOT, "rtl", name + ".sv"))
        assert "rtl/%s.sv" % name in text


def test_config_route_cost_settings():
    assigned = dict(re.findall(r"^export\s+(\w+)\s*:?=\s*(.*)$", _config(), re.M))
    # detailed route reuses global route's access points and keeps the flow's
    # own iteration limit (a route cut short is not a cheaper route)
    args = assigned["DETAILED_ROUTE_ARGS"].split()
    assert "-no_pin_access" in args
    assert args[args.index("-droute_end_iter") + 1] == "$(DETAILED_ROUTE_END_ITERATION)"
    # the global-route hook exists and sets what the config's comment says
    hook = assigned["PRE_GLOBAL_ROUTE_TCL"].replace("$(FLOW_DIR)", os.path.join(ROOT, "flow"))
    with open(hook) as fh:
        tcl = fh.read()
    assert re.search(r"^set ::adsteer_min_access_points 1$", tcl, re.M)
    assert re.search(r"^set_global_routing_layer_adjustment met1 0\.85$", tcl, re.M)
    assert "rename pin_access adsteer_stock_pin_access" in tcl


def test_flow_target_is_the_final_report(tmp_path):
    # the stage that writes 6_final.odb, in the folder the judge reads it from
    target = flow.final_report_target(str(tmp_path))
    assert target == os.path.join(str(tmp_path), "logs", "sky130hd", "adsteer_tx", "base",
                                  "6_report.log")


def test_sdc_periods_and_ports():
    with open(os.path.join(ROOT, "flow", "adsteer_tx.sdc")) as fh:
        sdc = fh.read()
    # the flow's synthesis takes the first `set clk_period` or literal -period
    first = re.search(r"^set\s+clk_period\s+(\S+)|-period\s+(\d\S*)", sdc, re.M)
    assert first and float(first.group(1) or first.group(2)) == 8
    assert re.search(r"create_clock -name clk_word -period \$clk_period \[get_ports clk_word\]", sdc)
    assert re.search(r"create_clock -name clk_load -period 4 \[get_ports clk_load\]", sdc)
    assert "set_timing_derate -early 0.95" in sdc and "set_timing_derate -late 1.05" in sdc
    # every non-clock port of adsteer_tx has a budget
    with open(os.path.join(ROOT, "rtl", "adsteer_tx.sv")) as fh:
        rtl = fh.read()
    ports = re.findall(r"^\s*(?:input|output)\s+logic\s+(?:\[[^\]]+\]\s*)?(\w+)", rtl, re.M)
    assert len(ports) == 14
    for port in ports:
        if port.startswith("clk_"):
            continue
        assert re.search(r"\b%s\b" % re.escape(port), sdc), port


def test_sdc_serialiser_edge_and_uncertainty():
    with open(os.path.join(ROOT, "flow", "adsteer_tx.sdc")) as fh:
        sdc = fh.read()
    # the serialisers load tx_data on ld = ~clk_load: both budgets on the falling edge
    delays = re.findall(r"^set_output_delay .*\$load_outputs$", sdc, re.M)
    assert len(delays) == 2 and all("-clock_fall" in d for d in delays)
    assert "$load_clk" in delays[0] and "-max $tx_setup_ns" in delays[0]
    assert "-min [expr {-$tx_hold_ns}]" in delays[1]
    # every other output and input counts from a rising edge
    for line in re.findall(r"^set_(?:input|output)_delay .*$", sdc, re.M):
        if "$load_outputs" not in line:
            assert "-clock_fall" not in line, line
    # uncertainty on both clocks, setup and hold
    for side in ("setup", "hold"):
        m = re.search(r"^set_clock_uncertainty -%s \$clk_uncertainty_%s "
                      r"\[get_clocks \{clk_word clk_load\}\]$" % (side, side), sdc, re.M)
        assert m, side
    values = dict(re.findall(r"^set (clk_uncertainty_\w+|tx_\w+_ns) (\S+)$", sdc, re.M))
    assert float(values["clk_uncertainty_setup"]) > float(values["clk_uncertainty_hold"]) > 0
    assert float(values["tx_setup_ns"]) > 0 and float(values["tx_hold_ns"]) > 0


def test_missing_tools_fail(tmp_path, monkeypatch):
    # no 6_final.odb in the work folder: the judge refuses before any session
    with pytest.raises(flow.FlowBenchError):
        flow.main(["--judge-only", "--work", str(tmp_path)])
    # the flow's home unset: the flow cannot run
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowBenchError):
        flow.run_flow(str(tmp_path), str(tmp_path / "flow.log"))
    # no openroad on PATH: a judge session cannot run
    odb = tmp_path / "6_final.odb"
    odb.write_text("")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(flow.FlowBenchError):
        flow.run_session("slow", str(odb), str(tmp_path))


def test_detail_route_hook_computes_pin_access_after_an_antenna_repair(tmp_path):
    """The detailed-route hook leaves the first detailed_route as the config gives it
    (global route's access points) and makes every later one, after the antenna
    repair inserted diodes, compute the access points again, one a pin."""
    assigned = dict(re.findall(r"^export\s+(\w+)\s*:?=\s*(.*)$", _config(), re.M))
    hook = assigned["PRE_DETAIL_ROUTE_TCL"].replace("$(FLOW_DIR)", os.path.join(ROOT, "flow"))
    assert os.path.isfile(hook)
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH: the hook's test needs it"
    script = tmp_path / "stub.tcl"
    script.write_text('proc detailed_route {args} { puts "STOCK $args" }\n'
                      f'source {{{hook}}}\n'
                      'detailed_route -droute_end_iter 64 -verbose 1 -no_pin_access\n'
                      'detailed_route -droute_end_iter 64 -verbose 1 -no_pin_access\n'
                      'detailed_route -droute_end_iter 64 -verbose 1 -no_pin_access\n')
    p = subprocess.run([tclsh, str(script)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    calls = [ln.split()[1:] for ln in p.stdout.splitlines() if ln.startswith("STOCK")]
    assert calls[0] == ["-droute_end_iter", "64", "-verbose", "1", "-no_pin_access"]
    for later in calls[1:]:
        assert "-no_pin_access" not in later
        assert later[later.index("-min_access_points") + 1] == "1"
        assert later[:4] == ["-droute_end_iter", "64", "-verbose", "1"]
    assert len(calls) == 3


# ---- no path, unconstrained -------------------------------------------------------------
def test_no_path_slack_fails():
    # OpenSTA's worst_slack with no path: 1e30 s, printed in ns
    s = _sessions()
    assert flow.check_slack("setup", 0.912) == pytest.approx(0.912)
    assert flow.check_slack("setup", -3.5) == pytest.approx(-3.5)
    for bad in (1.0000000433293989e+39, -1.0000000433293989e+39, 1e30, float("inf")):
        with pytest.raises(flow.FlowBenchError):
            flow.check_slack("setup", bad)
    for tag, name in (("slow", "setup_slack_ns"), ("fast", "hold_slack_ns")):
        s = _sessions()
        s[tag][name] = 1.0000000433293989e+39
        with pytest.raises(flow.FlowBenchError):
            flow.judge(s, {"slow": 0, "fast": 0}, {"slow": 0, "fast": 0}, 1e-3)
    # the judge's own line for it parses as a number; "INF" is no number
    text = _case("judge_slow.log").replace("setup_slack_ns = 0.912",
                                          "setup_slack_ns = 1.0000000433293989e+39")
    fig = flow.parse_figures(text, flow.TIMING_NAMES)
    with pytest.raises(flow.FlowBenchError):
        flow.check_slack("setup_slack_ns", fig["setup_slack_ns"])
    with pytest.raises(flow.FlowBenchError):
        flow.parse_figures(_case("judge_slow.log").replace("= 0.912", "= INF", 1),
                           flow.TIMING_NAMES)


def test_path_report_known_answer():
    # a routed path to tx_data[1] against clk_load's falling edge, as the judge writes it
    text = _case("path_tx_setup.rpt")
    flow.check_path_report(text, "tx setup")
    assert flow.report_slack(text) == pytest.approx(-0.149)
    assert flow.report_slack(_case("path_hold.rpt")) == pytest.approx(2.430)


@pytest.mark.parametrize("case", ["path_none.rpt", "path_unconstrained.rpt", "path_garbled.rpt"])
def test_path_report_bad_fails(case):
    with pytest.raises(flow.FlowBenchError):
        flow.check_path_report(_case(case), case)
    with pytest.raises(flow.FlowBenchError):
        flow.check_path_report("", "empty")


def test_unconstrained_endpoints():
    assert flow.count_unconstrained("") == 0
    assert flow.count_unconstrained(_case("unconstrained_two.rpt")) == 2
    assert flow.count_unconstrained("Warning: There is 1 unconstrained endpoint.\n  tx_data[0]\n") == 1
    for bad in ("unconstrained_garbled.rpt", "unconstrained_mismatch.rpt"):
        with pytest.raises(flow.FlowBenchError):
            flow.count_unconstrained(_case(bad))


# ---- parasitic annotation ---------------------------------------------------------------
def test_unannotated_known_answer():
    # typed: three unannotated drivers with loads, two without (a clock-tree dummy
    # load, a tie cell's unused output), two partially annotated with loads
    counted, left = flow.count_unannotated(_case("annotation_loaded.rpt"),
                                           _case("drivers_loaded.txt"))
    assert (counted, left) == (5, 2)
    # the signed-off tree's layout with the SPEF read back (slow, max rules): 47
    # listed, the outputs of 38 clock-tree dummy loads, two tie cells and seven
    # adders' unused sums; none drives a load
    pins = flow.parse_unannotated(_case("annotation_spef.rpt"))
    assert len(pins) == 47
    assert "rst_word_q[0]$_DFF_PN0__2/LO" in pins          # escaped brackets read
    assert flow.count_unannotated(_case("annotation_spef.rpt"),
                                  _case("drivers_spef.txt")) == (0, 47)


def test_unannotated_without_spef_known_answer():
    # the same layout judged without the SPEF round trip: every driver of the
    # design listed (2132); all but the 47 that drive no load count
    counted, left = flow.count_unannotated(_case("annotation_nospef.rpt"),
                                           _case("drivers_nospef.txt"))
    assert (counted, left) == (2132 - 47, 47)


@pytest.mark.parametrize("case", ["annotation_short.rpt", "annotation_cut.rpt",
                                  "annotation_garbled.rpt"])
def test_annotation_bad_fails(case):
    with pytest.raises(flow.FlowBenchError):
        flow.count_unannotated(_case(case), _case("drivers_loaded.txt"))
    with pytest.raises(flow.FlowBenchError):
        flow.parse_unannotated("")


def test_drivers_bad_fails():
    for case in ("drivers_cut.txt", "drivers_garbled.txt"):
        with pytest.raises(flow.FlowBenchError):
            flow.count_unannotated(_case("annotation_loaded.rpt"), _case(case))
    # a listed pin the drivers' list lacks
    with pytest.raises(flow.FlowBenchError):
        flow.count_unannotated(_case("annotation_loaded.rpt"), _case("drivers_spef.txt"))
    with pytest.raises(flow.FlowBenchError):
        flow.parse_driver_loads(_case("drivers_loaded.txt") + "word[7] 3\n")
    with pytest.raises(flow.FlowBenchError):
        flow.parse_driver_loads("")


def test_judge_sums_unannotated_over_corners():
    s = _sessions()
    assert flow.judge(s, {"slow": 0, "fast": 0}, {"slow": 3, "fast": 1}, 1e-3)[
        "unannotated_drivers"] == 4
    assert flow.judge(s, {"slow": 0, "fast": 0}, {"slow": 1, "fast": 3}, 1e-3)[
        "unannotated_drivers"] == 4
    with pytest.raises(flow.FlowBenchError):
        flow.judge(s, {"slow": 0, "fast": 0}, {"slow": 0}, 1e-3)
