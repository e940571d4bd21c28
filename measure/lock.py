import numpy as np

try:
    from . import phase
except ImportError:
    import phase


def mean_over_last(errors, count):
    """Signed mean of the last count errors."""
    return float(np.mean(phase.last(errors, count)))


def count_errors(ref_edges, fb_edges, tank_rises, ratio):
    """Feedback edges missing against the reference, plus feedback cycles without ratio tank cycles.

    Every edge list is the rising edges inside the window that is judged.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    tank_rises = np.asarray(tank_rises, dtype=float)
    if len(ref_edges) < 2 or len(fb_edges) < 2:
        raise ValueError(f"{len(ref_edges)} reference and {len(fb_edges)} feedback edges, two of each are needed")
    if len(tank_rises) < ratio:
        raise ValueError(f"{len(tank_rises)} tank edges, fewer than one feedback cycle")
    errors = abs(len(fb_edges) - len(ref_edges))
    for first, second in zip(fb_edges[:-1], fb_edges[1:]):
        cycles = np.count_nonzero((tank_rises >= first) & (tank_rises < second))
        errors += int(cycles != ratio)
    return errors


def cycle_errors(ref_edges, fb_edges):
    """Phase error at every reference edge; a reference edge without its feedback edge raises."""
    times, errors = phase.phase_errors(ref_edges, fb_edges)
    if len(errors) != len(ref_edges):
        raise ValueError(f"{len(ref_edges)} reference edges but {len(errors)} paired feedback edges")
    return times, errors


def corrections(ahead, behind):
    """Correction in each cycle of a pair of runs from the same preset, one reference ahead and one behind.

    ahead and behind are the phase errors (feedback minus reference) at each reference edge.
    What the feedback gains on the reference in a cycle is the preset's own drift plus the loop's
    correction. The drift is common to both runs, so half the difference of the two gains is the
    correction, positive when it has the right sign.
    """
    ahead = np.asarray(ahead, dtype=float)
    behind = np.asarray(behind, dtype=float)
    if len(ahead) != len(behind) or len(ahead) < 2:
        raise ValueError(f"{len(ahead)} and {len(behind)} errors, two equal runs of at least two are needed")
    if not ahead[0] > 0 > behind[0]:
        raise ValueError(f"the runs start at {ahead[0]:.4g} s and {behind[0]:.4g} s, not behind and ahead")
    return (np.diff(behind) - np.diff(ahead)) / 2
