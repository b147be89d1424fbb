# S-parameter reduction tests

import shutil
import subprocess
import sys

import numpy as np
import pytest
from conftest import CASES, GRID_HZ, abcd_to_s, lag_states, line_states, series, shunt, write_s2p, write_states

from vernier_rf.sparams import phase_lag_deg, reduce_states
from vernier_rf.touchstone import read_s2p

COLUMN_2G1 = 6


def lsection_s():
    omega = 2 * np.pi * GRID_HZ
    return abcd_to_s(series(20 + 1j * omega * 3e-9) @ shunt(1j * omega * 1.5e-12))


def reduce_file(path):
    network = read_s2p(path, GRID_HZ)
    return reduce_states(network.s[None], GRID_HZ)[1]


def matches_lsection(table):
    expected = lsection_s()
    return (
        np.allclose(table["rl_in_db"][0], -20 * np.log10(abs(expected[:, 0, 0])), atol=1e-3)
        and np.allclose(table["rl_out_db"][0], -20 * np.log10(abs(expected[:, 1, 1])), atol=1e-3)
        and np.allclose(table["lag_deg"][0], -np.degrees(np.angle(expected[:, 1, 0])), atol=1e-3)
    )


def test_pi_section_lags_45_deg():
    table = reduce_file(CASES / "pi45.s2p")
    assert table["lag_deg"][0, COLUMN_2G1] == pytest.approx(45.0, abs=0.01)
    assert table["il_db"][0, COLUMN_2G1] == pytest.approx(0.0, abs=1e-4)
    assert table["rl_in_db"][0, COLUMN_2G1] > 60


def test_lsection_matches_abcd():
    assert matches_lsection(reduce_file(CASES / "lsection.s2p"))


def test_swapped_ports_are_caught(tmp_path):
    network = read_s2p(CASES / "lsection.s2p", GRID_HZ)
    swapped = network.s[:, ::-1, ::-1]
    write_s2p(tmp_path / "swapped.s2p", GRID_HZ, swapped)
    assert not matches_lsection(reduce_file(tmp_path / "swapped.s2p"))


def test_phase_sign_flip_is_caught(tmp_path):
    network = read_s2p(CASES / "pi45.s2p", GRID_HZ)
    write_s2p(tmp_path / "flipped.s2p", GRID_HZ, network.s.conj())
    lag = reduce_file(tmp_path / "flipped.s2p")["lag_deg"][0, COLUMN_2G1]
    assert lag == pytest.approx(315.0, abs=0.01)


def test_lag_uses_s21_not_s12(tmp_path):
    network = read_s2p(CASES / "pi45.s2p", GRID_HZ)
    s = network.s.copy()
    s[:, 0, 1] *= np.exp(-1j * np.radians(30))
    write_s2p(tmp_path / "one_way.s2p", GRID_HZ, s)
    assert reduce_file(tmp_path / "one_way.s2p")["lag_deg"][0, COLUMN_2G1] == pytest.approx(45.0, abs=0.01)


def test_lag_past_180_deg_stays_continuous():
    s21 = np.exp(-1j * np.radians(np.linspace(170, 230, 13)))
    np.testing.assert_allclose(phase_lag_deg(s21), np.linspace(170, 230, 13), atol=1e-9)
    s21 = np.exp(-1j * np.radians(np.linspace(190, 250, 13)))
    np.testing.assert_allclose(phase_lag_deg(s21), np.linspace(190, 250, 13), atol=1e-9)


def two_states(loss_a_db, loss_b_db, s11_a_db, s22_b_db):
    s = np.zeros((2, 13, 2, 2), dtype=complex)
    s[0, :, 1, 0] = s[0, :, 0, 1] = 10 ** (-loss_a_db / 20)
    s[1, :, 1, 0] = s[1, :, 0, 1] = 10 ** (-loss_b_db / 20) * np.exp(-0.5j)
    s[0, :, 0, 0] = 10 ** (-s11_a_db / 20)
    s[0, :, 1, 1] = 10 ** (-30 / 20)
    s[1, :, 0, 0] = 10 ** (-30 / 20)
    s[1, :, 1, 1] = 10 ** (-s22_b_db / 20)
    return s


@pytest.mark.parametrize("order", [0, 1])
def test_worst_loss_and_return_loss(order):
    s = two_states(1.0, 2.5, 14.0, 11.0)
    if order:
        s = s[::-1]
    figures, _ = reduce_states(s, GRID_HZ)
    assert figures["il_2g4_db"] == pytest.approx(2.5, abs=1e-9)
    assert figures["rl_min_db"] == pytest.approx(11.0, abs=1e-9)
    assert figures["loss_spread_db"] == pytest.approx(1.5, abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_return_loss_at_input(order):
    s = two_states(1.0, 1.0, 9.0, 12.0)
    if order:
        s = s[::-1]
    assert reduce_states(s, GRID_HZ)[0]["rl_min_db"] == pytest.approx(9.0, abs=1e-9)


def test_command_on_256_states(state_dir):
    run = subprocess.run([sys.executable, "-m", "vernier_rf.sparams", str(state_dir)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    expected, _ = reduce_states(line_states(), GRID_HZ)
    for name in ("range_1g8_deg", "range_2g1_deg", "range_2g4_deg", "il_2g4_db", "rl_min_db", "loss_spread_db"):
        assert float(printed[name]) == pytest.approx(expected[name], abs=1e-3)
    assert 20 < float(printed["range_1g8_deg"]) < float(printed["range_2g4_deg"])
    rows = (state_dir / "sparams_summary.csv").read_text().splitlines()
    assert rows[0] == "state,freq_hz,lag_deg,il_db,rl_in_db,rl_out_db"
    assert len(rows) == 1 + 256 * 13


def test_command_fails_on_missing_state(state_dir):
    (state_dir / "state_137.s2p").unlink()
    run = subprocess.run([sys.executable, "-m", "vernier_rf.sparams", str(state_dir)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "state_137.s2p" in run.stderr


def test_command_fails_on_garbled_state(state_dir):
    path = state_dir / "state_200.s2p"
    path.write_text(path.read_text().replace("e-01", "e-0l", 1))
    run = subprocess.run([sys.executable, "-m", "vernier_rf.sparams", str(state_dir)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "state_200.s2p" in run.stderr and "non-numeric" in run.stderr


# Range of 50, 60 and 70 deg at 1.8, 2.1 and 2.4 GHz, straight in between
RANGE_DEG = 50 + 20 * (GRID_HZ - 1.8e9) / 0.6e9
SPREAD_DB = np.array([0.3, 0.4, 0.5, 0.6, 1.2, 0.9, 0.5, 0.4, 0.3, 0.3, 0.25, 0.2, 0.15])


def known_lags(states, lead=False):
    """Lags rising from state 0 to the last state by RANGE_DEG, or falling by it."""
    share = np.arange(states)[:, None] / (states - 1)
    lags = 30 + 10 * (GRID_HZ[None, :] - 1.8e9) / 0.6e9 + share * RANGE_DEG[None, :]
    return lags[::-1] if lead else lags


def known_losses(states, late=False, falling=False):
    """Loss of 1 dB plus SPREAD_DB across the states, worst at 2.0 GHz or, late, at 2.2 GHz."""
    spread = SPREAD_DB[::-1] if late else SPREAD_DB
    share = np.arange(states)[:, None] / (states - 1)
    losses = 1.0 + share * spread[None, :]
    return losses[::-1] if falling else losses


@pytest.mark.parametrize("lead", [False, True])
def test_range_at_each_frequency(lead):
    print("range of 50, 60, 70 deg at 1.8, 2.1, 2.4 GHz" + (", last state leading" if lead else ""))
    s = lag_states(known_lags(5, lead), GRID_HZ)
    figures, _ = reduce_states(s, GRID_HZ)
    sign = -1 if lead else 1
    assert figures["range_1g8_deg"] == pytest.approx(sign * 50.0, abs=1e-9)
    assert figures["range_2g1_deg"] == pytest.approx(sign * 60.0, abs=1e-9)
    assert figures["range_2g4_deg"] == pytest.approx(sign * 70.0, abs=1e-9)


@pytest.mark.parametrize("late", [False, True])
@pytest.mark.parametrize("falling", [False, True])
def test_loss_spread_at_worst_frequency(late, falling):
    print(f"loss spread of 1.2 dB at {'2.2' if late else '2.0'} GHz, loss {'falling' if falling else 'rising'} with the state")
    losses = known_losses(6, late, falling)
    s = lag_states(known_lags(6), GRID_HZ, losses)
    figures, table = reduce_states(s, GRID_HZ)
    np.testing.assert_allclose(table["il_db"], losses, atol=1e-9)
    assert figures["loss_spread_db"] == pytest.approx(1.2, abs=1e-9)
    assert figures["il_2g4_db"] == pytest.approx(1.3 if late else 1.15, abs=1e-9)


def test_command_prints_known_figures(tmp_path):
    print("256 states with known range, loss and return loss, written in MHz")
    s = lag_states(known_lags(256), GRID_HZ, known_losses(256, late=True))
    s[77, 5, 1, 1] = 10 ** (-12.5 / 20)
    write_states(tmp_path, GRID_HZ, s, unit="MHz")
    run = subprocess.run([sys.executable, "-m", "vernier_rf.sparams", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}
    assert printed["range_1g8_deg"] == pytest.approx(50.0, abs=1e-3)
    assert printed["range_2g1_deg"] == pytest.approx(60.0, abs=1e-3)
    assert printed["range_2g4_deg"] == pytest.approx(70.0, abs=1e-3)
    assert printed["il_2g4_db"] == pytest.approx(1.3, abs=1e-3)
    assert printed["loss_spread_db"] == pytest.approx(1.2, abs=1e-3)
    assert printed["rl_min_db"] == pytest.approx(12.5, abs=1e-3)


def run_sparams(folder):
    return subprocess.run([sys.executable, "-m", "vernier_rf.sparams", str(folder)], capture_output=True, text=True)


def test_command_refuses_cut_state(state_dir):
    print("state 64 cut after its 2.1 GHz row")
    rows = (state_dir / "state_064.s2p").read_text().splitlines(keepends=True)
    (state_dir / "state_064.s2p").write_text("".join(rows[:11]))
    run = run_sparams(state_dir)
    assert run.returncode != 0
    assert "state_064.s2p" in run.stderr and "7 frequencies, expected 13" in run.stderr
    assert "range_2g1_deg" not in run.stdout


def test_command_refuses_trim_grid(state_dir):
    print("one state from the trim run, at 2.1 GHz alone")
    write_s2p(state_dir / "state_003.s2p", [2.1e9], line_states(np.array([2.1e9]))[3])
    run = run_sparams(state_dir)
    assert run.returncode != 0 and "state_003.s2p" in run.stderr and "1 frequencies, expected 13" in run.stderr


def test_command_refuses_copied_state(state_dir):
    print("state 200 copied over state 199")
    shutil.copy(state_dir / "state_200.s2p", state_dir / "state_199.s2p")
    run = run_sparams(state_dir)
    assert run.returncode != 0
    assert "state_200.s2p" in run.stderr and "state_199.s2p" in run.stderr and "copied" in run.stderr


@pytest.mark.parametrize("name", ["state_256.s2p", "state_1.s2p", "state_0001.s2p", "STATE_001.s2p", "state_001.s2p~", "state_001.S2P"])
def test_command_refuses_stray_file(state_dir, name):
    print(f"stray {name}")
    shutil.copy(state_dir / "state_001.s2p", state_dir / name)
    run = run_sparams(state_dir)
    assert run.returncode != 0 and name in run.stderr and "stray" in run.stderr


def test_command_refuses_dead_state(state_dir):
    print("state 255 with no transmission at 2.4 GHz")
    s = line_states()[255].copy()
    s[12, 1, 0] = 0
    write_s2p(state_dir / "state_255.s2p", GRID_HZ, s)
    run = run_sparams(state_dir)
    assert run.returncode != 0 and "state_255.s2p" in run.stderr and "no transmission" in run.stderr
