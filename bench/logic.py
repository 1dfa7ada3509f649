"""Logic bench: the Icarus reset test and the loop entry cases of the RTL, as sign-off figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
ENTRY_CASES = [f"entry_fraction_{fraction}" for fraction in range(8)]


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


def verdicts(output):
    if not re.search(r"^DONE cases=\d+ failures=\d+", output, re.M):
        raise RuntimeError("the bench ended without its DONE line")
    return {name: verdict for verdict, name in re.findall(r"^(PASS|FAIL) (\S+):", output, re.M)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("NAIPHASE_RUN", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # Reset test
    output = icarus(folder, "reset_tb", [ROOT / "tb" / "reset_tb.sv"] + RTL)
    (folder / "reset.log").write_text(output)
    verdicts(output)
    found = re.search(r"^(PASS|FAIL) reset: \d+ checks, (\d+) unknown output bits", output, re.M)
    if not found:
        raise RuntimeError("the reset test printed no count of unknown bits")
    print(f"reset_unknown_bits = {found.group(2)}")

    # Entry into tracking from every fraction
    output = icarus(folder, "loop_tb", [ROOT / "tb" / "loop_tb.sv", ROOT / "tb" / "dco_model.sv"] + RTL)
    (folder / "loop.log").write_text(output)
    cases = verdicts(output)
    missing = [name for name in ENTRY_CASES if name not in cases]
    if missing:
        raise RuntimeError("entry cases not run: " + ", ".join(missing))
    print(f"entry_failures = {sum(cases[name] == 'FAIL' for name in ENTRY_CASES)}")
    print(f"rtl_case_failures = {sum(verdict == 'FAIL' for verdict in cases.values())}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
