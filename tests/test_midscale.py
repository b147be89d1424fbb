# Midscale run reduction

import numpy as np
import pytest

from vernier_rf import function, midscale

STEP = 10e-12
AMPLITUDE = 0.3


def settled_record(lags, step=STEP):
    """Output tone for the midscale schedule, each word settled at once."""
    time = np.arange(0, midscale.STOP + step, step)
    edges = np.array(midscale.EDGES)
    segment = np.searchsorted(edges, time, side="right")
    lag = np.radians(np.array(lags))[segment]
    return time, AMPLITUDE * np.cos(2 * np.pi * function.FREQUENCY * time - lag)


def with_offset(time, output, lag, start, stop, offset_deg):
    """The tone held offset_deg from lag between start and stop."""
    inside = (time > start) & (time < stop)
    shifted = AMPLITUDE * np.cos(2 * np.pi * function.FREQUENCY * time - np.radians(lag + offset_deg))
    return np.where(inside, shifted, output)


LAGS = [-11.0, 0.0, 0.3, 0.0]


def figures(time, output):
    return dict(midscale.reduce(time, output))


def test_settled_steps_read_no_excursion():
    print("each word settles at once: steps as given, no excursion, no time outside 1 deg")
    result = figures(*settled_record(LAGS))
    assert result["step_85_to_63_deg"] == pytest.approx(11.0, abs=0.05)
    assert result["step_63_to_64_deg"] == pytest.approx(0.3, abs=0.05)
    # A two-cycle window across an ideal step reads up to about half the step outside
    assert result["excursion_deg"] < 0.2
    assert result["outside_ns"] == 0
    assert result["latency_ns"] == 0


def test_spike_after_the_midscale_step():
    print("15 deg for 20 ns, starting 5 ns after the 63 to 64 edge")
    time, output = settled_record(LAGS)
    edge = midscale.EDGES[1]
    output = with_offset(time, output, LAGS[2], edge + 5e-9, edge + 25e-9, 15.0)
    result = figures(time, output)
    assert result["excursion_63_to_64_deg"] == pytest.approx(15.0, abs=0.6)
    assert result["excursion_deg"] == pytest.approx(15.0, abs=0.6)
    # 20 ns outside, read in two-cycle windows stepped by one cycle
    assert result["outside_63_to_64_ns"] == pytest.approx(21.0, abs=1.5)
    assert result["latency_63_to_64_ns"] == pytest.approx(25.0, abs=1.5)
    assert result["excursion_64_to_63_deg"] < 0.2


def test_dip_after_the_step_back():
    print("a dip of 12 deg after the 64 to 63 edge reads as an excursion too")
    time, output = settled_record(LAGS)
    edge = midscale.EDGES[2]
    output = with_offset(time, output, LAGS[3], edge + 2e-9, edge + 10e-9, -12.0)
    result = figures(time, output)
    assert result["excursion_64_to_63_deg"] == pytest.approx(12.0, abs=0.6)
    assert result["excursion_deg"] == pytest.approx(12.0, abs=0.6)


def test_the_85_to_63_step_stays_out_of_the_midscale_figure():
    print("an excursion at 85 to 63 is printed but is not the midscale figure")
    time, output = settled_record(LAGS)
    edge = midscale.EDGES[0]
    output = with_offset(time, output, LAGS[1], edge + 5e-9, edge + 15e-9, 20.0)
    result = figures(time, output)
    assert result["excursion_85_to_63_deg"] == pytest.approx(20.0, abs=0.6)
    assert result["excursion_deg"] < 0.2


def test_short_record_fails():
    print("a record that ends before the last segment")
    time, output = settled_record(LAGS)
    keep = time < 400e-9
    with pytest.raises(function.FunctionError, match="ends"):
        midscale.reduce(time[keep], output[keep])


def test_dropout_fails():
    print("rf_out drops out after the 63 to 64 edge")
    time, output = settled_record(LAGS)
    edge = midscale.EDGES[1]
    output = np.where((time > edge + 5e-9) & (time < edge + 10e-9), 0.0, output)
    with pytest.raises(function.FunctionError, match="drops to"):
        midscale.reduce(time, output)


def test_missing_record_fails(tmp_path):
    print("no midscale.txt in the run folder")
    with pytest.raises(ValueError, match="cannot read"):
        midscale.main(["midscale", str(tmp_path)])
