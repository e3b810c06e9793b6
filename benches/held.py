#------------------------------------------------------------------------------
# held.py  The pump's balance node held for its DC reads
#------------------------------------------------------------------------------
"""The charge pump's idle balance loop, sampled for a DC read.

While the pump is idle both dump switches conduct into the node dump, and
the balance pair trims the down current until no current flows into it. A
read with up or dn held asserted has no idle state, so at DC that loop would
rail. The DC benches therefore read the pump as a pulse finds it: an
operating point with the pump idle settles the loop, then a source holds
dump at that voltage while up, dn or both are asserted, as Cdump holds it
through a pulse. The bench copy charge_pump_held is the cell with that
source added behind a resistor, 1 Tohm while the loop settles and 1 mohm
while it holds. sample_lines() gives the control lines that switch it, and
pump_tb and pump_grid_tb carry the same lines written out.
"""

# quad is imported where it is used: it imports ring, which imports blocks, which imports this file

CELL = "charge_pump"
HELD = "charge_pump_held"
NODE = "dump"

# the source that holds dump, added to the bench copy only
HOLD_LINES = [f"Rdh {NODE} dump_hold 1e12", "Vdh dump_hold vss dc 0"]


def sample_lines(instance="xpump"):
    """Control lines: settle the loop at an idle operating point, then hold dump there.

    The pump's inputs must be at their idle levels when these run.
    """
    return [f"alter r.{instance}.rdh = 1e12", "op",
            f"let held_a = v({instance}.{NODE})", 'set held_v = "$&held_a"',
            f"alter v.{instance}.vdh dc = $held_v", f"alter r.{instance}.rdh = 1e-3"]


def with_hold(header, lines, copy=HELD, offsets=None):
    """The cell renamed to copy with the holding source, each transistor with its offset if offsets are given."""
    import quad
    if NODE not in {word for line in lines for word in line.split()[1:]}:
        raise quad.BenchError(f"the pump cell has no node {NODE} to hold")
    if offsets is None:
        offsets = {name: 0.0 for name, _ in quad.transistors(header, lines)}
    return quad.offset_copy(header, lines + HOLD_LINES, copy, offsets)


def cell(text=None):
    """Text of charge_pump_held from the cells in use (signoff's netlist when it is set)."""
    import quad
    return with_hold(*quad.subcircuit(quad.cell_text() if text is None else text, CELL))
