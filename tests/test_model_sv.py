import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(CASES)]

import model_generate as cases  # noqa: E402
from model import fit  # noqa: E402

EXAMPLE = CASES / "model_params_example.txt"
CLOSED_FORM = CASES / "model_params_closed_form.txt"
GATE = CASES / "model_params_gate.txt"
GATE_DOUBLED = CASES / "model_params_gate_doubled.txt"
GATE_FLIPPED = CASES / "model_params_gate_flipped.txt"
SOURCES = [ROOT / "model" / "budlow_model_tb.sv", ROOT / "model" / "budlow_model_system.sv", ROOT / "model" / "budlow_model.sv",
           ROOT / "rtl" / "budlow_seq.sv"]
FIGURES = ["standby_na", "offset_mv", "vdd_seq_mv", "awake_na", "reduction", "i_array_na", "i_sink_na",
           "i_switch_na", "i_rest_na", "failures", "checks"]
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def compile_bench(sources, image):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return image


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(SOURCES, tmp_path_factory.mktemp("model") / "tb.vvp")


def run(image, *plusargs):
    return subprocess.run(["vvp", "-n", str(image)] + list(plusargs), capture_output=True, text=True, timeout=60)


def figures(output):
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            if match[1] in found:
                raise ValueError(f"{match[1]} printed twice")
            found[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"missing figures {missing}")
    return found


def simulate(image, params, vdd):
    result = run(image, f"+params={params}", f"+vdd={vdd}")
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def scalars(params):
    values = {}
    for line in Path(params).read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) == 2 and words[0] != "corner":
            values[words[0]] = float(words[1])
    return values


def gate_current(p, vdd, vs):
    x = vdd - vs - p["reference_v"]
    return p["gate_i0"] * math.exp(p["gate_slope"] * x + p["gate_curvature"] * x * x)


def array_and_sink(p, vdd, vs):
    vt = BOLTZMANN * (p["temperature_c"] + 273.15) / CHARGE

    def drain(v):
        return 1 - math.exp(-v / vt)

    def gate(body, dibl):
        return math.exp((-body * vs + dibl * (vdd - p["reference_v"])) / (p["slope_factor"] * vt))

    array = p["cells"] * drain(vdd - vs) * (
        p["access_i0"] * gate(1 + p["body_effect"] + p["access_dibl"], p["access_dibl"])
        + p["pulldown_i0"] * gate(p["body_effect"] + p["dibl"], p["dibl"])
        + p["pullup_i0"] * math.exp(p["pullup_dibl"] * (vdd - vs - p["reference_v"]) / vt)) \
        + p["cells"] * gate_current(p, vdd, vs)
    clamp = math.log1p(math.exp((vs - p["clamp_threshold_v"]) / (2 * p["clamp_slope_factor"] * vt))) ** 2
    sink = drain(vs) * (
        p["clamp_i0"] * clamp
        + p["footer_i0"] * math.exp(p["footer_dibl"] * (vs - p["footer_reference_v"]) / vt))
    return array, sink


def rows(params, state):
    return [[float(word) for word in line.split()[1:]]
            for line in Path(params).read_text().splitlines() if line.startswith(state + " ")]


def test_figures_parser():
    text = "\n".join(f"{name} = {index}.5" for index, name in enumerate(FIGURES))
    assert figures(text)["offset_mv"] == 1.5
    with pytest.raises(ValueError):
        figures(text.replace("offset_mv = 1.5", "offset_mv: 1.5"))
    with pytest.raises(ValueError):
        figures(text + "\nchecks = 3")
    with pytest.raises(ValueError):
        figures(text.replace("= 2.5", "= 2.5x"))


@pytest.mark.parametrize("vdd", [1.32, 0.6])
def test_example(bench, vdd):
    result = simulate(bench, EXAMPLE, vdd)
    assert 200 < result["offset_mv"] < 350
    assert result["i_sink_na"] == pytest.approx(result["i_array_na"], rel=1e-3)
    assert result["failures"] == 0
    assert result["checks"] == 30
    assert 0 < result["vdd_seq_mv"] < 1000 * vdd
    assert 0 < result["i_switch_na"] < result["i_rest_na"]
    assert result["standby_na"] < result["awake_na"]


def test_example_follows_the_array_equations(bench):
    p = scalars(EXAMPLE)
    vdd = 1.32
    result = simulate(bench, EXAMPLE, vdd)
    vs = result["offset_mv"] / 1000
    array, sink = array_and_sink(p, vdd, vs)
    assert result["i_array_na"] == pytest.approx(array * 1e9, rel=1e-4)
    assert result["i_sink_na"] == pytest.approx(sink * 1e9, rel=1e-4)
    assert array_and_sink(p, vdd, vs - 0.0005)[0] > array_and_sink(p, vdd, vs - 0.0005)[1]
    assert array_and_sink(p, vdd, vs + 0.0005)[0] < array_and_sink(p, vdd, vs + 0.0005)[1]
    assert result["reduction"] == pytest.approx(array_and_sink(p, vdd, 0)[0] / array, rel=1e-4)

    # 1.32 V is a row of both tables
    other = p["other_i0"] * math.exp((vdd - p["reference_v"]) / p["other_v"])
    asleep, = [row for row in rows(EXAMPLE, "sleep") if row[0] == vdd]
    awake, = [row for row in rows(EXAMPLE, "awake") if row[0] == vdd]
    assert result["vdd_seq_mv"] == pytest.approx(asleep[2] * 1e3, rel=1e-5)
    assert result["i_switch_na"] == pytest.approx(asleep[3] * 1e9, rel=1e-5)
    assert result["i_rest_na"] == pytest.approx((asleep[1] - asleep[3]) * 1e9, rel=1e-5)
    assert result["standby_na"] == pytest.approx((array + other + asleep[1]) * 1e9, rel=1e-4)
    assert result["awake_na"] == pytest.approx((array_and_sink(p, vdd, 0)[0] + other + awake[1]) * 1e9, rel=1e-4)


def test_example_figures(bench):
    result = simulate(bench, EXAMPLE, 1.32)
    assert 220 < result["offset_mv"] < 250
    assert 110 < result["standby_na"] < 125


# 1.32 V lies above both tables, 0.7 V inside the sleep table and on an awake row, 0.65 V below the
# awake table
@pytest.mark.parametrize("vdd", [1.32, 0.7, 0.65])
def test_closed_form(bench, vdd):
    p = scalars(CLOSED_FORM)
    vt = BOLTZMANN * (p["temperature_c"] + 273.15) / CHARGE
    array = p["cells"] * (p["pulldown_i0"] + p["gate_i0"])
    ratio = math.sqrt(array / p["clamp_i0"])
    offset = p["clamp_threshold_v"] + 2 * p["clamp_slope_factor"] * vt * math.log(math.expm1(ratio))
    result = simulate(bench, CLOSED_FORM, vdd)
    assert result["offset_mv"] == pytest.approx(offset * 1000, abs=0.01)
    assert result["i_array_na"] == pytest.approx(array * 1e9, rel=1e-4)
    assert result["i_sink_na"] == pytest.approx(array * 1e9, rel=1e-4)

    other = p["other_i0"] * math.exp((vdd - p["reference_v"]) / p["other_v"])
    asleep = cases.closed_form_asleep(vdd)
    switch = cases.closed_form_switch(vdd)
    assert result["vdd_seq_mv"] == pytest.approx(cases.closed_form_sequencer(vdd) * 1000, abs=1e-4)
    assert result["i_switch_na"] == pytest.approx(switch * 1e9, rel=1e-5)
    assert result["i_rest_na"] == pytest.approx((asleep - switch) * 1e9, rel=1e-5)
    assert result["standby_na"] == pytest.approx((array + other + asleep) * 1e9, rel=1e-4)
    assert result["awake_na"] == pytest.approx((array + other + cases.closed_form_awake(vdd)) * 1e9, rel=1e-4)
    assert result["reduction"] == pytest.approx(1, rel=1e-4)
    assert result["failures"] == 0


# The gate current is alone in the array and the source line is at ground when awake, so the awake
# current is closed-form. 0.7 V lies far enough below reference_v for a wrong sign of either
# coefficient to show.
@pytest.mark.parametrize("params", [GATE, GATE_FLIPPED], ids=["gate", "flipped"])
@pytest.mark.parametrize("vdd", [1.32, 0.7])
def test_gate_current_awake(bench, params, vdd):
    p = scalars(params)
    x = vdd - p["reference_v"]
    gate = p["cells"] * p["gate_i0"] * math.exp(p["gate_slope"] * x + p["gate_curvature"] * x * x)
    other = p["other_i0"] * math.exp((vdd - p["reference_v"]) / p["other_v"])
    result = simulate(bench, params, vdd)
    assert result["awake_na"] == pytest.approx((gate + other + cases.closed_form_awake(vdd)) * 1e9, rel=1e-4)
    assert result["reduction"] * result["i_array_na"] == pytest.approx(gate * 1e9, rel=1e-4)


@pytest.mark.parametrize("params", [GATE, GATE_FLIPPED], ids=["gate", "flipped"])
@pytest.mark.parametrize("vdd", [1.32, 0.9])
def test_gate_current_at_the_offset(bench, params, vdd):
    p = scalars(params)
    result = simulate(bench, params, vdd)
    vs = result["offset_mv"] / 1000
    assert 0.2 < vs < 0.6
    assert result["i_array_na"] == pytest.approx(p["cells"] * gate_current(p, vdd, vs) * 1e9, rel=1e-4)
    assert result["i_sink_na"] == pytest.approx(array_and_sink(p, vdd, vs)[1] * 1e9, rel=1e-4)
    assert result["i_sink_na"] == pytest.approx(result["i_array_na"], rel=1e-4)


def test_doubled_gate_current(bench):
    p = scalars(GATE)
    assert scalars(GATE_DOUBLED) == dict(p, gate_i0=2 * p["gate_i0"])
    vdd = 1.32
    single = simulate(bench, GATE, vdd)
    double = simulate(bench, GATE_DOUBLED, vdd)

    # awake, with no source line, the array's current doubles exactly
    awake_ratio = (double["reduction"] * double["i_array_na"]) / (single["reduction"] * single["i_array_na"])
    assert awake_ratio == pytest.approx(2, rel=1e-4)
    assert double["awake_na"] - single["awake_na"] == pytest.approx(single["reduction"] * single["i_array_na"],
                                                                    rel=1e-4)

    # asleep, the source line rises and takes back part of the gain
    assert double["offset_mv"] > single["offset_mv"]
    ratio = double["i_array_na"] / single["i_array_na"]
    expected = 2 * gate_current(p, vdd, double["offset_mv"] / 1000) / gate_current(p, vdd, single["offset_mv"] / 1000)
    assert 1.2 < ratio < 2
    assert ratio == pytest.approx(expected, rel=1e-4)


def test_sequencer_supply_clipped_at_ground(bench):
    assert cases.closed_form_sequencer(0.45) < 0
    result = simulate(bench, CLOSED_FORM, 0.45)
    assert result["vdd_seq_mv"] == 0
    assert result["failures"] == 0


def test_fitter_file_reads_the_same(bench, tmp_path):
    text = EXAMPLE.read_text()
    fitted = {
        "corner": re.search(r"^corner (\S+)$", text, re.M)[1],
        "scalars": scalars(EXAMPLE),
        "asleep": [{"supply": s, "total": total, "sequencer_supply": sequencer, "switch": switch}
                   for s, total, sequencer, switch in rows(EXAMPLE, "sleep")],
        "awake": [{"supply": s, "total": total} for s, total in rows(EXAMPLE, "awake")],
    }
    params = tmp_path / "params.txt"
    fit.write(params, fitted)
    assert simulate(bench, params, 1.32) == simulate(bench, EXAMPLE, 1.32)


def test_standby_rises_with_supply(bench):
    standby = [simulate(bench, EXAMPLE, vdd)["standby_na"] for vdd in (0.6, 0.75, 0.9, 1.08, 1.2, 1.32)]
    assert all(low < high for low, high in zip(standby, standby[1:])), standby


def edit(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


EXAMPLE_TEXT = EXAMPLE.read_text()
SLEEP_ROWS = [line for line in EXAMPLE_TEXT.splitlines() if line.startswith("sleep ")]
AWAKE_ROWS = [line for line in EXAMPLE_TEXT.splitlines() if line.startswith("awake ")]
# six supplies beyond the example's seven, one more than the model's table holds
EXTRA = (1.56, 1.44, 0.48, 0.36, 0.24, 0.12)


def without(prefix, keep):
    return "\n".join(line for line in EXAMPLE_TEXT.splitlines() if not line.startswith(prefix) or keep in line) + "\n"


BROKEN = {
    "missing_key": (edit(EXAMPLE_TEXT, "footer_dibl 0.0545\n", ""), "has no footer_dibl"),
    "missing_gate_key": (edit(EXAMPLE_TEXT, "gate_curvature -0.5\n", ""), "has no gate_curvature"),
    "missing_corner": (edit(EXAMPLE_TEXT, "corner ff_hot\n", ""), "has no corner"),
    "unknown_key": (EXAMPLE_TEXT + "clamp_reference_v 0.3\n", "unknown key clamp_reference_v"),
    "repeated_key": (EXAMPLE_TEXT + "cells 128\n", "cells given twice"),
    "trailing_word": (edit(EXAMPLE_TEXT, "cells 256", "cells 256 cells"), "cells takes one number"),
    "garbled_gate_slope": (edit(EXAMPLE_TEXT, "gate_slope 2.4", "gate_slope 2.4V"), "gate_slope takes one number"),
    "garbled_gate_curvature": (edit(EXAMPLE_TEXT, "gate_curvature -0.5", "gate_curvature -O.5"),
                               "gate_curvature takes one number"),
    "zero_gate_current": (edit(EXAMPLE_TEXT, "gate_i0 3e-11", "gate_i0 0"), "gate_i0 is 0"),
    "negative_gate_current": (edit(EXAMPLE_TEXT, "gate_i0 3e-11", "gate_i0 -3e-11"), "gate_i0 is -3e-11"),
    "gate_above_sink": (edit(EXAMPLE_TEXT, "gate_i0 3e-11", "gate_i0 0.001"), "no offset below the supply at 1.32 V"),
    "zero_current": (edit(EXAMPLE_TEXT, "clamp_i0 1.59e-06", "clamp_i0 0"), "clamp_i0 is 0"),
    "negative_table_current": (edit(EXAMPLE_TEXT, "sleep 1.08 ", "sleep 1.08 -"), "i_periphery is -6.11e-08"),
    "zero_switch": (edit(EXAMPLE_TEXT, "0.0031 1.04e-09", "0.0031 0"), "i_switch is 0"),
    "switch_above_periphery": (edit(EXAMPLE_TEXT, "0.0031 1.04e-09", "0.0031 6.2e-08"), "not a share"),
    "negative_sequencer_supply": (edit(EXAMPLE_TEXT, " 0.0031 ", " -0.0031 "), "vdd_seq -0.0031 outside"),
    "sequencer_supply_at_vdd": (edit(EXAMPLE_TEXT, " 0.0031 ", " 1.08 "), "vdd_seq 1.08 outside"),
    "short_row": (edit(EXAMPLE_TEXT, "awake 0.6 ", "awake "), "an awake row takes two numbers"),
    "long_row": (edit(EXAMPLE_TEXT, "sleep 0.6 ", "sleep 0.6 0.15 "), "a sleep row takes four numbers"),
    "repeated_sleep_row": (EXAMPLE_TEXT + SLEEP_ROWS[0] + "\n", "sleep row at 1.32 V given twice"),
    "repeated_awake_row": (EXAMPLE_TEXT + AWAKE_ROWS[-1] + "\n", "awake row at 0.6 V given twice"),
    "one_sleep_supply": (without("sleep ", "sleep 0.96 "), "sleep table needs two supplies"),
    "one_awake_supply": (without("awake ", "awake 0.96 "), "awake table needs two supplies"),
    "no_sleep_table": ("".join(line for line in EXAMPLE_TEXT.splitlines(keepends=True) if not line.startswith("sleep ")),
                       "sleep table needs two supplies"),
    "thirteen_sleep_supplies": (EXAMPLE_TEXT + "".join(f"sleep {supply} 4.8e-08 0.002 7.5e-10\n" for supply in EXTRA),
                                "more than 12 sleep rows"),
    "thirteen_awake_supplies": (EXAMPLE_TEXT + "".join(f"awake {supply} 1.27e-07\n" for supply in EXTRA),
                                "more than 12 awake rows"),
    "empty": ("", "has no corner"),
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_parameters(bench, name, tmp_path):
    text, message = BROKEN[name]
    params = tmp_path / "params.txt"
    params.write_text(text)
    result = run(bench, f"+params={params}", "+vdd=1.32")
    assert result.returncode != 0
    assert "budlow_model:" in result.stdout + result.stderr
    assert message in result.stdout + result.stderr
    assert "standby_na" not in result.stdout


@pytest.mark.parametrize("plusargs", [
    ["+params=" + str(CASES / "model_params_garbled.txt"), "+vdd=1.32"],
    ["+params=" + str(CASES / "model_params_ragged.txt"), "+vdd=1.32"],
    ["+params=" + str(CASES / "model_params_absent.txt"), "+vdd=1.32"],
    ["+vdd=1.32"],
    ["+params=" + str(EXAMPLE)],
    ["+params=" + str(EXAMPLE), "+vdd=-1"],
], ids=["garbled", "ragged", "absent", "no_params", "no_supply", "negative_supply"])
def test_bench_fails_without_input(bench, plusargs):
    result = run(bench, *plusargs)
    assert result.returncode != 0
    assert "standby_na" not in result.stdout


@pytest.mark.parametrize("change", [
    ("if (WE)", "if (!WE)"),
    ("memory[A] <= D;", "memory[A ^ 4'd1] <= D;"),
    ("assign SLP_N = !latch;", "assign SLP_N = 1'b1;"),
    ("assign latch_n = !(((SLEEP_ACK && SEQ_RST_N) || latch) && SLEEP && RST_N);",
     "assign latch_n = !((SLEEP_ACK && SEQ_RST_N) && SLEEP && RST_N);"),
])
def test_bench_catches_broken_model(change, tmp_path):
    model = ROOT / "model" / "budlow_model.sv"
    broken = tmp_path / "budlow_model.sv"
    broken.write_text(edit(model.read_text(), *change))
    image = compile_bench([SOURCES[0], SOURCES[1], broken, SOURCES[3]], tmp_path / "tb.vvp")
    result = run(image, f"+params={EXAMPLE}", "+vdd=1.32")
    assert result.returncode != 0 or figures(result.stdout)["failures"] > 0
