# Function run reduction

import os
import subprocess
import sys

import numpy as np
import pytest

from vernier_rf import function

STEP = 10e-12
VDD = 1.2


def synthetic_run(lags, words, amplitude=0.3, stuck=None, step=STEP):
    """Output tone and bank lines for the function schedule, settled at once."""
    time = np.arange(0, len(function.SEGMENTS) * function.DWELL + step, step)
    segment = np.minimum((time / function.DWELL).astype(int), len(function.SEGMENTS) - 1)
    lag = np.radians(np.array(lags))[segment]
    output = amplitude * np.cos(2 * np.pi * function.FREQUENCY * time - lag)
    bank = np.array(words)[segment]
    lines = [VDD * ((bank >> k) & 1) for k in range(8)]
    if stuck is not None:
        lines[stuck] = np.zeros_like(time)
    return time, output, lines


def expected_lags(span, share=function.expected_share):
    return [span * (0 if word in (0,) else 1 if word == 127 else share(word)) for word in function.SEGMENTS]


def figures(*args):
    return dict(function.reduce(*args, VDD))


def test_span_and_sign():
    print("span of a 70 deg line, lag positive")
    lags = expected_lags(70.0)
    time, output, lines = synthetic_run(lags, [function.linear_map(w) for w in function.SEGMENTS])
    result = figures(time, output, lines)
    assert result["span_deg"] == pytest.approx(70.0, abs=0.05)
    assert result["return_deg"] == pytest.approx(0.0, abs=0.05)
    assert result["bank_word_errors"] == 0
    assert result["word_err_pct"] < 0.2


def test_lead_reads_negative():
    print("a phase lead gives a negative span")
    lags = [-value for value in expected_lags(30.0)]
    time, output, lines = synthetic_run(lags, [function.linear_map(w) for w in function.SEGMENTS])
    assert figures(time, output, lines)["span_deg"] == pytest.approx(-30.0, abs=0.05)


def test_reversed_bank_bus_is_caught():
    print("bank bus reversed on b0..b7")
    reverse = [int(f"{function.linear_map(w):08b}"[::-1], 2) for w in function.SEGMENTS]
    lags = expected_lags(70.0)
    time, output, lines = synthetic_run(lags, reverse)
    # Bank words 0x7E and 0x81 read the same reversed, so only 85 shows it
    assert figures(time, output, lines)["bank_word_errors"] == 1


def test_stuck_bit_is_caught():
    print("bit 6 stuck low in the analog path")

    def stuck_share(word):
        bank = function.linear_map(word) & ~0x40
        low = function.line_lag_deg(0.0)
        return (function.line_lag_deg(function.bank_fraction(bank)) - low) / (function.line_lag_deg(1.0) - low)

    lags = [70.0 * (0 if w == 0 else stuck_share(w) / stuck_share(127)) for w in function.SEGMENTS]
    time, output, lines = synthetic_run(lags, [function.linear_map(w) for w in function.SEGMENTS])
    assert figures(time, output, lines)["word_err_pct"] > 5


def test_excursion_of_a_spike():
    print("a 20 deg spike after the 63 to 64 transition")
    lags = expected_lags(70.0)
    time, output, lines = synthetic_run(lags, [function.linear_map(w) for w in function.SEGMENTS])
    start = 5 * function.DWELL
    spike = (time > start + 20e-9) & (time < start + 45e-9)
    shifted = 0.3 * np.cos(2 * np.pi * function.FREQUENCY * time - np.radians(lags[5] + 20.0))
    output = np.where(spike, shifted, output)
    result = figures(time, output, lines)
    assert result["excursion_63_to_64_deg"] == pytest.approx(20.0, abs=1.0)
    # A two-cycle window across an ideal step reads up to about 0.5 deg outside
    assert result["excursion_0_to_127_deg"] < 1.0


def test_short_record_fails():
    print("a record cut before the last segment")
    lags = expected_lags(70.0)
    time, output, lines = synthetic_run(lags, [function.linear_map(w) for w in function.SEGMENTS])
    keep = time < 4 * function.DWELL
    with pytest.raises(function.FunctionError):
        function.reduce(time[keep], output[keep], [line[keep] for line in lines], VDD)


def test_missing_record_fails(tmp_path, monkeypatch):
    print("no function.txt in the run folder")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(ValueError):
        function.main(["function", str(tmp_path)])


def settled_run():
    lags = expected_lags(70.0)
    return lags, *synthetic_run(lags, [function.linear_map(w) for w in function.SEGMENTS])


def with_spike(time, output, lags, segment, offset_deg, start, stop):
    """Output whose phase sits offset_deg from the settled lag of a segment over part of its dwell."""
    begin = segment * function.DWELL
    inside = (time > begin + start) & (time < begin + stop)
    shifted = 0.3 * np.cos(2 * np.pi * function.FREQUENCY * time - np.radians(lags[segment] + offset_deg))
    return np.where(inside, shifted, output)


# Transition 0 to 127 rises by 70 deg and 127 to 0 falls by it. A spike beyond the
# far end reads from the far end, and one behind the near end from the near end.
@pytest.mark.parametrize("when", ["early", "late"])
@pytest.mark.parametrize(
    "segment, offset, expected",
    [(1, 12.0, 12.0), (1, -77.0, 7.0), (2, -12.0, 12.0), (2, 77.0, 7.0)],
)
def test_excursion_both_ways_early_and_late(when, segment, offset, expected):
    name = f"excursion_{function.SEGMENTS[segment - 1]}_to_{function.SEGMENTS[segment]}_deg"
    print(f"{name}: {offset:+g} deg from the settled value, {when} in the dwell")
    lags, time, output, lines = settled_run()
    start, stop = (0.3e-9, 3.3e-9) if when == "early" else (84e-9, 87e-9)
    output = with_spike(time, output, lags, segment, offset, start, stop)
    result = figures(time, output, lines)
    assert result[name] == pytest.approx(expected, abs=0.6)
    for other in range(1, len(function.SEGMENTS)):
        if other != segment:
            key = f"excursion_{function.SEGMENTS[other - 1]}_to_{function.SEGMENTS[other]}_deg"
            assert result[key] < 0.6


def test_excursion_inside_the_end_values_reads_zero():
    print("a swing between the two settled values is no excursion")
    lags, time, output, lines = settled_run()
    output = with_spike(time, output, lags, 1, -35.0, 10e-9, 20e-9)
    assert figures(time, output, lines)["excursion_0_to_127_deg"] < 0.6


def test_silent_output_fails():
    print("rf_out all zero")
    lags, time, output, lines = settled_run()
    with pytest.raises(function.FunctionError, match="no 2.1 GHz tone"):
        function.reduce(time, np.zeros_like(output), lines, VDD)


def test_silent_segment_fails():
    print("rf_out silent over the settled window of phase word 85")
    lags, time, output, lines = settled_run()
    output = np.where((time > 3.5 * function.DWELL) & (time < 4 * function.DWELL), 0.0, output)
    with pytest.raises(function.FunctionError, match="no 2.1 GHz tone in rf_out from 450 to 480 ns"):
        function.reduce(time, output, lines, VDD)


def test_dropout_in_a_transition_fails():
    print("rf_out drops out 10 ns after the step from 63 to 64")
    lags, time, output, lines = settled_run()
    start = 5 * function.DWELL
    output = np.where((time > start + 10e-9) & (time < start + 15e-9), 0.0, output)
    with pytest.raises(function.FunctionError, match="drops to"):
        function.reduce(time, output, lines, VDD)


def test_flat_phase_misses_the_shape():
    print("every segment at one phase, so the span is zero and no share matches the line")
    lags, time, output, lines = settled_run()
    flat = 0.3 * np.cos(2 * np.pi * function.FREQUENCY * time)
    result = figures(time, flat, lines)
    assert abs(result["span_deg"]) < 0.01
    assert result["word_err_pct"] > 5


def write_record(folder, time, output, lines):
    names = " ".join(["time", "v(rf_out)"] + [f"v(b{bit})" for bit in range(8)])
    np.savetxt(folder / "function.txt", np.column_stack((time, output, *lines)), fmt=" %.8e", header=" " + names, comments="")


@pytest.mark.parametrize("fault", ["none", "silent", "nan"])
def test_command(tmp_path, fault):
    print(f"function command on a record, fault {fault}")
    time, output, lines = synthetic_run(
        expected_lags(70.0), [function.linear_map(w) for w in function.SEGMENTS], step=20e-12
    )
    if fault == "silent":
        output = np.zeros_like(output)
    elif fault == "nan":
        output = output.copy()
        output[1000] = np.nan
    write_record(tmp_path, time, output, lines)
    environment = dict(os.environ, SIGNOFF_VDD="1.2")
    run = subprocess.run(
        [sys.executable, "-m", "vernier_rf.function", str(tmp_path)], capture_output=True, text=True, env=environment
    )
    if fault == "none":
        assert run.returncode == 0, run.stderr
        result = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}
        assert result["span_deg"] == pytest.approx(70.0, abs=0.05)
        assert result["word_err_pct"] < 0.2
    else:
        assert run.returncode != 0
        assert "function:" in run.stderr
        assert "word_err_pct" not in run.stdout


@pytest.mark.parametrize("back", [2.5, -1.5])
def test_return_reads_the_offset_of_the_second_word_0(back):
    print(f"word 0 comes back {back:+g} deg from where it started")
    lags = expected_lags(70.0)
    lags[2] = back
    time, output, lines = synthetic_run(lags, [function.linear_map(w) for w in function.SEGMENTS])
    assert figures(time, output, lines)["return_deg"] == pytest.approx(back, abs=0.02)


@pytest.mark.parametrize("errors", [(3.0, -2.0, 0.5), (-2.0, 0.5, -3.0)])
def test_word_error_is_the_worst_share(errors):
    print(f"words 85, 63 and 64 off the line's shape by {errors} % of the span")
    lags = expected_lags(70.0)
    for segment, error in zip((3, 4, 5), errors):
        lags[segment] += 70.0 * error / 100
    time, output, lines = synthetic_run(lags, [function.linear_map(w) for w in function.SEGMENTS])
    result = figures(time, output, lines)
    assert result["word_err_pct"] == pytest.approx(3.0, abs=0.02)
    for segment, error in zip((3, 4, 5), errors):
        word = function.SEGMENTS[segment]
        expected = 100 * function.expected_share(word) + error
        assert result[f"share_phase{word}_pct"] == pytest.approx(expected, abs=0.02)


def test_time_outside_counts_from_the_clock_edge():
    print("15 deg for 20 ns from 5 ns after the clock edge that loads word 64")
    lags, time, output, lines = settled_run()
    output = with_spike(time, output, lags, 5, 15.0, function.LOAD_EDGE + 5e-9, function.LOAD_EDGE + 25e-9)
    result = figures(time, output, lines)
    assert result["excursion_63_to_64_deg"] == pytest.approx(15.0, abs=0.6)
    assert result["outside_63_to_64_ns"] == pytest.approx(21.0, abs=1.5)
    assert result["latency_63_to_64_ns"] == pytest.approx(25.0, abs=1.5)
    # The larger steps are settled from their clock edge on, so the time
    # before it, at the old word, counts neither as outside nor as latency
    assert result["outside_0_to_127_ns"] < 1.0
    assert result["latency_0_to_127_ns"] < 1.0
