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

# Listed misses: cases that fail on this revision and stay in (doc/failures/logic.md). None
# fails on this revision.
MISSES = frozenset()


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
                "step_early_n19_counts_off", "drift_up_across_wrap", "drift_down_across_wrap",
                "dwell_at_wrap", "restart_low_then_five"]


def test_decode_icarus(tmp_path):
    output = icarus(tmp_path, "decode_tb", [ROOT / "tb" / "decode_tb.sv", ROOT / "rtl" / "tdc_decode.sv"])
    results(output, DECODE_CASES)


TRIAL_CASES = ["start_two_low_search", "extra_five_high_search", "start_two_low_norm",
               "end_five_high_norm", "window_sweep_search", "window_sweep_norm"]


def test_trial_icarus(tmp_path):
    output = icarus(tmp_path, "trial_tb", [ROOT / "tb" / "trial_tb.sv", ROOT / "rtl" / "trial_count.sv",
                                           ROOT / "rtl" / "trial_span.sv"])
    results(output, TRIAL_CASES)


def test_reset_icarus(tmp_path):
    output = icarus(tmp_path, "reset_tb", [ROOT / "tb" / "reset_tb.sv", MODEL] + RTL)
    results(output, ["reset"])


def test_loop_icarus(tmp_path):
    output = icarus(tmp_path, "loop_tb", [ROOT / "tb" / "loop_tb.sv", MODEL] + RTL)
    results(output, LOOP_CASES, MISSES)


def test_calibration_icarus(tmp_path):
    output = icarus(tmp_path, "cal_tb", [ROOT / "tb" / "cal_tb.sv", MODEL] + RTL)
    results(output, CAL_CASES, MISSES)


def test_lock_power_bench_locks_on_the_rtl(tmp_path):
    # the flow's power in lock runs this testbench on the routed netlist
    output = icarus(tmp_path, "lock_power_tb", [ROOT / "tb" / "lock_power_tb.sv", MODEL] + RTL)
    assert "PASS lock: 2000 cycles dumped in lock" in output, output[-2000:]
    assert (tmp_path / "lock_power.vcd").stat().st_size > 0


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


def logic_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_model_bench_run_verdicts():
    bench = logic_bench()
    output = ("params x\nPASS calibrate_n16: locked\nFAIL supply_step_30mv: lost\n"
              "DONE cases=2 failures=1\n")
    found = bench.run_verdicts(output, ["calibrate_n16", "supply_step_30mv"], "x")
    assert found == {"calibrate_n16": "PASS", "supply_step_30mv": "FAIL"}
    assert bench.failure_count(found) == 1
    assert bench.failure_count({"a": "PASS", "b": "PASS"}) == 0
    assert bench.failure_count({"a": "FAIL", "b": "FAIL"}) == 2
    with pytest.raises(RuntimeError):                                   # no DONE line
        bench.run_verdicts(output.replace("DONE cases=2 failures=1\n", ""),
                           ["calibrate_n16", "supply_step_30mv"], "x")
    with pytest.raises(RuntimeError):                                   # a case not run
        bench.run_verdicts(output, ["calibrate_n16", "supply_step_30mv", "mode_changes"], "x")
    with pytest.raises(RuntimeError):                                   # a case not asked for
        bench.run_verdicts(output, ["calibrate_n16"], "x")


def test_derived_parameter_files():
    bench = logic_bench()
    design = bench.read_params(bench.DESIGN_PARAMS)
    derived = bench.derived_params(design)
    assert sorted(derived) == ["band0_above_3g5.params", "band_edge.params", "negative_gain.params"]
    for name, text in derived.items():
        assert (bench.CASES / name).read_text() == text, f"{name} differs from its generator"
        values = bench.read_params(bench.CASES / name)
        assert sorted(values) == sorted(design)

    fast = bench.read_params(bench.CASES / "band0_above_3g5.params")
    assert abs(fast["f_b00_fine0_hz"] - 3.63e9) < 1e3
    assert fast["f_b31_fine127_hz"] / fast["f_b00_fine0_hz"] == pytest.approx(
        design["f_b31_fine127_hz"] / design["f_b00_fine0_hz"], rel=1e-6)

    falling = bench.read_params(bench.CASES / "negative_gain.params")
    for band in range(32):
        assert falling[f"f_b{band:02d}_fine0_hz"] > falling[f"f_b{band:02d}_fine127_hz"]
        assert falling[f"f_b{band:02d}_fine64_hz"] == design[f"f_b{band:02d}_fine64_hz"]

    edge = bench.read_params(bench.CASES / "band_edge.params")
    assert edge["f_b07_fine64_hz"] / (14 * edge["fref_hz"]) == pytest.approx(1.001, abs=1e-6)
    assert edge["temp_c"] == -20.0
    assert edge["temp_coeff_frac_per_k"] * 130.0 == pytest.approx(0.015)


def test_parameter_reader_rejects_garbled_files(tmp_path):
    bench = logic_bench()
    path = tmp_path / "x.params"
    path.write_text("# comment\nfref_hz 250e6\n")
    assert bench.read_params(path) == {"fref_hz": 250e6}
    for garbled in ("fref_hz\n", "fref_hz 250e6 extra\n", "fref_hz fast\n",
                    "fref_hz 250e6\nfref_hz 250e6\n", "# nothing\n"):
        path.write_text(garbled)
        with pytest.raises(RuntimeError):
            bench.read_params(path)
    with pytest.raises(FileNotFoundError):
        bench.read_params(tmp_path / "missing.params")
