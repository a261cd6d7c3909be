"""House rules of the circuit files: kit devices only, with junction areas, and no ideal elements."""
from pathlib import Path

import pytest

CIRCUITS = sorted((Path(__file__).resolve().parents[1] / "circuits").glob("*.sp"))


def statements(path):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text.strip())
    return lines


def test_there_are_circuits():
    assert len(CIRCUITS) >= 12


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda path: path.name)
def test_every_mos_has_junction_areas(path):
    for line in statements(path):
        words = line.lower().split()
        if words[0].startswith("x") and any("fet_" in word for word in words):
            keys = {word.split("=")[0] for word in words if "=" in word}
            assert {"ad", "as", "pd", "ps", "w", "l"} <= keys, line


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda path: path.name)
def test_no_ideal_element_and_only_estimated_wire_capacitance(path):
    for line in statements(path):
        first = line.lower()[0]
        assert first not in "viefghbrlk", line
        if first == "c":
            assert line.lower().startswith("cwire_"), line


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda path: path.name)
def test_one_subcircuit_named_after_its_file(path):
    heads = [line.split()[1] for line in statements(path) if line.lower().startswith(".subckt")]
    assert heads == [path.stem]
