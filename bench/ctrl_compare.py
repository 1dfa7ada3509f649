"""naiphase_ctrl against its RTL at an earlier revision: a random-stimulus comparison of every output on every clock edge, or (--formal) yosys's equivalence check of the registers matched by name."""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "ctrl_compare_tb.sv"
MODEL = ROOT / "tb" / "dco_model.sv"
SUFFIX = "_reference"


def git(*args):
    return subprocess.run(["git", "-C", str(ROOT), *args], check=True, capture_output=True,
                          text=True).stdout


# Calibration's registered copy of the read, added to a reference that reads the TDC directly.
# Each edit must match exactly once, so a reference of another shape stops the bench.
TRIAL_COPY = {
    "rtl/naiphase_ctrl.sv": [
        ("    // calibration\n",
         "    logic [7:0] trial_phase;\n\n"
         "    always_ff @(posedge clk or negedge reset_n) begin\n"
         "        if (!reset_n)\n"
         "            trial_phase <= 8'd0;\n"
         "        else\n"
         "            trial_phase <= read_phase;\n"
         "    end\n\n"
         "    // calibration\n"),
        (".phase(read_phase), .load(search_load)", ".phase(trial_phase), .load(search_load)"),
        (".phase(read_phase), .fine_load(norm_fine_load)",
         ".phase(trial_phase), .fine_load(norm_fine_load)"),
    ],
    "rtl/band_search.sv": [
        ("START_CYCLE = 5'd1, LAST_READ = 5'd17", "START_CYCLE = 5'd2, LAST_READ = 5'd18"),
    ],
    "rtl/gain_norm.sv": [
        ("START_CYCLE = 6'd1, LAST_COUNT = 6'd33", "START_CYCLE = 6'd2, LAST_COUNT = 6'd34"),
    ],
}


def add_trial_copy(texts, revision):
    """Calibration of the reference moved onto the copy of the read registered on the rising
    edge, with its windows a cycle later, as in the present RTL."""
    for path, edits in TRIAL_COPY.items():
        if path not in texts:
            raise SystemExit(f"{path} is missing at {revision}, so calibration's copy can't be added")
        for old, new in edits:
            found = texts[path].count(old)
            if found != 1:
                raise SystemExit(f"{path} at {revision}: {old.strip()!r} found {found} times, "
                                 "so calibration's copy can't be added")
            texts[path] = texts[path].replace(old, new)


def reference_sources(revision, folder, as_is=False):
    """The revision's rtl/*.sv with calibration's copy of the read added (unless as_is) and
    every module renamed to name_reference."""
    paths = [line for line in git("ls-tree", "--name-only", revision, "rtl/").split()
             if line.endswith(".sv")]
    if not paths:
        raise SystemExit(f"no rtl/*.sv at {revision}")
    texts = {path: git("show", f"{revision}:{path}") for path in paths}
    if not as_is:
        add_trial_copy(texts, revision)
    names = sorted({name for text in texts.values()
                    for name in re.findall(r"^\s*module\s+(\w+)", text, re.M)})
    pattern = re.compile(r"\b(" + "|".join(map(re.escape, names)) + r")\b")
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for path, text in texts.items():
        target = folder / (Path(path).stem + SUFFIX + ".sv")
        target.write_text(pattern.sub(lambda match: match.group(1) + SUFFIX, text))
        written.append(target)
    return written


def formal(rtl, reference, folder):
    """equiv_make on the two flattened designs, then equiv_simple; every $equiv cell must be proven."""
    script = folder / "equivalence.ys"
    script.write_text("\n".join([
        "read_slang " + " ".join(map(str, reference)) + " --top naiphase_ctrl" + SUFFIX,
        "read_slang " + " ".join(map(str, rtl)) + " --top naiphase_ctrl",
        "proc", "memory", "opt_clean", "async2sync",
        "equiv_make naiphase_ctrl" + SUFFIX + " naiphase_ctrl equiv",
        "hierarchy -top equiv", "opt_clean", "equiv_simple", "equiv_status", ""]))
    proc = subprocess.run(["yosys", "-q", "-l", str(folder / "equivalence.log"), "-s", str(script)],
                          cwd=folder, capture_output=True, text=True)
    log = (folder / "equivalence.log").read_text() if (folder / "equivalence.log").exists() else ""
    counts = re.search(r"Of those cells (\d+) are proven and (\d+) are unproven", log)
    if proc.returncode != 0 or not counts:
        sys.exit("yosys ended without an equivalence status:\n" + (proc.stdout + proc.stderr)[-3000:])
    for line in re.findall(r"^\s*Unproven \$equiv \S+ (.*)$", log, re.M):
        print(f"unproven {line}")
    print(f"equiv cells proven={counts.group(1)} unproven={counts.group(2)}")
    if int(counts.group(2)) != 0:
        sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference", required=True, help="git revision of the reference RTL")
    parser.add_argument("--folder", type=Path, required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--scenarios", type=int, default=100)
    parser.add_argument("--cycles", type=int, default=5000)
    parser.add_argument("--formal", action="store_true", help="yosys equivalence check instead")
    parser.add_argument("--reference-as-is", action="store_true",
                        help="take a reference whose calibration already reads the registered copy")
    args = parser.parse_args()

    folder = args.folder.resolve()
    if folder.exists():
        shutil.rmtree(folder)
    reference = reference_sources(args.reference, folder / "reference", args.reference_as_is)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if args.formal:
        formal(rtl, reference, folder)
        return

    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module",
         "ctrl_compare_tb", f"-GSEED={args.seed}", f"-GSCENARIOS={args.scenarios}",
         f"-GCYCLES={args.cycles}", "-Mdir", str(folder / "obj"), str(BENCH), str(MODEL)]
        + [str(path) for path in rtl + reference],
        cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit("verilator build failed:\n" + (build.stdout + build.stderr)[-3000:])

    run = subprocess.run([str(folder / "obj" / "Vctrl_compare_tb")], cwd=folder,
                         capture_output=True, text=True)
    print(run.stdout, end="")
    done = re.search(r"^DONE seed=\d+ scenarios=\d+ cycles=\d+ compared=(\d+) mismatches=(\d+)$",
                     run.stdout, re.M)
    if run.returncode != 0 or not done:
        sys.exit("the comparison ended without its DONE line:\n" + run.stderr[-3000:])
    if int(done.group(1)) == 0 or int(done.group(2)) != 0:
        sys.exit(1)


if __name__ == "__main__":
    main()
