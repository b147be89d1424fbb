# Touchstone reader tests

import numpy as np
import pytest
from conftest import CASES, GRID_HZ

from vernier_rf.touchstone import TouchstoneError, read_s2p


def lines_of(name):
    return (CASES / name).read_text().splitlines(keepends=True)


def test_reads_ngspice_file():
    network = read_s2p(CASES / "pi45.s2p", GRID_HZ)
    assert network.s.shape == (13, 2, 2)
    np.testing.assert_allclose(network.f, GRID_HZ)
    np.testing.assert_allclose(network.z0, 50)


def test_cut_mid_row_fails(tmp_path):
    text = (CASES / "pi45.s2p").read_text()
    cut = tmp_path / "cut.s2p"
    cut.write_text(text[: text.rindex("e-01") + 2] + "\n")
    with pytest.raises(TouchstoneError, match="truncated row"):
        read_s2p(cut)


def test_cut_without_line_end_fails(tmp_path):
    text = (CASES / "pi45.s2p").read_text().rstrip()
    cut = tmp_path / "cut.s2p"
    cut.write_text(text[:-1])
    with pytest.raises(TouchstoneError, match="no line end"):
        read_s2p(cut)


def test_missing_rows_fail_on_grid(tmp_path):
    short = tmp_path / "short.s2p"
    short.write_text("".join(lines_of("pi45.s2p")[:-3]))
    read_s2p(short)
    with pytest.raises(TouchstoneError, match="truncated: 10 frequencies, expected 13"):
        read_s2p(short, GRID_HZ)


def test_other_grid_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="grid has"):
        read_s2p(CASES / "pi45.s2p", GRID_HZ * 1.01)


def test_non_numeric_field_fails(tmp_path):
    lines = lines_of("pi45.s2p")
    lines[8] = lines[8].replace("e-01", "e-O1", 1)
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("".join(lines))
    with pytest.raises(TouchstoneError, match="non-numeric") as caught:
        read_s2p(garbled)
    assert caught.value.line == 9


def test_wrong_column_count_fails(tmp_path):
    lines = lines_of("pi45.s2p")
    lines[7] = lines[7].rstrip() + "  1.0\n"
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("".join(lines))
    with pytest.raises(TouchstoneError, match="wrong column count"):
        read_s2p(garbled)


def test_missing_option_line_fails(tmp_path):
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("".join(line for line in lines_of("pi45.s2p") if not line.startswith("#")))
    with pytest.raises(TouchstoneError, match="option line"):
        read_s2p(garbled)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(TouchstoneError, match="cannot read"):
        read_s2p(tmp_path / "absent.s2p")
    (tmp_path / "empty.s2p").write_text("")
    with pytest.raises(TouchstoneError, match="empty"):
        read_s2p(tmp_path / "empty.s2p")


@pytest.mark.parametrize("unit, scale", [("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3), ("Hz", 1.0)])
def test_reads_every_frequency_unit(tmp_path, unit, scale):
    print(f"pi section written in {unit}")
    lines = lines_of("pi45.s2p")
    rows = []
    for line in lines:
        if line.startswith("#"):
            rows.append(f"# {unit} S RI R 50\n")
        elif line.startswith("!") or not line.strip():
            rows.append(line)
        else:
            fields = line.split()
            rows.append(" ".join([f"{float(fields[0]) / scale:.9g}", *fields[1:]]) + "\n")
    path = tmp_path / f"pi45_{unit}.s2p"
    path.write_text("".join(rows))
    network = read_s2p(path, GRID_HZ)
    np.testing.assert_allclose(network.f, GRID_HZ, rtol=1e-12)
    np.testing.assert_array_equal(network.s, read_s2p(CASES / "pi45.s2p", GRID_HZ).s)


@pytest.mark.parametrize("unit", ["MHz", "kHz"])
def test_wrong_unit_fails_on_grid(tmp_path, unit):
    print(f"GHz figures under a {unit} option line")
    path = tmp_path / "mislabelled.s2p"
    path.write_text(f"# {unit} S RI R 50\n 2.1 0 0 0.7071 -0.7071 0.7071 -0.7071 0 0\n")
    with pytest.raises(TouchstoneError, match="grid has 2.1e\\+09 Hz"):
        read_s2p(path, [2.1e9])


def test_reads_ngspice_file_on_trim_grid():
    print("ngspice file at 2.1 GHz alone")
    network = read_s2p(CASES / "pi45_2g1.s2p", [2.1e9])
    assert network.s.shape == (1, 2, 2)
    assert -np.degrees(np.angle(network.s[0, 1, 0])) == pytest.approx(45.0, abs=1e-4)
    with pytest.raises(TouchstoneError, match="1 frequencies, expected 13"):
        read_s2p(CASES / "pi45_2g1.s2p", GRID_HZ)
