#!/usr/bin/env python3
"""Two-element check of how ngspice retries a step after an OSDI device returned NaN."""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

# A diode with 1 fF on its node, driven by a 3 mA step. The nan variant returns NaN above 0.75 V,
# the clean variant adds nothing there. The clean run never accepts a point that high, so up to a
# failure both runs take the same steps, and only a Newton iterate of a long step reaches 0.75 V.
VA = """`include "disciplines.vams"
module bad_diode(a, c);
    inout a, c;
    electrical a, c;
    real v, extra;
    analog begin
        v = V(a, c);
        extra = 0.0;
        if (v > 0.75)
            extra = {above};
        I(a, c) <+ 1.0e-14 * (exp(v / 0.02585) - 1.0) + 1.0e-12 * v + extra;
    end
endmodule
"""

VARIANTS = {"nan": "sqrt(0.75 - v - 1.0e3)", "clean": "0.0"}

DECK = """* bad_diode, {name} above 0.75 V
.model dm bad_diode
I1 0 a pwl(0 0 1n 0 1.001n 3m)
Nd a 0 dm
C1 a 0 1f
.options method=trap
.tran 1p 3n 0 5p
.control
run
let top = vecmax(v(a))
print top
.endc
.end
"""

STALL = re.compile(r"timestep too small.*?time\s*=\s*([0-9.eE+-]+)", re.I | re.S)
TOP = re.compile(r"top\s*=\s*([0-9.eE+-]+)")


def main():
    root = spice.run_folder()
    for name, above in VARIANTS.items():
        folder = root / f"nan_retry_{name}"
        folder.mkdir(exist_ok=True)
        (folder / "bad_diode.va").write_text(VA.replace("{above}", above))
        subprocess.run(["openvaf", "bad_diode.va", "-o", "bad_diode.osdi"], cwd=folder,
                       check=True, capture_output=True)
        (folder / ".spiceinit").write_text(
            f"set num_threads=1\nosdi {folder / 'bad_diode.osdi'}\n")
        (folder / "deck.cir").write_text(DECK.format(name=name))
        proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True,
                              text=True)
        log = proc.stdout + proc.stderr
        (folder / "deck.log").write_text(log)
        stalled = STALL.search(log)
        if stalled:
            print(f"{name}_stalled_ns = {float(stalled.group(1)) * 1e9:.4f}")
        else:
            top = TOP.search(log)
            print(f"{name}_ran_ns = 3")
            if top:
                print(f"{name}_highest_v = {float(top.group(1)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
