#!/usr/bin/env python3
"""Fuse parallel FinFET instances of one subcircuit into one device of the summed fins."""
import re
import sys
from pathlib import Path

SUMMED = ("nfin", "asej", "adej", "psej", "pdej")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}


class MergeError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text}")
    suffix = match.group(3).lower()
    for unit in ("meg", "f", "p", "n", "u", "m", "k", "g", "t"):
        if suffix.startswith(unit):
            return float(match.group(1) + (match.group(2) or "")) * SCALE[unit]
    if suffix:
        raise MergeError(f"unknown suffix in {text}")
    return float(match.group(1) + (match.group(2) or ""))


def logical_lines(text):
    """Join '+' continuation lines, keeping comment and blank lines as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] = lines[-1] + " " + raw.lstrip()[1:]
        else:
            lines.append(raw)
    return lines


def parse_device(line):
    """(name, nodes, model, params, comment) of a FinFET instance line, else None."""
    body, _, comment = line.partition("$")
    fields = body.split()
    if not fields or fields[0][0] not in "nN" or len(fields) < 6:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"unparsed field {field!r} in: {line.strip()}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    return fields[0], tuple(node.lower() for node in fields[1:5]), fields[5].lower(), params, comment.strip()


def format_value(value):
    return f"{value:.6g}"


def merge_text(text):
    """Merge devices of one scope with identical nodes, model and every parameter but the summed ones."""
    out = []
    groups = {}
    order = []

    def flush():
        for key in order:
            name, nodes, model, params, comment, count = groups[key]
            fields = [name, *nodes, model] + [f"{k}={v}" for k, v in params.items()]
            line = " ".join(fields)
            if count > 1:
                line += f" $ merged from {count} instances"
            elif comment:
                line += " $ " + comment
            out.append(line)
        groups.clear()
        order.clear()

    control = False
    for line in logical_lines(text):
        stripped = line.strip().lower()
        if stripped.startswith(".control"):
            control = True
        if control:
            control = not stripped.startswith(".endc")
            out.append(line)
            continue
        if stripped.startswith((".subckt", ".ends", ".end")) and not stripped.startswith(".endc"):
            flush()
            out.append(line)
            continue
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        name, nodes, model, params, comment = device
        fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED))
        key = (nodes, model, fixed)
        if key not in groups:
            groups[key] = [name, nodes, model, dict(params), comment, 1]
            order.append(key)
            continue
        entry = groups[key]
        merged = entry[3]
        for field in SUMMED:
            if (field in merged) != (field in params):
                raise MergeError(f"{name}: {field} given on only some instances")
            if field in params:
                merged[field] = format_value(number(merged[field]) + number(params[field]))
        entry[5] += 1
    flush()
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge.py IN OUT", file=sys.stderr)
        return 2
    Path(argv[2]).write_text(merge_text(Path(argv[1]).read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
