# Datasheet plot inputs

import shutil
import subprocess
import sys

import pytest
from conftest import GRID_HZ, line_states, write_s2p

from vernier_rf.plots import read_summary


@pytest.fixture
def summary_dir(state_dir):
    run = subprocess.run([sys.executable, "-m", "vernier_rf.sparams", str(state_dir)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return state_dir


def rewrite(path, change):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))


def test_reads_sweep_summary(summary_dir):
    print("summary of the lumped line's sweep")
    columns = read_summary(summary_dir / "sparams_summary.csv")
    assert columns["lag_deg"].shape == (256, 13)
    assert list(columns["freq_hz"][200]) == pytest.approx(list(GRID_HZ))


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: lines[:-1], "3327 rows, expected 256 states of 13 frequencies"),
        (lambda lines: lines[:14] + lines[27:] + lines[14:27], "state 2, expected 1"),
        (lambda lines: lines[:5] + [lines[5].replace("2000000000", "2100000000")] + lines[6:], "2100000000 Hz where the grid has 2000000000 Hz"),
        (lambda lines: lines[:40] + [lines[40].replace(",", ",nan,", 1)] + lines[41:], "7 fields"),
        (lambda lines: lines[:40] + [lines[40].rsplit(",", 1)[0] + ",nan\n"] + lines[41:], "non-finite"),
    ],
)
def test_refuses_bad_summary(summary_dir, change, message):
    print(f"summary fault: {message}")
    path = summary_dir / "sparams_summary.csv"
    rewrite(path, change)
    with pytest.raises(ValueError, match=message):
        read_summary(path)


def run_plots(sweep, trim, out):
    return subprocess.run([sys.executable, "-m", "vernier_rf.plots", str(sweep), str(trim), str(out)], capture_output=True, text=True)


def test_command_writes_every_plot(summary_dir, trim_dir, tmp_path_factory):
    print("plots of the lumped line")
    out = tmp_path_factory.mktemp("plots")
    run = run_plots(summary_dir, trim_dir, out)
    assert run.returncode == 0, run.stderr
    for name in ("phase_loss.png", "steps.png", "frequency.png"):
        assert (out / name).stat().st_size > 1000


def test_command_refuses_cut_trim_state(summary_dir, trim_dir, tmp_path_factory):
    print("a trim state from the sweep, cut after its 2.1 GHz row")
    write_s2p(trim_dir / "state_090.s2p", GRID_HZ[:7], line_states(GRID_HZ)[90][:7])
    out = tmp_path_factory.mktemp("plots")
    run = run_plots(summary_dir, trim_dir, out)
    assert run.returncode != 0 and "state_090.s2p" in run.stderr
    assert not (out / "steps.png").exists()


def test_command_refuses_copied_trim_state(summary_dir, trim_dir, tmp_path_factory):
    print("trim state 4 copied over state 5")
    shutil.copy(trim_dir / "state_004.s2p", trim_dir / "state_005.s2p")
    run = run_plots(summary_dir, trim_dir, tmp_path_factory.mktemp("plots"))
    assert run.returncode != 0 and "state_005.s2p" in run.stderr
