"""Extracted DAC core without its shorted dummies."""

import argparse
import sys
from pathlib import Path


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Join SPICE continuation lines; drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def terminals(line):
    """The nets of one device line."""
    fields = line.split()
    kind = fields[0][0].lower()
    if kind in "crl":
        if len(fields) < 4:
            raise NetlistError(f"a two-terminal device lacks its nets or value: {line}")
        return fields[1:3]
    if kind == "x":
        # nets run up to the subcircuit name, the last field before the parameters
        plain = [field for field in fields[1:] if "=" not in field]
        if len(plain) < 2:
            raise NetlistError(f"a subcircuit instance lacks its nets: {line}")
        return plain[:-1]
    raise NetlistError(f"unexpected device in an extracted netlist: {line}")


def drop_shorted(text):
    """The netlist without devices whose terminals all sit on one net, and how many went."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected exactly one .subckt and one .ends")
    kept, dropped = [], 0
    for index, line in enumerate(lines):
        if starts[0] < index < ends[0] and not line.startswith("."):
            if len(set(net.lower() for net in terminals(line))) == 1:
                dropped += 1
                continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="Magic's extracted netlist")
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    text, dropped = drop_shorted(args.source.read_text())
    header = (f"* Written by golref.extracted from {args.source.name}: {dropped} devices whose "
              "terminals all sit on one net are dropped.\n")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(header + text)
    print(f"dropped {dropped} shorted devices, wrote {args.target}")


if __name__ == "__main__":
    sys.exit(main())
