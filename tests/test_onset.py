# Junction onset reduction

import pytest

from vernier_rf.inputs import InputError
from vernier_rf.onset import lowest_channel, onset_dbm


def test_interpolates_the_crossing():
    points = [(2.0, 0.20), (4.0, 0.10), (6.0, -0.10), (8.0, -0.50)]
    assert onset_dbm(points) == pytest.approx(7.0)


def test_order_of_runs_does_not_matter():
    points = [(8.0, -0.50), (2.0, 0.20), (6.0, -0.10), (4.0, 0.10)]
    assert onset_dbm(points) == pytest.approx(7.0)


def test_takes_the_first_crossing():
    # A node that dips past the threshold and comes back is already conducting
    points = [(2.0, 0.0), (4.0, -0.40), (6.0, -0.20), (8.0, -0.60)]
    assert onset_dbm(points) == pytest.approx(2.0 + 2.0 * 0.3 / 0.4)


def test_threshold_is_forward_bias():
    points = [(0.0, 0.0), (10.0, -1.0)]
    assert onset_dbm(points) == pytest.approx(3.0)
    assert onset_dbm(points, forward_v=0.5) == pytest.approx(5.0)


def test_no_crossing_in_range():
    assert onset_dbm([(2.0, 1.0), (8.0, 0.1)]) is None


def test_refuses_onset_below_range():
    with pytest.raises(ValueError, match="already past"):
        onset_dbm([(2.0, -0.35), (8.0, -0.9)])


def test_refuses_repeated_drive():
    with pytest.raises(ValueError, match="same drive"):
        onset_dbm([(2.0, 0.1), (2.0, 0.0), (6.0, -0.5)])


def test_refuses_one_level():
    with pytest.raises(ValueError, match="two drive levels"):
        onset_dbm([(2.0, 0.1)])


def test_reads_both_states(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("iip3_off_dbm = 38.5\nmin_channel_off_v = 0.412\nmin_channel_on_v = -0.0021\n")
    assert lowest_channel(log) == {"off": pytest.approx(0.412), "on": pytest.approx(-0.0021)}


@pytest.mark.parametrize("text, message", [
    ("min_channel_off_v = 0.4\n", "no min_channel_on_v"),
    ("min_channel_off_v = 0.4\nmin_channel_on_v = abc\n", "not a number"),
    ("min_channel_off_v = 0.4\nmin_channel_on_v = nan\n", "not finite"),
    ("min_channel_off_v = 0.4\nmin_channel_off_v = 0.3\nmin_channel_on_v = 0.1\n", "twice"),
])
def test_refuses_garbled_log(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(InputError, match=message):
        lowest_channel(log)


def test_refuses_missing_log(tmp_path):
    with pytest.raises(OSError):
        lowest_channel(tmp_path / "run.log")
