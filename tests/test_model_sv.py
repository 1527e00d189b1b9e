import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXAMPLE = CASES / "model_params_example.txt"
CLOSED_FORM = CASES / "model_params_closed_form.txt"
SOURCES = [ROOT / "model" / "budlow_model_tb.sv", ROOT / "model" / "budlow_model.sv", ROOT / "rtl" / "budlow_seq.sv"]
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


def array_and_sink(p, vdd, vs):
    vt = BOLTZMANN * (p["temperature_c"] + 273.15) / CHARGE

    def drain(v):
        return 1 - math.exp(-v / vt)

    def gate(body):
        return math.exp((-body * vs + p["dibl"] * (vdd - p["reference_v"])) / (p["slope_factor"] * vt))

    array = p["cells"] * drain(vdd - vs) * (
        p["access_i0"] * gate(1 + p["body_effect"] + p["dibl"])
        + p["pulldown_i0"] * gate(p["body_effect"] + p["dibl"])
        + p["pullup_i0"] * math.exp(p["pullup_dibl"] * (vdd - vs - p["reference_v"]) / vt))
    sink = drain(vs) * (
        p["clamp_i0"] * math.exp((vs - p["clamp_reference_v"]) / (p["clamp_slope_factor"] * vt))
        + p["footer_i0"] * math.exp(p["footer_dibl"] * (vs - p["clamp_reference_v"]) / vt))
    return array, sink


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


@pytest.mark.parametrize("vdd", [1.32, 0.7])
def test_closed_form(bench, vdd):
    p = scalars(CLOSED_FORM)
    vt = BOLTZMANN * (p["temperature_c"] + 273.15) / CHARGE
    n, m = p["slope_factor"], p["clamp_slope_factor"]
    offset = ((math.log(p["cells"] * p["access_i0"] / p["clamp_i0"]) + p["clamp_reference_v"] / (m * vt))
              / (1 / (n * vt) + 1 / (m * vt)))
    result = simulate(bench, CLOSED_FORM, vdd)
    assert result["offset_mv"] == pytest.approx(offset * 1000, abs=0.1)

    def array(vs):
        return p["cells"] * p["access_i0"] * math.exp(-vs / (n * vt)) * (1 - math.exp(-(vdd - vs) / vt))

    fraction = vt * math.log(2) / vdd
    other = p["other_i0"] * math.exp((vdd - p["reference_v"]) / p["other_v"])
    switch = 2e-9 * (1 - math.exp(-(1 - fraction) * vdd / vt))
    rest = 40e-9 * math.exp((vdd - 1.32) / 0.25 + (fraction - 0.5) / 0.4)
    awake = 30e-9 * math.exp((vdd - 1.32) / 0.3)
    vs = result["offset_mv"] / 1000
    assert result["vdd_seq_mv"] == pytest.approx(fraction * vdd * 1000, abs=1e-3)
    assert result["i_array_na"] == pytest.approx(array(vs) * 1e9, rel=1e-4)
    assert result["i_switch_na"] == pytest.approx(switch * 1e9, rel=1e-4)
    assert result["i_rest_na"] == pytest.approx(rest * 1e9, rel=1e-4)
    assert result["standby_na"] == pytest.approx((array(vs) + other + switch + rest) * 1e9, rel=1e-4)
    assert result["awake_na"] == pytest.approx((array(0) + other + awake) * 1e9, rel=1e-4)
    assert result["reduction"] == pytest.approx(array(0) / array(vs), rel=1e-4)
    assert result["failures"] == 0


def test_standby_rises_with_supply(bench):
    standby = [simulate(bench, EXAMPLE, vdd)["standby_na"] for vdd in (0.6, 0.75, 0.9, 1.08, 1.2, 1.32)]
    assert all(low < high for low, high in zip(standby, standby[1:])), standby


def edit(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


EXAMPLE_TEXT = EXAMPLE.read_text()
BROKEN = {
    "missing_key": edit(EXAMPLE_TEXT, "footer_dibl 0.08\n", ""),
    "missing_corner": edit(EXAMPLE_TEXT, "corner ff_hot\n", ""),
    "unknown_key": EXAMPLE_TEXT + "gain 2\n",
    "repeated_key": EXAMPLE_TEXT + "cells 128\n",
    "trailing_word": edit(EXAMPLE_TEXT, "cells 256", "cells 256 cells"),
    "zero_current": edit(EXAMPLE_TEXT, "clamp_i0 8e-08", "clamp_i0 0"),
    "negative_table_current": edit(EXAMPLE_TEXT, "sleep 1.08 0.3 ", "sleep 1.08 0.3 -"),
    "short_row": edit(EXAMPLE_TEXT, "awake 0.6 ", "awake "),
    "repeated_row": EXAMPLE_TEXT + [line for line in EXAMPLE_TEXT.splitlines() if line.startswith("sleep")][0] + "\n",
    "one_fraction": "\n".join(line for line in EXAMPLE_TEXT.splitlines()
                              if not line.startswith("sleep") or " 0.05 " in line) + "\n",
    "empty": "",
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_parameters(bench, name, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(BROKEN[name])
    result = run(bench, f"+params={params}", "+vdd=1.32")
    assert result.returncode != 0
    assert "budlow_model:" in result.stdout + result.stderr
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
    image = compile_bench([SOURCES[0], broken, SOURCES[2]], tmp_path / "tb.vvp")
    result = run(image, f"+params={EXAMPLE}", "+vdd=1.32")
    assert result.returncode != 0 or figures(result.stdout)["failures"] > 0
