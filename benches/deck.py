#!/usr/bin/env python3
#------------------------------------------------------------------------------
# deck.py  One bench deck at one corner
#------------------------------------------------------------------------------
"""Usage:
    deck.py DECK [--corner tt] [--out DIR] [--set NAME=VALUE ...]
"""

import argparse
import pathlib
import re
import sys

from deckrun import (corner_settings, header_text, cell_lines, run_ngspice, folder_of, deck_body,
                     corner_arguments, run_main)

#------------------------------------------------------------------------------
# One deck
#------------------------------------------------------------------------------

def deck_command(args):
    name, settings = corner_settings(args.corner)
    changes = {}
    for item in args.set:
        key, value = item.split("=", 1)
        changes[key] = float(value) if re.fullmatch(r"[-+.\deE]+", value) else value
    deck = pathlib.Path(args.deck).resolve()
    title, body = deck_body(deck)
    own = {pathlib.Path(found).name for found in re.findall(r"(?im)^\.include\s+(\S+)", body)}
    leaves = [line for line in cell_lines() if pathlib.Path(line.split()[-1]).name not in own]
    folder = folder_of(args, "decks", f"{deck.stem}_{name}")
    text = "\n".join([title, header_text(settings, changes), *leaves, body])
    log = run_ngspice(folder, "run", text)
    sys.stdout.write(log)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = corner_arguments(argparse.ArgumentParser(description="one bench deck at one corner"))
    parser.add_argument("deck")
    parser.add_argument("--set", action="append", default=[])
    run_main(deck_command, parser.parse_args())

if __name__ == "__main__":
    main()
