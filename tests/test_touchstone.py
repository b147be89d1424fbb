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
