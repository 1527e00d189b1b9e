"""Parameters of the macro model, fitted to the block runs of one corner.

The array follows the subthreshold law of its three leaking devices, with the
gate tunnelling of the on devices beside them, which leads at the cold corners.  With the
source line at vs and the supply at vdd, the access device of a cell's low side
sees a negative gate-source voltage, body effect and a lower drain bias, the
off pull-down body effect and the lower drain bias, and the off pull-up only
the lower drain bias (Review and future prospects of low-voltage RAM circuits,
Section 4).  The access devices' share is the bitlines' current, less the
bitline junctions that the source line never sees.
"""
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
REFERENCE_V = 1.2
FOOTER_REFERENCE_V = 0.3
CELLS = 256

# access points whose channel current stands clear of the bitline junctions' drift with the source line
CHANNEL_OVER_JUNCTION = 0.2
JUNCTION_PASSES = 4
ITERATIONS = 200


class FitError(Exception):
    pass


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


def drain_factor(v, vt):
    return 1.0 - np.exp(-np.asarray(v, dtype=float) / vt)


def _positive(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise FitError(f"no points for {what}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError(f"{what} holds a current that is not positive")
    return values


def _least_squares(columns, target, what):
    matrix = np.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1] + 1:
        raise FitError(f"{what}: {matrix.shape[0]} points for {matrix.shape[1]} parameters")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return solution, matrix @ solution - target


def _table(rows, key):
    return np.array([row[key] for row in rows], dtype=float)


def access(rows, vt):
    """ln(i_access) = ln(access_i0) + slope_source*vs + slope_supply*(vdd - reference) + ln D(vdd - vs).

    The bitlines also leak through their junctions, which the top source level
    shows nearly alone; what the fit puts through the access devices there is
    taken back out, and the fit repeated.
    """
    supply, source, bitline = (_table(rows, key) for key in ("supply", "source", "bitline"))
    top = np.array([source[supply == s].max() for s in supply])
    at_top = np.array([bitline[(supply == s) & (source == t)][0] for s, t in zip(supply, top)])
    channel_at_top = np.zeros_like(at_top)
    for _ in range(JUNCTION_PASSES):
        junction = at_top - channel_at_top
        channel = bitline - junction
        keep = channel > CHANNEL_OVER_JUNCTION * junction
        if keep.sum() < 4:
            raise FitError("fewer than four points where the access devices' current stands clear of the junctions")
        per_cell = _positive(channel[keep] / CELLS, "the access current")
        target = np.log(per_cell) - np.log(drain_factor(supply[keep] - source[keep], vt))
        (ln_i0, slope_source, slope_supply), residual = _least_squares(
            [np.ones(keep.sum()), source[keep], supply[keep] - REFERENCE_V], target, "access")
        channel_at_top = CELLS * np.exp(ln_i0 + slope_source * top + slope_supply * (supply - REFERENCE_V)) \
            * drain_factor(supply - top, vt)
    if slope_source >= 0:
        raise FitError("the access current does not fall as the source line rises")
    return {"ln_i0": ln_i0, "slope_source": slope_source, "slope_supply": slope_supply,
            "error": float(np.max(np.abs(residual)))}


def array_current(rows):
    """Current of the array into the source line: the held source's, the clamp's and the footer's."""
    return _table(rows, "held_source") + _table(rows, "clamp") + _table(rows, "footer")


def _levenberg_marquardt(residual, theta, what):
    theta = np.array(theta, dtype=float)
    damping = 1e-3
    cost = float(np.sum(residual(theta) ** 2))
    for _ in range(ITERATIONS):
        r = residual(theta)
        jacobian = np.empty((r.size, theta.size))
        for index in range(theta.size):
            step = 1e-6 * max(1.0, abs(theta[index]))
            shifted = theta.copy()
            shifted[index] += step
            jacobian[:, index] = (residual(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            except np.linalg.LinAlgError:
                raise FitError(f"{what}: singular fit") from None
            candidate = theta + delta
            trial = residual(candidate)
            trial_cost = float(np.sum(trial ** 2)) if np.all(np.isfinite(trial)) else math.inf
            if trial_cost < cost:
                theta, cost = candidate, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return theta
        if np.max(np.abs(delta)) < 1e-10:
            break
    return theta


def _access_model(fit_access, supply, source, vt):
    return np.exp(fit_access["ln_i0"] + fit_access["slope_source"] * source
                  + fit_access["slope_supply"] * (supply - REFERENCE_V)) * drain_factor(supply - source, vt)


def pullups(rows, vt):
    """ln(i_pullup) = ln(pullup_i0) + pullup_dibl*(vdd - vs - reference)/vt + ln D(vdd - vs), from the off pull-ups' probes."""
    supply, source = _table(rows, "supply"), _table(rows, "source")
    per_cell = _positive(_table(rows, "pullup") / CELLS, "the pull-up current")
    (ln_i0, slope), residual = _least_squares(
        [np.ones(supply.size), supply - source - REFERENCE_V],
        np.log(per_cell) - np.log(drain_factor(supply - source, vt)), "pull-up")
    return {"ln_i0": ln_i0, "pullup_dibl": slope * vt, "error": float(np.max(np.abs(residual)))}


def _rest_model(theta, supply, source, vt):
    """Off pull-down by its subthreshold law, and gate tunnelling of the on devices against the cell's voltage."""
    ln_pulldown, slope_source, slope_supply, ln_gate, gate_slope, gate_curvature = theta
    cell = supply - source - REFERENCE_V
    pulldown = np.exp(ln_pulldown + slope_source * source + slope_supply * (supply - REFERENCE_V))
    gate = np.exp(ln_gate + gate_slope * cell + gate_curvature * cell * cell)
    return pulldown * drain_factor(supply - source, vt) + gate


def pulldowns(rows, fit_access, vt):
    """Off pull-down and gate tunnelling: what the array carries beside its access devices and off pull-ups.

    The pull-down leads at the hot corners and the tunnelling at the cold ones,
    so the fit starts from shares of both and keeps the best.
    """
    supply, source = _table(rows, "supply"), _table(rows, "source")
    rest = (array_current(rows) / CELLS - _access_model(fit_access, supply, source, vt)
            - _table(rows, "pullup") / CELLS)
    target = np.log(_positive(rest, "the pull-down and gate current"))

    def residual(theta):
        return np.log(np.maximum(_rest_model(theta, supply, source, vt), 1e-300)) - target

    best = None
    for slope_source in (-3.0, -8.0, -15.0):
        for share in (0.1, 0.5, 0.9):
            start = [math.log(rest.max() * share), slope_source, 1.0, math.log(rest.max() * (1 - share)), 4.0, -1.0]
            theta = _levenberg_marquardt(residual, start, "pull-down and gate")
            cost = float(np.sum(residual(theta) ** 2))
            if best is None or cost < best[0]:
                best = (cost, theta)
    theta = best[1]
    if theta[1] + theta[2] <= fit_access["slope_source"] + fit_access["slope_supply"]:
        raise FitError("the pull-down current falls as fast as the access current with the source line")
    return {"ln_i0": theta[0], "slope_source": theta[1], "slope_supply": theta[2], "ln_gate": theta[3],
            "gate_slope": theta[4], "gate_curvature": theta[5], "error": float(np.max(np.abs(residual(theta))))}


def array_error(rows, scalars):
    """Worst relative error of the modelled array current at the block points, as ln."""
    modelled = np.array([array_model(scalars, row["supply"], row["source"]) for row in rows])
    return float(np.max(np.abs(np.log(modelled / _positive(array_current(rows), "the array current")))))


def clamp_current(source, clamp_i0, clamp_threshold_v, clamp_slope_factor, vt):
    """Diode-connected clamp from weak into moderate inversion: i0 * ln^2(1 + exp((vs - vth) / (2 n vt))) * D(vs)."""
    source = np.asarray(source, dtype=float)
    channel = np.log1p(np.exp((source - clamp_threshold_v) / (2.0 * clamp_slope_factor * vt))) ** 2
    return clamp_i0 * channel * drain_factor(source, vt)


def sink(rows, vt):
    """Clamp and footer against the source line, from the levels above 0 V."""
    source = _table(rows, "source")
    above = source > 0
    clamp = _positive(_table(rows, "clamp")[above], "the clamp current")
    target = np.log(clamp)

    def residual(theta):
        return np.log(clamp_current(source[above], math.exp(theta[0]), theta[1], theta[2], vt)) - target

    theta = _levenberg_marquardt(residual, [math.log(clamp.max()), 0.4, 1.3], "clamp")
    if not 0.5 < theta[2] < 5.0:
        raise FitError(f"the clamp's slope factor came out at {theta[2]:.3f}")
    footer = _positive(_table(rows, "footer")[above], "the footer current")
    (ln_footer, footer_slope), footer_residual = _least_squares(
        [np.ones(above.sum()), source[above] - FOOTER_REFERENCE_V],
        np.log(footer) - np.log(drain_factor(source[above], vt)), "footer")
    return {"clamp_i0": math.exp(theta[0]), "clamp_threshold_v": theta[1], "clamp_slope_factor": theta[2],
            "footer_i0": math.exp(ln_footer), "footer_dibl": footer_slope * vt,
            "error": float(max(np.max(np.abs(residual(theta))), np.max(np.abs(footer_residual))))}


def core_other(rows):
    """The core's supply current that never reaches the source line: gate buffer and junctions."""
    supply = _table(rows, "supply")
    other = _positive(_table(rows, "vdd") + _table(rows, "bitline") - array_current(rows), "the core's other current")
    (ln_other, slope), residual = _least_squares([np.ones(supply.size), supply - REFERENCE_V], np.log(other),
                                                 "the core's other current")
    if slope <= 0:
        raise FitError("the core's other current does not rise with the supply")
    return {"other_i0": math.exp(ln_other), "other_v": 1.0 / slope, "error": float(np.max(np.abs(residual)))}


def parameters(core_rows, asleep, awake, temperature_c, corner):
    """Every parameter of the model's file, and the worst relative error of each fit."""
    vt = thermal_voltage(temperature_c)
    fit_access = access(core_rows, vt)
    fit_pullup = pullups(core_rows, vt)
    fit_pulldown = pulldowns(core_rows, fit_access, vt)
    fit_sink = sink(core_rows, vt)
    fit_other = core_other(core_rows)
    # the access device's negative gate-source voltage is the one term that the pull-down lacks:
    # with each device's drain bias taken out, their slopes against the source line differ by 1/(n vt)
    access_sum = fit_access["slope_source"] + fit_access["slope_supply"]
    pulldown_sum = fit_pulldown["slope_source"] + fit_pulldown["slope_supply"]
    slope_factor = 1.0 / ((pulldown_sum - access_sum) * vt)
    dibl = fit_pulldown["slope_supply"] * slope_factor * vt
    access_dibl = fit_access["slope_supply"] * slope_factor * vt
    body_effect = -pulldown_sum * slope_factor * vt
    if not 0.5 < slope_factor < 5.0:
        raise FitError(f"the slope factor came out at {slope_factor:.3f}")
    scalars = {
        "temperature_c": temperature_c, "cells": CELLS, "reference_v": REFERENCE_V,
        "access_i0": math.exp(fit_access["ln_i0"]),
        "pulldown_i0": math.exp(fit_pulldown["ln_i0"]), "pullup_i0": math.exp(fit_pullup["ln_i0"]),
        "slope_factor": slope_factor, "body_effect": body_effect, "access_dibl": access_dibl, "dibl": dibl,
        "pullup_dibl": fit_pullup["pullup_dibl"], "gate_i0": math.exp(fit_pulldown["ln_gate"]),
        "gate_slope": fit_pulldown["gate_slope"], "gate_curvature": fit_pulldown["gate_curvature"],
        "clamp_i0": fit_sink["clamp_i0"], "clamp_threshold_v": fit_sink["clamp_threshold_v"],
        "clamp_slope_factor": fit_sink["clamp_slope_factor"], "footer_reference_v": FOOTER_REFERENCE_V,
        "footer_i0": fit_sink["footer_i0"], "footer_dibl": fit_sink["footer_dibl"],
        "other_i0": fit_other["other_i0"], "other_v": fit_other["other_v"],
    }
    for row in asleep + awake:
        _positive([row["total"]], f"the periphery's current {row['state']} at {row['supply']} V")
    fits = {"access": fit_access["error"], "pullup": fit_pullup["error"], "pulldown": fit_pulldown["error"],
            "sink": fit_sink["error"], "other": fit_other["error"], "array": array_error(core_rows, scalars)}
    errors = {name: 100.0 * math.expm1(error) for name, error in fits.items()}
    return {"corner": corner, "scalars": scalars, "asleep": asleep, "awake": awake, "errors_pct": errors}


def write(path, fitted, generator="model/fit.py"):
    lines = [f"# generated by {generator} from the block runs of corner {fitted['corner']}",
             f"corner {fitted['corner']}"]
    lines += [f"{name} {value:.9g}" for name, value in fitted["scalars"].items()]
    for row in fitted["asleep"]:
        lines.append(f"sleep {row['supply']:.6g} {row['total']:.9g} {max(row['sequencer_supply'], 0.0):.9g} "
                     f"{row['switch']:.9g}")
    for row in fitted["awake"]:
        lines.append(f"awake {row['supply']:.6g} {row['total']:.9g}")
    path.write_text("\n".join(lines) + "\n")


def array_model(scalars, supply, source):
    """The array's current into the source line, as the model computes it."""
    vt = thermal_voltage(scalars["temperature_c"])
    n, body, dibl, reference = (scalars[key] for key in ("slope_factor", "body_effect", "dibl", "reference_v"))
    access_dibl = scalars["access_dibl"]
    factor = drain_factor(supply - source, vt)
    access_current = scalars["access_i0"] * np.exp(
        (-(1 + body + access_dibl) * source + access_dibl * (supply - reference)) / (n * vt))
    pulldown = scalars["pulldown_i0"] * np.exp((-(body + dibl) * source + dibl * (supply - reference)) / (n * vt))
    pullup = scalars["pullup_i0"] * np.exp(scalars["pullup_dibl"] * (supply - source - reference) / vt)
    cell = supply - source - reference
    gate = scalars["gate_i0"] * np.exp(scalars["gate_slope"] * cell + scalars["gate_curvature"] * cell * cell)
    return scalars["cells"] * ((access_current + pulldown + pullup) * factor + gate)


def sink_model(scalars, source):
    vt = thermal_voltage(scalars["temperature_c"])
    clamp = clamp_current(source, scalars["clamp_i0"], scalars["clamp_threshold_v"], scalars["clamp_slope_factor"], vt)
    footer = (scalars["footer_i0"] * np.exp(scalars["footer_dibl"] * (source - scalars["footer_reference_v"]) / vt)
              * drain_factor(source, vt))
    return clamp + footer


def solve_offset(scalars, supply, iterations=60):
    """Source-line level where the array's current equals the clamp's and the footer's, by bisection."""
    low, high = 0.0, supply
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if array_model(scalars, supply, middle) > sink_model(scalars, middle):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def error_pct(model, reference):
    """Relative error of the model against the transistors, in percent of the transistors' figure."""
    if not (math.isfinite(model) and math.isfinite(reference)) or reference <= 0 or model <= 0:
        raise FitError(f"cannot compare a model figure of {model} with a transistor figure of {reference}")
    return 100.0 * abs(model - reference) / reference


def worst(errors):
    """(corner, error) of the largest error of {corner: error}."""
    if not errors:
        raise FitError("no corner to compare")
    return max(errors.items(), key=lambda item: (item[1], item[0]))
