# Netlist reduction tests

import subprocess
from pathlib import Path

import numpy as np
import pytest
from conftest import CASES

SCRIPT = Path(__file__).parents[1] / "layout" / "reduce.tcl"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def reduce(source, target, *options):
    return subprocess.run(["tclsh", str(SCRIPT), *options, str(source), str(target)],
                          capture_output=True, text=True)


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def elements(path):
    return [line.split() for line in path.read_text().splitlines()
            if line and line[0] in "RCX"]


def conductance(rows, nodes):
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for name, plus, minus, ohm, *model in (row for row in rows if row[0][0] == "R"):
        siemens = 1 / number(ohm)
        for a, b in ((plus, minus), (minus, plus)):
            matrix[index[a], index[a]] += siemens
            matrix[index[a], index[b]] -= siemens
    return matrix


@pytest.fixture
def network(tmp_path):
    target = tmp_path / "network.spice"
    result = reduce(CASES / "reduce_network.spice", target)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    return elements(target)


def test_resistors_reduce_to_known_two_port(network):
    # Series and parallel arms give 45 ohm from a to b, and the star of three
    # 90 ohm resistors becomes a triangle of 270 ohm
    nodes = ["a", "b", "vss"]
    resistors = [row for row in network if row[0][0] == "R"]
    assert {node for row in resistors for node in row[1:3]} <= set(nodes)
    expected = np.array([[1 / 45 + 2 / 270, -1 / 45 - 1 / 270, -1 / 270],
                         [-1 / 45 - 1 / 270, 1 / 45 + 2 / 270, -1 / 270],
                         [-1 / 270, -1 / 270, 2 / 270]])
    np.testing.assert_allclose(conductance(resistors, nodes), expected, rtol=1e-6)


def test_floating_piece_becomes_divider(network):
    # 1 fF and 2 fF in series from a to vss through the piece
    to_ground = sum(number(row[3]) for row in network
                    if row[0][0] == "C" and {row[1], row[2]} == {"a", "vss"})
    assert to_ground == pytest.approx(50e-15 + 2e-15 / 3, rel=1e-3)


def test_fingers_merge_with_oriented_areas(network):
    devices = [row for row in network if row[0][0] == "X"]
    assert len(devices) == 1
    settings = dict(word.split("=") for word in devices[0][6:])
    assert settings["m"] == "2"
    assert number(settings["ad"]) == pytest.approx(2e-12)
    assert number(settings["as"]) == pytest.approx(1e-12)


@pytest.mark.parametrize("options", [[], ["-rename", "renamed"]])
@pytest.mark.parametrize("case, message", [
    ("reduce_no_ends.spice", "no .ends line"),
    ("reduce_bad_value.spice", "unparsed value '10xyz'"),
    ("reduce_no_subckt.spice", "outside the subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, case, message, options):
    target = tmp_path / "out.spice"
    result = reduce(CASES / case, target, *options)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()


def test_missing_file_fails(tmp_path):
    result = reduce(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot be read" in result.stderr


def spine_resistance(rows):
    # Drain port to the fingers for one ampere shared equally by the four
    # fingers, each instance taking its share by m
    nodes = sorted({node for row in rows if row[0][0] == "R" for node in row[1:3]})
    matrix = conductance(rows, nodes)
    inject = np.zeros(len(nodes))
    for row in (row for row in rows if row[0][0] == "X"):
        settings = dict(word.split("=") for word in row[6:])
        inject[nodes.index(row[1])] += float(settings.get("m", 1)) / 4
    free = [index for index, node in enumerate(nodes) if node != "d"]
    levels = np.linalg.solve(matrix[np.ix_(free, free)], inject[free])
    return float(inject[free] @ levels)


@pytest.mark.parametrize("share, devices", [("0.005", 4), ("0.05", 3), ("1", 1)])
def test_share_limits_finger_joining(tmp_path, share, devices):
    # Fingers 1 ohm apart on the drain spine see 1.875 ohm, and joining them
    # all would leave the 1 ohm to the first finger
    target = tmp_path / "spine.spice"
    result = reduce(CASES / "reduce_spine.spice", target, "-share", share, "-spread", "10", "-control", "10")
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    rows = elements(target)
    ohm = spine_resistance(rows)
    print(f"share {share}: {ohm:.4f} ohm against 1.875 ohm, {len([row for row in rows if row[0][0] == 'X'])} devices")
    assert len([row for row in rows if row[0][0] == "X"]) == devices
    assert 1.875 - ohm <= float(share) * 1.875 + 1e-9
    if share == "1":
        assert ohm == pytest.approx(1.0)


def test_reduced_wiring_has_coefficient(tmp_path):
    target = tmp_path / "network.spice"
    result = reduce(CASES / "reduce_network.spice", target, "-tc", "4e-3")
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    print("\n".join(line for line in lines if line.startswith((".model", "R"))))
    assert ".model wiring r tnom=25 tc1=4e-3" in lines
    resistors = [line.split() for line in lines if line.startswith("R")]
    assert resistors and all(len(row) == 5 and row[4] == "wiring" for row in resistors)


def test_rename_keeps_values(tmp_path):
    source = CASES / "reduce_network.spice"
    target = tmp_path / "network_full.spice"
    result = reduce(source, target, "-rename", "network_full")
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    assert ".subckt network_full a b vss" in lines
    assert ".ends network_full" in lines
    assert ".model wiring r tnom=25 tc1=3.5e-3" in lines
    expected = [line + " wiring" for line in source.read_text().splitlines() if line.startswith("R")]
    assert [line for line in lines if line.startswith("R")] == expected


@pytest.mark.parametrize("options", [[], ["-rename", "plates_full"]])
def test_plate_test_points(tmp_path, options):
    # Each net off the ports gets one test point at the terminal of its first
    # capacitor (X2 before X10: numbers are read as numbers); the test point's
    # resistor is the only element on its node, so it carries no current
    target = tmp_path / "plates.spice"
    result = reduce(CASES / "reduce_plates.spice", target, *options)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    rows = elements(target)
    points = {row[1]: row for row in rows if row[0].startswith("Rplate_")}
    print(points)
    assert sorted(points) == ["xbit0_top_plate", "xbit1_top_plate"]
    capacitors = {row[0]: row[1] for row in rows if row[0][0] == "X"}
    assert points["xbit0_top_plate"][2] == capacitors["X9"]
    assert points["xbit1_top_plate"][2] == capacitors["X2"]
    for node in points:
        assert sum(node in row[1:3] for row in rows) == 1
