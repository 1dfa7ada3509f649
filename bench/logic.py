"""Logic bench: the Icarus reset test, the RTL loop and calibration cases, and the Verilator bench of the logic inside the model."""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL = ROOT / "tb" / "dco_model.sv"
ENTRY_CASES = [f"entry_fraction_{fraction}" for fraction in range(8)]
LOOP_CASES = ENTRY_CASES + ["divider_14", "divider_19", "gain_written", "gain_zero",
                            "phase_step_150ps_late_ref", "phase_step_150ps_early_ref",
                            "wrap_reads", "wrap_sweep", "hold", "power_down"]
CAL_CASES = ["calibrate_n14", "calibrate_n16", "calibrate_n19", "calibrate_wrap_reads",
             "band0_above_3g5", "negative_gain", "mode3_presets_n14", "mode3_presets_n16",
             "trim_after_lock", "div_change_in_hold", "reset_during_norm", "div_same_value",
             "div_refused", "gain_bounds", "hold_10000", "power_down_1000", "band_edge_drift",
             "frequency_step_6_codes", "loss_relock", "loss_no_relock", "mode_changes",
             "gear_shift"]

# The bench around the model: one run for each parameter file, each with its cases in order.
# gear_shift sums the gear-shift monitor over the run, so it comes last.
MODEL_TB = ROOT / "tb" / "logic_model_tb.sv"
MODEL_SOURCES = [ROOT / "model" / name for name in ("model_params.sv", "dco.sv", "tdc.sv", "naiphase.sv")]
CASES = ROOT / "tests" / "cases"
DESIGN_PARAMS = CASES / "model_design.params"
MODEL_RUNS = [
    (DESIGN_PARAMS, ["calibrate_n14", "calibrate_n16", "calibrate_n19", "mode3_presets_n14",
                     "mode3_presets_n16", "mode3_written_presets", "trim_after_lock",
                     "div_change_in_hold", "reset_during_norm", "hold_10000", "power_down_1000",
                     "div_same_value", "div_refused", "gain_bounds", "frequency_step_6_codes",
                     "supply_step_30mv", "loss_relock", "loss_no_relock", "mode_changes",
                     "gear_shift"]),
    (CASES / "band0_above_3g5.params", ["band0_above_3g5"]),
    (CASES / "negative_gain.params", ["negative_gain"]),
    (CASES / "band_edge.params", ["band_edge_drift"]),
]


def icarus(folder, top, sources):
    binary = folder / f"{top}.vvp"
    env = dict(os.environ, HOME=str(folder))
    for command in (["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(s) for s in sources],
                    ["vvp", "-n", str(binary)]):
        proc = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env,
                              timeout=1800)
        if proc.returncode != 0:
            raise RuntimeError(f"{command[0]} failed:\n{proc.stdout}{proc.stderr}")
    return proc.stdout


def verdicts(output, expected=None):
    done = re.search(r"^DONE cases=(\d+) failures=(\d+)", output, re.M)
    if not done:
        raise RuntimeError("the bench ended without its DONE line")
    found = {name: verdict for verdict, name in re.findall(r"^(PASS|FAIL) (\S+):", output, re.M)}
    if int(done.group(1)) != len(found) or int(done.group(2)) != sum(v == "FAIL" for v in found.values()):
        raise RuntimeError("the DONE line does not match the case lines")
    if expected is not None:
        missing = [name for name in expected if name not in found]
        if missing:
            raise RuntimeError("cases not run: " + ", ".join(missing))
    return found


# parameter files of the cases that need a DCO other than the design's

def read_params(path):
    """Name and value pairs of a parameter file, in order; a garbled or repeated line raises."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2:
            raise RuntimeError(f"{path} line {number} does not read as `name value`")
        try:
            value = float(text[1])
        except ValueError:
            raise RuntimeError(f"{path} line {number}: not a number: {text[1]}") from None
        if text[0] in values:
            raise RuntimeError(f"{path} line {number}: {text[0]} given twice")
        values[text[0]] = value
    if not values:
        raise RuntimeError(f"{path} holds no parameters")
    return values


def curve_names():
    return [(f"f_b{band:02d}_fine0_hz", f"f_b{band:02d}_fine64_hz", f"f_b{band:02d}_fine127_hz")
            for band in range(32)]


BAND0_FINE0_HZ = 3.63e9
EDGE_MARGIN = 0.001
DRIFT_LIMIT = 0.015


def derived_params(design):
    """The derived parameter files as {file name: text}, from the design values."""
    generator = "python3 bench/logic.py params"
    out = {}

    fast = dict(design)
    scale = BAND0_FINE0_HZ / design["f_b00_fine0_hz"]
    for names in curve_names():
        for name in names:
            fast[name] = design[name] * scale
    out["band0_above_3g5.params"] = (
        f"# Written by `{generator}` from model_design.params: every band curve {scale:.4f} times "
        f"the design's, so band 0 at fine 0 lies at {BAND0_FINE0_HZ / 1e9:.2f} GHz, above 3.5 GHz\n", fast)

    falling = dict(design)
    for low, _, high in curve_names():
        falling[low], falling[high] = design[high], design[low]
    out["negative_gain.params"] = (
        f"# Written by `{generator}` from model_design.params: fine codes 0 and 127 swapped in "
        f"every band, so frequency falls with fine code\n", falling)

    edge = dict(design)
    target = 14 * design["fref_hz"]
    scale = target * (1.0 + EDGE_MARGIN) / design["f_b07_fine64_hz"]
    for names in curve_names():
        for name in names:
            edge[name] = design[name] * scale
    edge["temp_c"] = -20.0
    edge["temp_coeff_frac_per_k"] = DRIFT_LIMIT / 130.0
    out["band_edge.params"] = (
        f"# Written by `{generator}` from model_design.params: band curves at -20 C, {scale:.4f} "
        f"times the design's, so band 7 at fine 64 lies {EDGE_MARGIN:.1%} above 14 x fref, and "
        f"a temperature coefficient that gives the drift limit of {DRIFT_LIMIT:.1%} over -20 to 110 C\n", edge)

    return {name: header + "".join(f"{key} {value:.6e}\n" if key.startswith("f_b")
                                     else f"{key} {value:.9g}\n" for key, value in values.items())
            for name, (header, values) in out.items()}


def write_params():
    for name, text in derived_params(read_params(DESIGN_PARAMS)).items():
        (CASES / name).write_text(text)
        print(f"wrote tests/cases/{name}")


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def model_build(folder):
    """Verilator build of the model bench: 1 s time unit with 1 fs precision, no -march.

    The bench's runs take seconds and the C++ compile minutes, so the compile is unoptimised
    and spread over four jobs. A sign-off fault reruns this bench alone, and waits on it.
    """
    obj = folder / "logic_model"
    obj.mkdir(parents=True, exist_ok=True)
    command = (["verilator", "--binary", "--timing", "-j", "1", "--build-jobs", "4",
                "--timescale", "1s/1fs", "-MAKEFLAGS", "OPT_FAST=-O0 OPT_GLOBAL=-O0",
                "-Wno-fatal", "--top-module", "logic_model_tb", "--Mdir", str(obj),
                "-o", "logic_model_tb"]
               + [str(path) for path in MODEL_SOURCES + RTL + [MODEL_TB]])
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    (folder / "logic_model_build.log").write_text(proc.stdout + proc.stderr)
    executable = obj / "logic_model_tb"
    if proc.returncode != 0 or not executable.exists():
        raise RuntimeError(f"verilator failed (exit {proc.returncode}):\n{proc.stderr[-3000:]}")
    return executable


def model_bench(folder):
    """Every run of the model bench; the verdicts of all its cases."""
    executable = model_build(folder)
    found = {}
    for params, cases in MODEL_RUNS:
        if not params.exists():
            raise RuntimeError(f"no parameter file {params.relative_to(ROOT)}")
        proc = subprocess.run([str(executable), f"+params={params}", "+cases=" + ",".join(cases)],
                              cwd=folder, capture_output=True, text=True, timeout=1800)
        log = folder / f"logic_model_{params.stem}.log"
        log.write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise RuntimeError(f"the model bench on {params.name} ended with exit {proc.returncode}, see {log}")
        found.update(run_verdicts(proc.stdout, cases, params.name))
    return found


def run_verdicts(output, cases, where):
    """Verdicts of one run of the model bench, which must hold exactly the cases asked for."""
    found = verdicts(output, cases)
    extra = sorted(set(found) - set(cases))
    if extra:
        raise RuntimeError(f"the model bench on {where} ran cases not asked for: " + ", ".join(extra))
    return found


def supply_steps(folder):
    """The DC supply steps of supply_step_sizes on the design set, outside the bench's runs."""
    executable = model_build(folder)
    proc = subprocess.run([str(executable), f"+params={DESIGN_PARAMS}", "+cases=supply_step_sizes"],
                          cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "supply_steps.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise RuntimeError(f"the supply step run ended with exit {proc.returncode}")
    run_verdicts(proc.stdout, ["supply_step_sizes"], DESIGN_PARAMS.name)
    steps = re.findall(r"^  supply step .*$", proc.stdout, re.M)
    if len(steps) != 10:
        raise RuntimeError(f"the supply step run printed {len(steps)} steps, not 10")
    return steps


def failure_count(found):
    return sum(verdict == "FAIL" for verdict in found.values())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("NAIPHASE_RUN", "build/logic"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Reset test
    output = icarus(folder, "reset_tb", [ROOT / "tb" / "reset_tb.sv", MODEL] + RTL)
    (folder / "reset.log").write_text(output)
    verdicts(output)
    found = re.search(r"^(PASS|FAIL) reset: \d+ checks, (\d+) unknown output bits", output, re.M)
    if not found:
        raise RuntimeError("the reset test printed no count of unknown bits")
    print(f"reset_unknown_bits = {found.group(2)}")

    # Loop cases in mode 3, entry into tracking from every fraction among them
    output = icarus(folder, "loop_tb", [ROOT / "tb" / "loop_tb.sv", MODEL] + RTL)
    (folder / "loop.log").write_text(output)
    cases = verdicts(output, LOOP_CASES)

    # Calibration, lock detection and sequencer cases
    output = icarus(folder, "cal_tb", [ROOT / "tb" / "cal_tb.sv", MODEL] + RTL)
    (folder / "cal.log").write_text(output)
    cases.update(verdicts(output, CAL_CASES))

    failed = sorted(name for name, verdict in cases.items() if verdict == "FAIL")
    for name in failed:
        print(f"logic bench: case {name} failed", file=sys.stderr)
    print(f"entry_failures = {sum(cases[name] == 'FAIL' for name in ENTRY_CASES)}")
    print(f"rtl_case_failures = {len(failed)}")

    # Verilator bench around the model
    before = cpu_children()
    model = model_bench(folder)
    for name in sorted(name for name, verdict in model.items() if verdict == "FAIL"):
        print(f"logic bench: model case {name} failed", file=sys.stderr)
    print(f"failures = {failure_count(model)}")
    print(f"model_bench_cpu_s = {cpu_children() - before:.1f}")
    print(f"cpu_s = {cpu_children():.0f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", nargs="?", default="bench",
                        choices=["bench", "params", "supply-steps"],
                        help="bench: every run and its figures; params: write the derived parameter "
                             "files; supply-steps: lock against the size of a DC supply step")
    try:
        command = parser.parse_args().command
        if command == "params":
            write_params()
        elif command == "supply-steps":
            folder = Path(os.environ.get("NAIPHASE_RUN", "build/logic")).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            for line in supply_steps(folder):
                print(line.strip())
        else:
            main()
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
