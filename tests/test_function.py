import pytest

from measure import function
from measure.standby import MeasureError

VDD = 1.2
PERIOD = 50e-9
STEP = 0.5e-9
END = 300e-9


def clock(t):
    phase = (t - 25e-9) % PERIOD
    return VDD if t >= 25e-9 and phase < PERIOD / 2 else 0.0


def record(tmp_path, q_levels, bumps=(), extra_rows=None):
    """q_levels: list of (from_time, word) giving Q after each time; bumps: (row, start, stop, volts)."""
    names = ["time", "v(clk)", "v(vdd_m)"] + [f"v(q{b})" for b in range(16)] + [f"v(xdut.wl{r})" for r in range(16)]
    lines = [" ".join(names)]
    steps = int(round(END / STEP))
    for index in range(steps + 1):
        t = index * STEP
        word = 0
        for start, value in q_levels:
            if t >= start:
                word = value
        q = [VDD * (word >> b & 1) for b in range(16)]
        wl = [0.0] * 16
        for row, start, stop, volts in bumps:
            if start <= t <= stop:
                wl[row] = volts
        values = [t, clock(t), VDD] + q + wl
        lines.append(" ".join(f"{v:.6e}" for v in values))
    path = tmp_path / "function.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def ops(tmp_path, lines):
    path = tmp_path / "function.ops"
    path.write_text("# kind time_ns address data_hex\n" + "\n".join(lines) + "\n")
    return path


BASE_OPS = ["write 25.000 3 00ff", "read 75.000 3 00ff", "read 125.000 4 ff00"]
ADDRESSED = [(3, 27e-9, 35e-9, VDD), (3, 77e-9, 85e-9, VDD), (4, 127e-9, 135e-9, VDD)]


def test_clean_readback_and_disturb_peak(tmp_path):
    data = record(tmp_path, [(80e-9, 0x00FF), (130e-9, 0xFF00)], ADDRESSED + [(5, 128e-9, 132e-9, 0.2)])
    result = function.evaluate(str(data), str(ops(tmp_path, BASE_OPS)))
    assert result["bit_errors"] == 0
    assert result["bits_checked"] == 32
    assert result["wl_unaddressed_peak_mv"] == pytest.approx(200, abs=1)


def test_one_wrong_bit(tmp_path):
    data = record(tmp_path, [(80e-9, 0x00FE), (130e-9, 0xFF00)], ADDRESSED)
    result = function.evaluate(str(data), str(ops(tmp_path, BASE_OPS)))
    assert result["bit_errors"] == 1


def test_inverted_word_counts_every_bit(tmp_path):
    data = record(tmp_path, [(80e-9, 0xFF00), (130e-9, 0xFF00)], ADDRESSED)
    result = function.evaluate(str(data), str(ops(tmp_path, BASE_OPS)))
    assert result["bit_errors"] == 16


def test_output_left_in_the_middle_is_an_error(tmp_path):
    data = record(tmp_path, [(80e-9, 0x00FF), (130e-9, 0xFF00)], ADDRESSED)
    lines = data.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(q8)")
    patched = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if float(fields[0]) >= 130e-9:
            fields[column] = f"{0.55 * VDD:.6e}"
        patched.append(" ".join(fields))
    data.write_text("\n".join(patched) + "\n")
    result = function.evaluate(str(data), str(ops(tmp_path, BASE_OPS)))
    assert result["bit_errors"] == 1


@pytest.mark.parametrize("first,second", [(0.1, 0.3), (0.3, 0.1)])
def test_worst_disturb_in_both_orders(tmp_path, first, second):
    bumps = ADDRESSED + [(5, 78e-9, 82e-9, first), (6, 128e-9, 132e-9, second)]
    data = record(tmp_path, [(80e-9, 0x00FF), (130e-9, 0xFF00)], bumps)
    result = function.evaluate(str(data), str(ops(tmp_path, BASE_OPS)))
    assert result["wl_unaddressed_peak_mv"] == pytest.approx(300, abs=1)


def test_addressed_row_is_not_a_disturb(tmp_path):
    data = record(tmp_path, [(80e-9, 0x00FF), (130e-9, 0xFF00)], ADDRESSED)
    result = function.evaluate(str(data), str(ops(tmp_path, BASE_OPS)))
    assert result["wl_unaddressed_peak_mv"] == pytest.approx(0, abs=1)


def test_blocked_write_addresses_no_row(tmp_path):
    lines = BASE_OPS + ["blocked 175.000 3 ffff"]
    bumps = ADDRESSED + [(3, 177e-9, 185e-9, VDD)]
    data = record(tmp_path, [(80e-9, 0x00FF), (130e-9, 0xFF00)], bumps)
    result = function.evaluate(str(data), str(ops(tmp_path, lines)))
    assert result["wl_unaddressed_peak_mv"] == pytest.approx(1200, abs=1)


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        function.evaluate(str(tmp_path / "none.txt"), str(ops(tmp_path, BASE_OPS)))


def test_missing_ops(tmp_path):
    data = record(tmp_path, [(80e-9, 0x00FF)], ADDRESSED)
    with pytest.raises(MeasureError, match="no such file"):
        function.evaluate(str(data), str(tmp_path / "none.ops"))


@pytest.mark.parametrize("line", ["read 75.000 3", "read abc 3 00ff", "read 75.000 16 00ff", "read 75.000 3 1ffff"])
def test_garbled_ops(tmp_path, line):
    data = record(tmp_path, [(80e-9, 0x00FF)], ADDRESSED)
    with pytest.raises(MeasureError):
        function.evaluate(str(data), str(ops(tmp_path, ["write 25.000 3 00ff", line])))


def test_no_read_fails(tmp_path):
    data = record(tmp_path, [(80e-9, 0x00FF)], ADDRESSED)
    with pytest.raises(MeasureError, match="no read"):
        function.evaluate(str(data), str(ops(tmp_path, ["write 25.000 3 00ff"])))


def test_missing_wordline_vector(tmp_path):
    data = record(tmp_path, [(80e-9, 0x00FF), (130e-9, 0xFF00)], ADDRESSED)
    text = data.read_text().replace("v(xdut.wl15)", "v(xdut.wlx)")
    data.write_text(text)
    with pytest.raises(MeasureError, match="wl15"):
        function.evaluate(str(data), str(ops(tmp_path, BASE_OPS)))


def test_truncated_record(tmp_path):
    data = record(tmp_path, [(80e-9, 0x00FF), (130e-9, 0xFF00)], ADDRESSED)
    lines = data.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:10])
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="truncated"):
        function.evaluate(str(data), str(ops(tmp_path, BASE_OPS)))


def test_read_without_clock_edge_fails(tmp_path):
    data = record(tmp_path, [(80e-9, 0x00FF), (130e-9, 0xFF00)], ADDRESSED)
    with pytest.raises(MeasureError, match="no CLK edge"):
        function.evaluate(str(data), str(ops(tmp_path, BASE_OPS[:2] + ["read 100.000 3 00ff"] + BASE_OPS[2:])))


def test_operations_out_of_order_fail(tmp_path):
    data = record(tmp_path, [(80e-9, 0x00FF), (130e-9, 0xFF00)], ADDRESSED)
    with pytest.raises(MeasureError, match="line 5 goes back in time"):
        function.evaluate(str(data), str(ops(tmp_path, BASE_OPS + ["read 100.000 3 00ff"])))
