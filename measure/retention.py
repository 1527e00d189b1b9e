"""Data-loss supply of the array in sleep, from the hold SNM of the snm bench's mismatch samples.

A supply holds when the worst probe cell of every sample keeps a square in its
butterfly. The data-loss supply lies between the highest supply found lost and
the lowest found held, which a bisection on VDD closes in on.
"""
import math
import re
from pathlib import Path

from measure import snm

CURVES = "hold_curves.txt"


class RetentionError(Exception):
    pass


def sample_folders(folder, samples):
    """Run folders of samples 1 to samples, as signoff names them (..._sample_N)."""
    folder = Path(folder)
    found = {}
    for path in folder.iterdir() if folder.is_dir() else []:
        match = re.search(r"_sample_(\d+)$", path.name)
        if path.is_dir() and match:
            number = int(match[1])
            if number in found:
                raise RetentionError(f"{folder}: sample {number} has two run folders")
            found[number] = path
    missing = [number for number in range(1, samples + 1) if number not in found]
    if missing:
        raise RetentionError(f"{folder}: no run folder of sample {', '.join(map(str, missing[:5]))}"
                             f"{' and more' if len(missing) > 5 else ''}")
    extra = sorted(set(found) - set(range(1, samples + 1)))
    if extra:
        raise RetentionError(f"{folder}: sample {extra[0]} beyond the {samples} expected")
    return [found[number] for number in range(1, samples + 1)]


def worst_hold(folder, samples):
    """(worst hold SNM in volts, its sample, its probe) over every probe of every sample."""
    worst = None
    for number, path in enumerate(sample_folders(folder, samples), 1):
        try:
            value, probe = snm.worst_snm(path / CURVES)
        except snm.SnmError as error:
            raise RetentionError(f"sample {number}: {error}") from None
        if not math.isfinite(value):
            raise RetentionError(f"sample {number}: hold SNM is not finite")
        if worst is None or value < worst[0]:
            worst = (value, number, probe)
    return worst


def held(margin):
    """A supply holds while the worst cell keeps a square; a collapsed lobe measures 0."""
    if margin is None or not math.isfinite(margin):
        raise RetentionError(f"hold SNM {margin} is not a number")
    return margin > 0


def bisect(evaluate, lost, kept, tolerance):
    """Bracket (lost, kept) of the data-loss supply, at most tolerance wide, and every (vdd, margin) tried.

    evaluate(vdd) gives the worst hold SNM at vdd. The ends are tried first: kept must hold and lost
    must not, so a bracket that does not hold the data-loss supply fails rather than shrink onto an end.
    """
    if not (0 < lost < kept) or not tolerance > 0:
        raise RetentionError(f"bracket {lost} to {kept} V with a step of {tolerance} V is not a bracket")
    tried = []

    def trial(vdd):
        margin = evaluate(vdd)
        tried.append((vdd, margin))
        return held(margin)

    if not trial(kept):
        raise RetentionError(f"the data is lost at {kept:.3f} V already, the top of the bracket")
    if trial(lost):
        raise RetentionError(f"the data is held at {lost:.3f} V, the bottom of the bracket")
    while kept - lost > tolerance * (1 + 1e-9):
        middle = round(0.5 * (lost + kept), 6)
        if trial(middle):
            kept = middle
        else:
            lost = middle
    return lost, kept, tried
