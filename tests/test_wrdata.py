# wrdata reader tests

import numpy as np
import pytest
from conftest import CASES

from vernier_rf.wrdata import WrdataError, read_wrdata


def test_reads_ngspice_pairs():
    data = read_wrdata(CASES / "rc_tran.txt")
    assert data.values.shape == (2, len(data.scale))
    assert data.scale[0] == 0 and data.scale[-1] == pytest.approx(0.4e-9)
    # The source is at 1 V after its edge and the RC output lags it
    assert data.values[0][-1] == pytest.approx(1.0)
    assert 0 < data.values[1][-1] < 1


def test_reads_vector_names(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(" time v(a) time v(rf_out)\n 0 1 0 2\n 1e-9 3 1e-9 4\n")
    data = read_wrdata(path)
    assert data.names == ["v(a)", "v(rf_out)"]
    np.testing.assert_array_equal(data.vector("v(rf_out)"), [2, 4])


def test_reads_single_scale(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = read_wrdata(path)
    np.testing.assert_array_equal(data.vector("v(b)"), [2, 4])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" 0 1 0 2\n 1e-9 3 1e-9\n", "truncated row"),
        (" 0 1 0 2\n 1e-9 3 1e-9 4", "no line end"),
        (" 0 1 0 2\n 1e-9 3 1e-9 4\n 2e-9 5 2e-9 6 7\n 3e-9 1 3e-9 1\n", "wrong column count"),
        (" 0 1 0 2\n 1e-9 3 1e-9 x4\n", "non-numeric"),
        (" 0 1 0 2\n 1e-9 3 2e-9 4\n", "scale column"),
    ],
)
def test_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WrdataError, match=message) as caught:
        read_wrdata(path)
    assert "bad.txt" in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WrdataError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_error_names_the_line(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n 2e-9 nan? 2e-9 4\n")
    with pytest.raises(WrdataError) as caught:
        read_wrdata(path)
    assert caught.value.line == 3
    assert isinstance(caught.value, ValueError)
