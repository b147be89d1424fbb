# Real-number model tests

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from conftest import CASES, GRID_HZ, TRIM_GRID_HZ

from vernier_rf.model import (
    BITS,
    agreement,
    check_blocks,
    columns,
    main,
    model_s,
    parameter_table,
    read_blocks,
    read_model_run,
    write_parameters,
)
from vernier_rf.states import read_states
from vernier_rf.touchstone import TouchstoneError, read_s2p
from vernier_rf.trim import search_table, write_hex

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "vernier_model.sv"
OMEGA = 2 * np.pi * GRID_HZ
COIL_R = 2 * np.pi * 2.1e9 * 3.0e-9 / 15
WORDS = (0, 37, 200, 255)


@pytest.fixture
def blocks(tmp_path):
    """The ideal bank and coil cases under the names that the model bench writes."""
    folder = tmp_path / "blocks"
    folder.mkdir()
    shutil.copy(CASES / "model_bank_off.s2p", folder / "bank_off.s2p")
    for bit in range(BITS):
        shutil.copy(CASES / f"model_bank_bit{bit}.s2p", folder / f"bank_bit{bit}.s2p")
    shutil.copy(CASES / "model_coil.s2p", folder / "coil.s2p")
    return folder


@pytest.fixture
def table(blocks):
    off, bits, coil = read_blocks(blocks)
    check_blocks(off, bits, coil)
    return parameter_table(off, bits, coil)


def column(table, name):
    return table[:, columns().index(name)]


def lag_deg(s21):
    return np.mod(-np.degrees(np.angle(s21)), 360.0)


def test_fixed_part_is_the_all_off_bank(table):
    assert column(table, "end_fixed_b") / OMEGA == pytest.approx(500e-15, rel=1e-4)
    assert column(table, "mid_fixed_b") / OMEGA == pytest.approx(1000e-15, rel=1e-4)
    assert np.all(np.abs(column(table, "end_fixed_g")) < 1e-7)


@pytest.mark.parametrize("bank, unit, switch", [("end", 4e-15, 2.0), ("mid", 8e-15, 1.0)])
def test_bit_is_its_capacitor_through_the_switch(table, bank, unit, switch):
    for bit in range(BITS):
        expected = 1 / (switch + 1 / (1j * OMEGA * unit * 2**bit))
        found = column(table, f"{bank}_bit{bit}_g") + 1j * column(table, f"{bank}_bit{bit}_b")
        assert found.imag == pytest.approx(expected.imag, rel=2e-3, abs=1e-8)
        assert found.real == pytest.approx(expected.real, rel=2e-2, abs=1e-8)


def test_coil_inductance_and_q(table):
    assert column(table, "coil_l_h") == pytest.approx(3.0e-9, rel=1e-5)
    assert column(table, "coil_q") == pytest.approx(OMEGA * 3.0e-9 / COIL_R, rel=1e-4)
    assert column(table, "coil_q")[6] == pytest.approx(15.0, rel=1e-4)
    for end in ("in", "out"):
        assert column(table, f"coil_{end}_b") / OMEGA == pytest.approx(20e-15, rel=1e-4)


@pytest.mark.parametrize("word", WORDS)
def test_cascade_matches_the_whole_line(table, word):
    line = read_s2p(CASES / f"model_line_{word:03d}.s2p", GRID_HZ).s
    model = np.array([model_s(table, word, frequency) for frequency in GRID_HZ])
    assert np.max(np.abs(model - line)) < 2e-5


def test_parameter_file_round_trip(tmp_path, table):
    path = tmp_path / "params.txt"
    write_parameters(path, table)
    text = path.read_text().splitlines()
    assert text[0].split()[1:] == columns()
    assert np.allclose(np.loadtxt(path), table, rtol=1e-11, atol=0)


def test_missing_bit_run_is_refused(blocks):
    (blocks / "bank_bit5.s2p").unlink()
    with pytest.raises(TouchstoneError, match="bank_bit5.s2p"):
        read_blocks(blocks)


def test_bank_that_loses_capacitance_is_refused(blocks):
    shutil.copy(blocks / "bank_off.s2p", blocks / "bank_bit3.s2p")
    with pytest.raises(ValueError, match="bit 3 of the end bank adds no capacitance"):
        check_blocks(*read_blocks(blocks))


def test_main_writes_parameters(tmp_path, blocks, capsys):
    output = tmp_path / "params.txt"
    assert main(["parameters", str(blocks), str(output)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["end_lsb_ff"]) == pytest.approx(4.0, abs=1e-3)
    assert float(figures["coil_q_2g1"]) == pytest.approx(15.0, abs=1e-3)
    assert output.is_file()


def test_main_fails_without_blocks(tmp_path):
    assert main(["parameters", str(tmp_path), str(tmp_path / "params.txt")]) == 1
    assert not (tmp_path / "params.txt").exists()


def test_agreement_wraps_and_counts_the_offset():
    figures = agreement([359.9, 10.5, 20.0], [0.1, 10.0, 19.0], [1.0, 1.5, 2.0], [1.0, 1.2, 2.0])
    assert figures["max_err_deg"] == pytest.approx(1.0)
    assert figures["rms_err_deg"] == pytest.approx(np.sqrt((0.04 + 0.25 + 1.0) / 3))
    assert figures["model_step_max_deg"] == pytest.approx(10.6)
    assert figures["loss_err_max_db"] == pytest.approx(0.3)


def write_sweep(path, lags, losses):
    """A model sweep over every bank word, as tb/map_tb.sv's model_sweep writes it."""
    path.write_text("".join(f"{word} {lags[word]:.6f} {losses[word]:.6f} 20.0 20.0\n" for word in range(len(lags))))


def test_compare_against_the_states(tmp_path, trim_dir, capsys):
    s21 = read_states(trim_dir, TRIM_GRID_HZ)[:, 0, 1, 0]
    lags = np.mod(-np.degrees(np.angle(s21)), 360.0)
    losses = -20 * np.log10(np.abs(s21))
    table, _ = search_table(lags)
    write_hex(trim_dir / "trim_table.hex", table)
    run = tmp_path / "sweep.txt"
    write_sweep(run, lags + 0.25, losses)
    assert main(["compare", str(trim_dir), str(run)]) == 0
    out = capsys.readouterr().out
    assert "rms_err_deg = 0.25000" in out and "max_err_deg = 0.25000" in out
    assert "loss_err_max_db = 0.00000" in out

    # Only the words of the table count: an error off the table is not read
    off_table = sorted(set(range(256)) - set(table))[0]
    shifted = lags + 0.25
    shifted[off_table] += 5.0
    write_sweep(run, shifted, losses)
    assert main(["compare", str(trim_dir), str(run)]) == 0
    assert "max_err_deg = 0.25000" in capsys.readouterr().out

    # and one on the table is
    shifted[table[5]] += 5.0
    write_sweep(run, shifted, losses)
    assert main(["compare", str(trim_dir), str(run)]) == 0
    assert "max_err_deg = 5.25000" in capsys.readouterr().out


def test_short_model_run_is_refused(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("".join(f"{word} 1.0 1.0 20.0 20.0\n" for word in range(255)))
    with pytest.raises(ValueError, match="255 bank words, expected 256"):
        read_model_run(path)


def test_old_model_run_format_is_refused(tmp_path):
    # Six fields a line, an entry and its bank word first, is not a sweep
    path = tmp_path / "run.txt"
    path.write_text("".join(f"{entry} {entry} 1.0 1.0 20.0 20.0\n" for entry in range(256)))
    with pytest.raises(ValueError, match="6 fields, expected 5"):
        read_model_run(path)


# Verilog model in Icarus
BENCH = """`timescale 1ns / 1ps
module test_bench;
  logic [7:0] bank;
  real frequency, phase_deg, loss_db, return_in_db, return_out_db;
  vernier_model dut (.*);
  initial begin
    WORDS
    $finish;
  end
endmodule
"""


def run_verilog(tmp_path, parameters, points):
    steps = "".join(
        f'bank = {word}; frequency = {frequency!r}; #1 $display("%.9f %.9f %.9f %.9f", phase_deg, loss_db, return_in_db, return_out_db);\n'
        for word, frequency in points
    )
    bench = tmp_path / "bench.sv"
    bench.write_text(BENCH.replace("WORDS", steps))
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(MODEL)], check=True)
    return subprocess.run(
        ["vvp", "-n", str(image), f"+model_params={parameters}"], capture_output=True, text=True
    )


def test_verilog_model_matches_the_line(tmp_path, table):
    parameters = tmp_path / "params.txt"
    write_parameters(parameters, table)
    points = [(word, frequency) for word in WORDS for frequency in (1.8e9, 2.1e9, 2.4e9)]
    result = run_verilog(tmp_path, parameters, points)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if len(line.split()) == 4]
    assert len(rows) == len(points)
    for (word, frequency), row in zip(points, rows):
        s = read_s2p(CASES / f"model_line_{word:03d}.s2p", GRID_HZ).s[int(np.argmin(np.abs(GRID_HZ - frequency)))]
        phase, loss, return_in, return_out = map(float, row)
        assert phase == pytest.approx(lag_deg(s[1, 0]), abs=2e-3)
        assert loss == pytest.approx(-20 * np.log10(abs(s[1, 0])), abs=1e-4)
        assert return_in == pytest.approx(-20 * np.log10(abs(s[0, 0])), abs=1e-3)
        assert return_out == pytest.approx(-20 * np.log10(abs(s[1, 1])), abs=1e-3)


def test_verilog_model_interpolates_between_points(tmp_path, table):
    parameters = tmp_path / "params.txt"
    write_parameters(parameters, table)
    result = run_verilog(tmp_path, parameters, [(200, 2.125e9)])
    assert result.returncode == 0, result.stdout + result.stderr
    phase = float([line for line in result.stdout.splitlines() if len(line.split()) == 4][0].split()[0])
    assert phase == pytest.approx(lag_deg(model_s(table, 200, 2.125e9)[1, 0]), abs=1e-6)


@pytest.mark.parametrize("cut", ["missing", "short"])
def test_verilog_model_stops_on_a_bad_parameter_file(tmp_path, table, cut):
    parameters = tmp_path / "params.txt"
    write_parameters(parameters, table)
    if cut == "missing":
        parameters.unlink()
    else:
        parameters.write_text(parameters.read_text()[:-200])
    result = run_verilog(tmp_path, parameters, [(0, 2.1e9)])
    assert result.returncode != 0
    assert "vernier_model" in result.stdout + result.stderr
