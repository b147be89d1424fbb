# Model record tests: lags from the model's sweep, a table searched at 2.1 GHz
# and held at other frequencies and runs

import subprocess
import sys

import numpy as np
import pytest

from vernier_rf.inputs import InputError
from vernier_rf.records import held_figures, read_lags, run_figures
from vernier_rf.trim import largest_step


def write_sweep(path, lags, offset=10.0):
    """A model sweep file: the model prints each word's lag in [0, 360)."""
    phases = np.mod(offset + np.asarray(lags, dtype=float), 360.0)
    path.write_text("".join(f"{word} {phase:.9f} 2.0 15.0 15.0\n" for word, phase in enumerate(phases)))


def write_run(directory, slopes):
    directory.mkdir(exist_ok=True)
    for suffix, slope in slopes.items():
        write_sweep(directory / f"model_phases_{suffix}.txt", slope * np.arange(256))
    return directory


def test_lags_are_relative_to_word_zero_across_the_wrap(tmp_path):
    # Word 0 at 350 deg and the last word past 360 still read as rising lags
    path = tmp_path / "sweep.txt"
    write_sweep(path, 0.25 * np.arange(256), offset=350.0)
    lags = read_lags(path)
    assert lags[0] == 0.0
    assert lags[-1] == pytest.approx(63.75)
    assert np.all(np.diff(lags) > 0)


def test_even_line_gives_one_and_a_half_steps_at_each_frequency(tmp_path):
    # 255 even gaps in 127 steps need one step of three gaps at every frequency,
    # and the 2.1 GHz table holds the same words at the others
    run = write_run(tmp_path / "typ", {"1g8": 0.4, "2g1": 0.5, "2g4": 0.6})
    table, figures = run_figures(run)
    assert len(table) == 128 and table[0] == 0 and table[-1] == 255
    assert figures["model_step_2g1_deg"] == pytest.approx(1.5)
    assert figures["model_step_1g8_deg"] == pytest.approx(1.2)
    assert figures["model_step_2g4_deg"] == pytest.approx(1.8)
    assert figures["model_range_2g1_deg"] == pytest.approx(127.5)


def test_held_table_reads_the_other_run(tmp_path):
    # A table from an even line, held on a line whose top half is half again as steep
    typ = write_run(tmp_path / "typ", {"1g8": 0.5, "2g1": 0.5, "2g4": 0.5})
    table, _ = run_figures(typ)
    other = tmp_path / "slow"
    other.mkdir()
    lags = np.where(np.arange(256) < 128, 0.5 * np.arange(256), 64.0 + 0.75 * (np.arange(256) - 128))
    for suffix in ("1g8", "2g1", "2g4"):
        write_sweep(other / f"model_phases_{suffix}.txt", lags)
    figures = held_figures(table, other)
    assert figures["held_step_2g1_deg"] == pytest.approx(largest_step(lags[table]))
    assert figures["held_step_2g1_deg"] > 1.5


@pytest.mark.parametrize("cut", ["short", "garbled", "order", "nan"])
def test_bad_sweep_is_refused(tmp_path, cut):
    path = tmp_path / "sweep.txt"
    write_sweep(path, 0.5 * np.arange(256))
    lines = path.read_text().splitlines()
    if cut == "short":
        lines = lines[:-1]
    elif cut == "garbled":
        lines[7] = "7 x.5 2.0 15.0 15.0"
    elif cut == "order":
        lines[3], lines[4] = lines[4], lines[3]
    else:
        lines[9] = "9 nan 2.0 15.0 15.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError):
        read_lags(path)


def test_command_prints_the_figures_and_writes_the_table(tmp_path):
    run = write_run(tmp_path / "typ", {"1g8": 0.4, "2g1": 0.5, "2g4": 0.6})
    result = subprocess.run([sys.executable, "-m", "vernier_rf.records", "run", str(run)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "model_step_2g1_deg = 1.5000" in result.stdout
    words = (run / "trim_table.hex").read_text().split()
    assert len(words) == 128 and words[0] == "00" and words[-1] == "ff"

    held = subprocess.run([sys.executable, "-m", "vernier_rf.records", "held",
                           str(run / "trim_table.hex"), str(run)], capture_output=True, text=True)
    assert held.returncode == 0, held.stderr
    assert "held_step_2g1_deg = 1.5000" in held.stdout


def test_command_fails_on_a_missing_frequency(tmp_path):
    run = write_run(tmp_path / "typ", {"1g8": 0.4, "2g1": 0.5})
    result = subprocess.run([sys.executable, "-m", "vernier_rf.records", "run", str(run)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "model_phases_2g4.txt" in result.stderr
