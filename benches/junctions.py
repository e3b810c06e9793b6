#!/usr/bin/env python3
#------------------------------------------------------------------------------
# junctions.py  Source and drain junction areas on every fin device
#------------------------------------------------------------------------------
"""Usage:
    junctions.py FILE ... [--check]

The kit's BSIM-CMG cards take the junction geometry only from the instance
parameters asej, adej, psej and pdej, which default to 0. Each device gets
one fin pitch by one gate space of diffusion per fin, its perimeter without
the gate edge (fin pitch 27 nm and poly space 34 nm, ASAP7 PDK Design Rule
Manual, tables 3.3.1 and 3.4.1).
"""

import argparse
import pathlib
import re
import sys

FIN_PITCH = 27e-9
SD_LENGTH = 34e-9
KEYS = ("asej", "adej", "psej", "pdej")
DEVICE = re.compile(r"(?i)^(N\S*\s[^$\n]*?\bnfin=(\{[^}]*\}|\S+))([^$\n]*)")
JUNCTION = re.compile(r"(?i)\s+(asej|adej|psej|pdej)=(\{[^}]*\}|\S+)")


def fins_term(value):
    value = value.strip("{}'\"")
    return f"({value})" if re.search(r"[-+]", value) else value


def junction_text(value):
    fins = fins_term(value)
    area = f"{{{fins}*{FIN_PITCH * SD_LENGTH:.4g}}}"
    perimeter = f"{{{fins}*{FIN_PITCH * 1e9:g}e-9+{2 * SD_LENGTH * 1e9:g}e-9}}"
    return f"asej={area} adej={area} psej={perimeter} pdej={perimeter}"


def with_junctions(text):
    """Every N line with its junction parameters, from its own nfin; earlier ones are replaced."""
    lines = []
    for line in text.split("\n"):
        found = DEVICE.match(line)
        if found:
            head = JUNCTION.sub("", found[1])
            rest = JUNCTION.sub("", found[3])
            comment = line[found.end():]
            line = f"{head} {junction_text(found[2])}{rest}{comment}"
        lines.append(line)
    return "\n".join(lines)


def missing(text):
    """N lines whose junction parameters are absent or differ from their nfin."""
    return [line for line in text.split("\n") if DEVICE.match(line) and with_junctions(line) != line]


def main():
    parser = argparse.ArgumentParser(description="junction areas on every fin device")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    bad = 0
    for name in args.files:
        path = pathlib.Path(name)
        text = path.read_text()
        if args.check:
            for line in missing(text):
                print(f"{name}: {line.strip()}")
                bad += 1
        else:
            path.write_text(with_junctions(text))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
