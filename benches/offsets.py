#------------------------------------------------------------------------------
# offsets.py  Phase offsets at the detector inputs
#------------------------------------------------------------------------------
"""ref and fb reach the detector through paths of their own delay, which moves
with the corner, so the benches place their fb source by a measured skew and
judge each run by the offset it measured."""

import math

from deckrun import BenchError, printed

TOLERANCE = 1e-12   # a run's measured offset may lie this far from its aim, plus SHARE of the aim
SHARE     = 0.01    # fb edges far from ref edges see other loads, 3 ps off at a 1 ns lead

#------------------------------------------------------------------------------
# Measured offsets
#------------------------------------------------------------------------------

def input_offset(log):
    """fb after ref at the detector inputs (s), from the crossings of fb_p-fb_n and ref_p-ref_n."""
    return printed(log, "input_offset_ps") * 1e-12


def skew(runner, name, params=None, expect_end=None):
    """Input offset with both sources in phase, from a skew run that stops after the first edges."""
    log = runner.run(name, dict(params or {}, offset=0, skew_run=1), expect_end=expect_end)
    return input_offset(log)


def source_offset(aim, skew_s):
    """fb source offset (s) that places fb aim after ref at the detector inputs."""
    if not (math.isfinite(aim) and math.isfinite(skew_s)):
        raise BenchError(f"an offset of {aim:g} s against a skew of {skew_s:g} s is not a number")
    return aim - skew_s


def judged_skew(skew_s, aim, measured):
    """Skew of the judged cycle, from a run placed by skew_s for aim that measured its offset."""
    return skew_s + measured - aim


def checked(aim, measured, tolerance=TOLERANCE, share=SHARE):
    """The measured offset, which must lie within tolerance plus share of |aim| of its aim."""
    if not abs(measured - aim) <= tolerance + share * abs(aim):
        raise BenchError(f"fb reached the detector {measured * 1e12:.3f} ps after ref, "
                         f"not {aim * 1e12:.3f} ps")
    return measured
