"""Logic bench: the Icarus reset test, the loop cases and the calibration cases of the RTL, as sign-off figures."""
import os
import re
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("NAIPHASE_RUN", "build/logic"))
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


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
