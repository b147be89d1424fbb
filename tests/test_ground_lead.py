# Largest ground inductance

import pytest

from vernier_rf.ground_lead import largest_inductance, main, merge, overall, read_record, spice_value
from vernier_rf.inputs import InputError

RECORD = """\
sparams_package typ lgnd=0.5n: range_1g8_deg=58.0, il_2g4_db=2.2, rl_min_db=12.0, loss_spread_db=1.6
sparams_package typ lgnd=1n: range_1g8_deg=59.0, il_2g4_db=2.3, rl_min_db=11.0, loss_spread_db=1.6
sparams_package typ lgnd=2n: range_1g8_deg=60.0, il_2g4_db=2.4, rl_min_db=9.0, loss_spread_db=1.7
Not a sign-off. Schematic of shifter; runs in build/package/typ/spec
"""


def figures(rl, span):
    return {"rl_min_db": rl, "range_1g8_deg": span}


def test_reads_spice_numbers():
    assert spice_value("0.5n") == pytest.approx(0.5e-9)
    assert spice_value("1.5e-9") == pytest.approx(1.5e-9)
    assert spice_value("2Meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        spice_value("half")


def test_known_answer():
    swept = {0.5e-9: figures(12.0, 58.0), 1e-9: figures(11.0, 59.0), 2e-9: figures(9.0, 60.0)}
    henries, how, figure = largest_inductance(swept)
    assert henries == pytest.approx(1.5e-9)
    assert (how, figure) == ("interpolated", "rl_min_db")


def test_either_order_gives_the_same_answer():
    points = [(0.5e-9, figures(12.0, 58.0)), (1e-9, figures(11.0, 59.0)), (2e-9, figures(9.0, 60.0))]
    rising = largest_inductance(dict(points))
    falling = largest_inductance(dict(reversed(points)))
    assert rising == falling


def test_lowest_crossing_wins():
    # Range falls through 45 deg at 1.25 nH, before the return loss at 1.5 nH
    swept = {1e-9: figures(11.0, 50.0), 2e-9: figures(9.0, 30.0)}
    henries, how, figure = largest_inductance(swept)
    assert henries == pytest.approx(1.25e-9)
    assert figure == "range_1g8_deg"


def test_takes_the_first_failure():
    swept = {1e-9: figures(11.0, 50.0), 2e-9: figures(9.0, 50.0), 3e-9: figures(12.0, 50.0)}
    assert largest_inductance(swept)[0] == pytest.approx(1.5e-9)


def test_bounds_outside_the_sweep():
    assert largest_inductance({1e-9: figures(11.0, 50.0), 2e-9: figures(10.5, 50.0)})[:2] == (2e-9, "above")
    assert largest_inductance({1e-9: figures(9.5, 50.0), 2e-9: figures(9.0, 50.0)})[:2] == (1e-9, "below")


def test_overall_is_the_worst_corner():
    results = {"typ": (1.5e-9, "interpolated", "rl_min_db"), "slow_hot": (1.2e-9, "interpolated", "rl_min_db"),
               "fast_cold": (3e-9, "above", None)}
    assert overall(results) == (1.2e-9, "interpolated", "slow_hot")


def test_refuses_one_point():
    with pytest.raises(ValueError, match="two inductances"):
        largest_inductance({1e-9: figures(11.0, 50.0)})


def test_reads_a_record_in_either_order(tmp_path):
    forward = tmp_path / "forward.txt"
    backward = tmp_path / "backward.txt"
    lines = RECORD.splitlines(keepends=True)
    forward.write_text(RECORD)
    backward.write_text("".join(reversed(lines)))
    assert read_record(forward) == read_record(backward)
    assert sorted(read_record(forward)["typ"]) == pytest.approx([0.5e-9, 1e-9, 2e-9])


def test_missing_record(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        read_record(tmp_path / "package_typ.txt")


@pytest.mark.parametrize("text, message", [
    ("", "no swept point"),
    ("sparams_package typ lgnd=1n: range_1g8_deg=58.0, il_2g4_db=2.2\n", "no rl_min_db"),
    ("sparams_package typ lgnd=1n: range_1g8_deg=58.0, rl_min_db=abc\n", "not a number"),
    ("sparams_package typ lgnd=1n: range_1g8_deg=nan, rl_min_db=11.0\n", "not finite"),
    ("sparams_package typ lgnd=1x: range_1g8_deg=58.0, rl_min_db=11.0\n", "not a SPICE number"),
    ("sparams_package typ: range_1g8_deg=58.0, rl_min_db=11.0\n", "not a figure line"),
    ("sparams_package typ vdd=1.2: range_1g8_deg=58.0, rl_min_db=11.0\n", "swept vdd"),
    ("sparams_package typ lgnd=1n: range_1g8_deg=58.0 rl_min_db=11.0\n", "not a figure"),
    ("Traceback (most recent call last):\n", "not a figure line"),
    (RECORD + RECORD.splitlines()[0] + "\n", "printed twice"),
])
def test_refuses_a_garbled_record(tmp_path, text, message):
    record = tmp_path / "package_typ.txt"
    record.write_text(text)
    with pytest.raises(InputError, match=message):
        read_record(record)


def test_refuses_a_point_in_two_records(tmp_path):
    record = tmp_path / "package_typ.txt"
    record.write_text(RECORD)
    points = read_record(record)
    with pytest.raises(InputError, match="another record"):
        merge([(record, points), (record, points)])


def test_command_prints_each_corner_and_the_overall(tmp_path, capsys):
    record = tmp_path / "package_typ.txt"
    record.write_text(RECORD)
    assert main([str(record)]) == 0
    out = capsys.readouterr().out
    assert "typ: largest ground inductance 1.500 nH, interpolated linearly" in out
    assert "overall: largest ground inductance 1.500 nH" in out


def test_command_fails_on_a_missing_record(tmp_path, capsys):
    assert main([str(tmp_path / "package_typ.txt")]) == 1
    assert "no such file" in capsys.readouterr().err
