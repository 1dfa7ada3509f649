#!/usr/bin/env python3
"""Short case of the loop deck's analog part: the dco and tdc levels at fixed codes, no logic."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import merge  # noqa: E402
import spice  # noqa: E402

STALL = re.compile(r"timestep too small.*?time\s*=\s*([0-9.eE+-]+)", re.I | re.S)
# The short case keeps the power-up start of the deck in which the ff stall was found: the supply
# ramped from zero and five ring kicks once the bias is up.
KICKS_NS = (15.0137, 25.0137, 35.0137, 45.0137, 55.0137)
NAN_NODE = re.compile(r"node (\S+) is nan")
SINGULAR_NODE = re.compile(r"singular matrix:\s+check node (\S+)")


def codes_lines(band, fine, trim):
    """The code pins at DC, as the dac_bridge outputs sit at their presets from time 0."""
    bits = ([(band >> k) & 1 for k in range(5)] + [(fine >> k) & 1 for k in range(7)]
            + [(trim >> k) & 1 for k in range(4)] + [1])
    return [f"V{pin} {pin} 0 {'{vdd}' if bit else '0'}" for pin, bit in zip(loop.CODE_PINS, bits)]


def write_deck(path, header, cells, args):
    lines = [f"naiphase clock window, band {args.band} fine {args.fine} trim {args.trim}",
             f".include {header}", f".include {cells}",
             f".include {spice.ROOT / 'spice/dco.sp'}", f".include {spice.ROOT / 'spice/tdc.sp'}"]
    lines.append(loop.top_text(set(), 0, 0, 0))

    lines += ["* supply, codes and reference",
              f"Vdd vdd 0 pwl(0 0 {loop.SUPPLY_RAMP:.5e} {{vdd}})"]
    lines += codes_lines(args.band, args.fine, args.trim)
    run_s = args.stop * 1e-9
    lines.append(f"Vref fref_src 0 pwl({loop.fref_pwl('{vdd}', run_s, 10**6, args.first * 1e-9)})")
    lines.append("Rref fref_src fref {50*rscale}")

    # The logic's clock and ckr pins see the adc_bridge, which loads nothing. The s and c pins
    # are left as in the loop deck.
    lines.append("xtop " + " ".join(loop.CODE_PINS) + " fref s0 s1 s2 s3 c0 c1 c2 c3 c4 clk ckr "
                 + " ".join(loop.PHASES) + " vdd 0 naiphase_analog")
    for phase in loop.PHASES:
        lines.append(f"Clane_{phase} {phase} 0 {loop.LANE_LOAD:.3e}")

    points = ["0 0"]
    for kick in KICKS_NS:
        start = kick * 1e-9
        if start < run_s:
            points += [f"{start:.6e} 0", f"{start + 5.3e-12:.6e} 100u",
                       f"{start + 36e-12:.6e} 100u", f"{start + 41.3e-12:.6e} 0"]
    lines.append(f"Ikick xtop.xdco.r0p 0 pwl({' '.join(points)})")
    lines.append(f".options method={args.method} chgtol={args.chgtol:.0e} {args.options}".rstrip())
    lines.append(f".tran 1e-12 {run_s:.6e} 0 {loop.MAX_STEP:.1e} uic")
    lines += [".control"] + (["set ngdebug"] if args.debug else [])
    lines += ["run", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              f"wrdata window_waves.dat {' '.join(args.save)}", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--fine", type=int, default=44)
    parser.add_argument("--trim", type=int, default=8)
    parser.add_argument("--stop", type=float, default=60.0, help="ns")
    parser.add_argument("--first", type=float, default=loop.FREF_FIRSTS[0] * 1e9,
                        help="first reference rise, ns")
    parser.add_argument("--method", choices=("trap", "gear"), default="trap",
                        help="gear only to locate a stall, never to pass")
    parser.add_argument("--chgtol", type=float, default=loop.CHARGE_TOLERANCE,
                        help="charge tolerance, C (1e-14 is ngspice's default)")
    parser.add_argument("--options", default="",
                        help="more .options, to locate a failure only (klu, itl4=40)")
    parser.add_argument("--debug", action="store_true",
                        help="set ngdebug, which names the node of a NaN solution")
    parser.add_argument("--save", nargs="+",
                        default=["v(xtop.xtdc.sclk)", "v(ph0)", "v(ph4)"])
    parser.add_argument("--name", default="window")
    args = parser.parse_args()

    folder = spice.run_folder()
    header, netlist = spice.header_and_netlist(folder)
    cells = folder / "cells_merged.spice"
    cells.write_text(merge.merge_text(Path(netlist).read_text()))
    deck = folder / f"{args.name}.cir"
    write_deck(deck, header, cells, args)

    try:
        cpu, _ = spice.run_timed(deck, folder)
    except spice.SimError as error:
        log = Path(folder, deck.with_suffix(".log").name).read_text()
        match = STALL.search(log)
        if match:
            print(f"stalled_ns = {float(match.group(1)) * 1e9:.4f}")
        for name, pattern in (("nan_node", NAN_NODE), ("singular_node", SINGULAR_NODE)):
            found = pattern.search(log)
            if found:
                print(f"{name} = {found.group(1)}")
        print(f"window: {error}", file=sys.stderr)
        return 1
    print(f"ran_ns = {args.stop:g}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
