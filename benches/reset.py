#!/usr/bin/env python3
#------------------------------------------------------------------------------
# reset.py  Icarus reset test of criquad_ctrl
#------------------------------------------------------------------------------
"""Runs tb/reset_tb.sv on rtl/*.sv and prints unknown_outputs and reset_cases.

unknown_outputs adds the output bits that were unknown after a release to
those that left their reset value while rst_n was low, over every case.
"""

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ["unknown_bits", "reset_mismatch_bits", "unreached_cases", "reset_cases"]
DONE = "reset test done"


class ResetError(Exception):
    """The test could not be built or run, or its output could not be read."""


#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

def parse(text):
    """{figure: int} from the testbench output; every figure once, and the end line."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise ResetError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ResetError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ResetError("testbench printed no " + ", ".join(missing))
    if DONE not in text:
        raise ResetError("testbench did not reach its end")
    if found["reset_cases"] == 0:
        raise ResetError("testbench ran no case")
    return found


#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise ResetError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ResetError(f"{command[0]} ran over 600 s") from None
    if result.returncode != 0:
        raise ResetError(f"{' '.join(command)} exited {result.returncode}:\n{result.stderr}{result.stdout}")
    return result


def reset_test(rtl, folder):
    sources = sorted(rtl.glob("*.sv"))
    if not sources:
        raise ResetError(f"no SystemVerilog in {rtl}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    build = run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "reset_tb.sv")]
                + [str(path) for path in sources], folder)
    if build.stderr.strip():
        print(build.stderr.strip(), file=sys.stderr)
    simulation = run(["vvp", "-n", str(image)], folder)
    (folder / "reset_tb.log").write_text(simulation.stdout)
    return parse(simulation.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl",
                        help="folder of the RTL under test (default rtl/)")
    parser.add_argument("--out", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")))
    arguments = parser.parse_args()

    try:
        figures = reset_test(arguments.rtl.resolve(), arguments.out.resolve())
    except ResetError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"unknown_bits = {figures['unknown_bits']}")
    print(f"reset_mismatch_bits = {figures['reset_mismatch_bits']}")
    print(f"unknown_outputs = {figures['unknown_bits'] + figures['reset_mismatch_bits']}")
    print(f"reset_cases = {figures['reset_cases']}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3f}")

    # A case that never reached its state did not test a reset from it.
    if figures["unreached_cases"]:
        print(f"reset test failed: {figures['unreached_cases']} cases never reached their state",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
