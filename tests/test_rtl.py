"""Logic: lint, the three readers of the RTL, and the self-checking testbenches."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "bench" / "cosim" / "loop_cosim.sv"
MODEL = ROOT / "tb" / "dco_model.sv"
TOP = "naiphase_ctrl"

LOOP_CASES = ([f"entry_fraction_{f}" for f in range(8)]
              + ["divider_14", "divider_19", "gain_written", "gain_zero",
                 "phase_step_150ps_late_ref", "phase_step_150ps_early_ref",
                 "wrap_reads", "wrap_sweep", "hold", "power_down"])
CAL_CASES = ["calibrate_n14", "calibrate_n16", "calibrate_n19", "calibrate_wrap_reads",
             "band0_above_3g5", "negative_gain", "mode3_presets_n14", "mode3_presets_n16",
             "trim_after_lock", "div_change_in_hold", "reset_during_norm", "div_same_value",
             "div_refused", "gain_bounds", "hold_10000", "power_down_1000", "band_edge_drift",
             "frequency_step_6_codes", "loss_relock", "loss_no_relock", "mode_changes",
             "gear_shift"]

# Listed misses: cases that fail on this revision and stay in (doc/failures/logic.md). The
# lock-state gains slow the tail of a 150 ps step taken in lock past the case's 60 cycles and
# lengthen one wrap_sweep variant's dither run past 8. div_change_in_hold reads the fine code
# on the edge before the sequencer enters HOLD, and in the full calibration bench the
# modulator's dither moves it on that edge (the case passes when run alone).
MISSES = {"phase_step_150ps_late_ref", "phase_step_150ps_early_ref", "wrap_sweep",
          "div_change_in_hold"}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd, timeout=900):
    # Yosys keeps state under HOME, so every tool gets the run folder as its home.
    proc = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True,
                          text=True, timeout=timeout, env=dict(os.environ, HOME=str(cwd)))
    return proc.returncode, proc.stdout + proc.stderr


def results(output, expected, misses=frozenset()):
    """Case lines of a bench run, which must hold every expected case and fail only listed misses."""
    verdicts = {name: verdict for verdict, name in re.findall(r"^(PASS|FAIL) (\S+):", output, re.M)}
    done = re.search(r"^DONE cases=(\d+) failures=(\d+)", output, re.M)
    assert done, "the bench ended without its DONE line:\n" + output[-2000:]
    assert sorted(verdicts) == sorted(expected), f"cases run: {sorted(verdicts)}"
    failed = [name for name, verdict in verdicts.items() if verdict == "FAIL"]
    unlisted = [name for name in failed if name not in misses]
    assert not unlisted, "failed: " + ", ".join(unlisted) + "\n" + output
    assert int(done.group(1)) == len(expected) and int(done.group(2)) == len(failed)
    return verdicts


def icarus(tmp_path, top, sources):
    binary = tmp_path / f"{top}.vvp"
    code, log = run([tool("iverilog"), "-g2012", "-s", top, "-o", binary] + sources, tmp_path)
    assert code == 0, log
    code, log = run([tool("vvp"), "-n", binary], tmp_path)
    assert code == 0, log
    return log


def test_verilator_lint(tmp_path):
    code, log = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP] + RTL,
                    tmp_path)
    assert code == 0, log
    code, log = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "loop_cosim",
                     WRAPPER] + RTL, tmp_path)
    assert code == 0, log


def test_icarus_compiles(tmp_path):
    code, log = run([tool("iverilog"), "-g2012", "-s", TOP, "-o", tmp_path / "top.vvp"] + RTL,
                    tmp_path)
    assert code == 0, log


def test_yosys_slang_synthesises(tmp_path):
    script = f"read_slang {' '.join(str(p) for p in RTL)} --top {TOP}; synth -top {TOP}; check -assert; stat"
    code, log = run([tool("yosys"), "-q", "-p", script], tmp_path)
    assert code == 0, log[-3000:]


DECODE_CASES = ["decode", "step_late_counts_right", "step_late_counts_off",
                "step_early_counts_right", "step_early_counts_off", "step_late_n19_counts_off",
                "step_early_n19_counts_off", "drift_up_across_wrap", "drift_down_across_wrap"]


def test_decode_icarus(tmp_path):
    output = icarus(tmp_path, "decode_tb", [ROOT / "tb" / "decode_tb.sv", ROOT / "rtl" / "tdc_decode.sv"])
    results(output, DECODE_CASES)


def test_reset_icarus(tmp_path):
    output = icarus(tmp_path, "reset_tb", [ROOT / "tb" / "reset_tb.sv", MODEL] + RTL)
    results(output, ["reset"])


def test_loop_icarus(tmp_path):
    output = icarus(tmp_path, "loop_tb", [ROOT / "tb" / "loop_tb.sv", MODEL] + RTL)
    results(output, LOOP_CASES, MISSES)


def test_calibration_icarus(tmp_path):
    output = icarus(tmp_path, "cal_tb", [ROOT / "tb" / "cal_tb.sv", MODEL] + RTL)
    results(output, CAL_CASES, MISSES)


def verilator_run(tmp_path, top, bench):
    code, log = run([tool("verilator"), "--binary", "--timing", "-j", "1", "--top-module", top,
                     "-Mdir", tmp_path / "obj", bench, MODEL] + RTL, tmp_path)
    assert code == 0, log[-3000:]
    code, output = run([tmp_path / "obj" / f"V{top}"], tmp_path)
    assert code == 0, output
    return output


def test_loop_verilator(tmp_path):
    results(verilator_run(tmp_path, "loop_tb", ROOT / "tb" / "loop_tb.sv"), LOOP_CASES, MISSES)


def test_calibration_verilator(tmp_path):
    results(verilator_run(tmp_path, "cal_tb", ROOT / "tb" / "cal_tb.sv"), CAL_CASES, MISSES)


def test_results_reject_a_failure():
    good = "PASS a: x\nPASS b: y\nDONE cases=2 failures=0\n"
    results(good, ["a", "b"])
    with pytest.raises(AssertionError):
        results(good.replace("PASS b", "FAIL b").replace("failures=0", "failures=1"), ["a", "b"])
    with pytest.raises(AssertionError):
        results("PASS a: x\nPASS b: y\n", ["a", "b"])
    with pytest.raises(AssertionError):
        results("PASS a: x\nDONE cases=1 failures=0\n", ["a", "b"])
    # a listed miss may fail, and the DONE line must still count it
    missed = good.replace("PASS b", "FAIL b").replace("failures=0", "failures=1")
    results(missed, ["a", "b"], {"b"})
    with pytest.raises(AssertionError):
        results(missed, ["a", "b"], {"a"})
    with pytest.raises(AssertionError):
        results(good.replace("PASS b", "FAIL b"), ["a", "b"], {"b"})


def test_logic_bench_verdicts():
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    good = "PASS a: x\nFAIL b: y\nDONE cases=2 failures=1\n"
    assert bench.verdicts(good, ["a", "b"]) == {"a": "PASS", "b": "FAIL"}
    for garbled in ("PASS a: x\nFAIL b: y\n",                          # no DONE line
                    good.replace("failures=1", "failures=0"),            # DONE undercounts
                    good.replace("cases=2", "cases=3")):                 # a case line lost
        with pytest.raises(RuntimeError):
            bench.verdicts(garbled, ["a", "b"])
    with pytest.raises(RuntimeError):
        bench.verdicts(good, ["a", "b", "c"])
