import pytest

from measure import power
from measure.standby import MeasureError

VDD = 1.2
PERIOD = 50e-9
STEP = 0.5e-9
END = 300e-9
OPS = ["write 25.000 3 00ff", "window 50.000 0 0000", "read 75.000 3 00ff",
       "read 125.000 4 ff00", "window 150.000 0 0000"]


def clock(t):
    phase = (t - 25e-9) % PERIOD
    return VDD if t >= 25e-9 and phase < PERIOD / 2 else 0.0


def drawn(t, inside, outside):
    return inside if 50e-9 <= t <= 150e-9 else outside


def record(tmp_path, inside=10e-6, outside=40e-6, word_after_read=0x00FF):
    """Supply current drawn, in amperes, inside and outside the marked window."""
    names = (["time", "i(vsupply)", "v(vdd_source)", "v(clk)", "v(vdd_m)"] + [f"v(q{b})" for b in range(16)]
             + [f"v(xdut.xmacro.wl{r})" for r in range(16)])
    lines = [" ".join(names)]
    for index in range(int(round(END / STEP)) + 1):
        t = index * STEP
        word = 0
        if t >= 80e-9:
            word = word_after_read
        if t >= 130e-9:
            word = 0xFF00
        values = [t, -drawn(t, inside, outside), VDD, clock(t), VDD] + [VDD * (word >> b & 1) for b in range(16)]
        values += [0.0] * 16
        lines.append(" ".join(f"{v:.6e}" for v in values))
    path = tmp_path / "power.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def ops(tmp_path, lines=OPS):
    path = tmp_path / "power.ops"
    path.write_text("# kind time_ns address data_hex\n" + "\n".join(lines) + "\n")
    return path


def test_power_inside_the_window(tmp_path):
    result = power.evaluate(str(record(tmp_path)), str(ops(tmp_path)))
    assert result["p_active_uw"] == pytest.approx(12.0, rel=0.02)
    assert result["bit_errors"] == 0
    assert result["bits_checked"] == 32


def test_power_follows_the_marks(tmp_path):
    result = power.evaluate(str(record(tmp_path, inside=40e-6, outside=10e-6)), str(ops(tmp_path)))
    assert result["p_active_uw"] == pytest.approx(48.0, rel=0.02)


def test_current_into_the_supply_is_negative_power(tmp_path):
    result = power.evaluate(str(record(tmp_path, inside=-10e-6)), str(ops(tmp_path)))
    assert result["p_active_uw"] == pytest.approx(-12.0, rel=0.02)


def test_wrong_read_counts(tmp_path):
    result = power.evaluate(str(record(tmp_path, word_after_read=0x00FE)), str(ops(tmp_path)))
    assert result["bit_errors"] == 1


@pytest.mark.parametrize("lines", [OPS[:-1], OPS + ["window 200.000 0 0000"],
                                   [line.replace("window", "mark") for line in OPS]])
def test_window_needs_two_marks(tmp_path, lines):
    with pytest.raises(MeasureError, match="marks 'window'"):
        power.evaluate(str(record(tmp_path)), str(ops(tmp_path, lines)))


def test_window_past_the_record(tmp_path):
    lines = OPS[:-1] + ["window 400.000 0 0000"]
    with pytest.raises(MeasureError, match="outside the record"):
        power.evaluate(str(record(tmp_path)), str(ops(tmp_path, lines)))


def test_missing_supply_vector(tmp_path):
    path = record(tmp_path)
    path.write_text(path.read_text().replace("i(vsupply)", "i(vbench)", 1))
    with pytest.raises(MeasureError, match="vsupply"):
        power.evaluate(str(path), str(ops(tmp_path)))


def test_garbled_record(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not numeric"):
        power.evaluate(str(path), str(ops(tmp_path)))


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        power.evaluate(str(tmp_path / "none.txt"), str(ops(tmp_path)))


def test_main_prints_figures(tmp_path, capsys):
    record(tmp_path)
    ops(tmp_path)
    assert power.main([str(tmp_path / "power.txt")]) == 0
    out = capsys.readouterr().out
    assert "p_active_uw = 12" in out
    assert "bit_errors = 0" in out
