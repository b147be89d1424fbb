# Function run reduction

import numpy as np
import pytest

from vernier_rf import function

STEP = 10e-12
VDD = 1.2


def synthetic_run(lags, words, amplitude=0.3, stuck=None):
    """Output tone and bank lines for the function schedule, settled at once."""
    time = np.arange(0, len(function.SEGMENTS) * function.DWELL + STEP, STEP)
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
