import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_run = load("logic_run", ROOT / "logic" / "run.py")
flow_run = load("flow_run", ROOT / "flow" / "run.py")

# printed counts

def test_count_known_answer():
    text = "cases = 34\nFAIL x at 1 ns: held code 4, expected 3\nfailures = 12\n"
    assert logic_run.read_count(text, "failures") == 12
    assert logic_run.read_count(text, "cases") == 34


@pytest.mark.parametrize("text", [
    "",
    "cases = 34\n",
    "failures = \n",
    "failures = x1\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = 0\nfailures = 0\n",
])
def test_count_missing_or_garbled_fails(text):
    with pytest.raises(logic_run.RunError):
        logic_run.read_count(text, "failures")


# flow figures

def test_route_violations_take_the_last_iteration():
    text = (CASES / "logic_route.log").read_text()
    assert flow_run.route_violations(text) == 3
    assert flow_run.route_violations(text + "[INFO DRT-0199]   Number of violations = 0.\n") == 0
    assert flow_run.route_violations("[INFO DRT-0199]   Number of violations = 0.\n"
                                     "[INFO DRT-0199]   Number of violations = 7.\n") == 7


def test_route_violations_missing_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations("Completing 100% with 0 violations.\n")
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations("")


def test_report_known_answer():
    text = (CASES / "logic_report.log").read_text()
    assert flow_run.read_figure(text, "setup_slack_slow_ns") == pytest.approx(9.325)
    assert flow_run.read_figure(text, "hold_slack_fast_ns") == pytest.approx(0.122)
    assert flow_run.read_figure(text, "cells") == 112
    negative = text.replace("hold_slack_slow_ns = 0.291", "hold_slack_slow_ns = -0.291")
    assert flow_run.read_figure(negative, "hold_slack_slow_ns") == pytest.approx(-0.291)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("setup_slack_fast_ns = 10.078\n", ""),
    lambda text: text.replace("setup_slack_fast_ns = 10.078", "setup_slack_fast_ns = INF"),
    lambda text: text.replace("setup_slack_fast_ns = 10.078", "setup_slack_fast_ns = 10.078 ns"),
    lambda text: text + "setup_slack_fast_ns = 1.0\n",
])
def test_report_missing_or_garbled_fails(edit):
    text = edit((CASES / "logic_report.log").read_text())
    with pytest.raises(flow_run.FlowError):
        flow_run.read_figure(text, "setup_slack_fast_ns")


# the bench itself on a copy of the sources

def copy_sources(folder, patch=None):
    for part in ("rtl", "logic", "tests/faults"):
        shutil.copytree(ROOT / part, folder / part)
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)],
                       cwd=folder, check=True, capture_output=True)
    return folder


def run_bench(folder, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder / "work"))
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, "logic/run.py"], cwd=folder, env=env,
                          capture_output=True, text=True)


def test_bench_passes_the_controller(tmp_path):
    result = run_bench(copy_sources(tmp_path))
    assert result.returncode == 0, result.stdout
    assert logic_run.read_count(result.stdout, "failures") == 0
    assert logic_run.read_count(result.stdout, "unknown_outputs") == 0


def test_bench_catches_the_wrong_way_search(tmp_path):
    result = run_bench(copy_sources(tmp_path, "search_wrong_way.patch"))
    assert result.returncode == 0, result.stdout
    assert logic_run.read_count(result.stdout, "failures") > 0


def test_reset_test_catches_a_register_left_out_of_reset(tmp_path):
    folder = copy_sources(tmp_path)
    rtl = folder / "rtl" / "amp_ctrl.sv"
    text = rtl.read_text()
    line = "            code_inverted <= '0;\n            hi_searched <= 1'b0;\n"
    assert line in text
    rtl.write_text(text.replace(line, "            hi_searched <= 1'b0;\n", 1))
    result = run_bench(folder)
    assert result.returncode == 0, result.stdout
    assert logic_run.read_count(result.stdout, "unknown_outputs") > 0


def test_bench_without_icarus_fails(tmp_path):
    folder = copy_sources(tmp_path)
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "yosys").symlink_to(shutil.which("yosys"))
    result = run_bench(folder, path=str(tools))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_bench_that_does_not_compile_fails(tmp_path):
    folder = copy_sources(tmp_path)
    bench = folder / "logic" / "amp_ctrl_tb.sv"
    bench.write_text(bench.read_text().replace("endmodule", "", 1))
    result = run_bench(folder)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
