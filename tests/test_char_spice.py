# ----------------------------------------------------------------------
# test_char_spice.py    ngspice runs, their outputs and netlist ports
# ----------------------------------------------------------------------
import re

import pytest

from conftest import TYPICAL
from vorsa.char import plan, spice
from vorsa.errors import VorsaError


@pytest.fixture
def load_deck(tmp_path):
    """Deck of a 1 kohm load subcircuit on a 1.2 V source, with extra body lines."""
    netlist = tmp_path / "load.sp"
    netlist.write_text(".subckt load a b\nr1 a b 1k\n.ends\n")

    def write(*extra, include=netlist):
        body = ["v1 a 0 1.2", "x1 a 0 load", *extra]
        text = spice.deck("load at typ", TYPICAL, include, body, ["op", "print i(v1)"])
        return spice.prepare(tmp_path / "run", text)

    return write


@pytest.fixture
def columns(tmp_path):
    """Path of a wrdata file with the given text."""

    def write(text):
        path = tmp_path / "out.txt"
        path.write_text(text)
        return path

    return write


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def test_good_run(load_deck):
    deck = load_deck()
    printed = spice.read_printed(spice.run(deck), ["i(v1)"], deck)
    assert printed["i(v1)"] == pytest.approx(-1.2e-3, rel=1e-6)


def test_syntax_error(load_deck):
    deck = load_deck("r2 a")
    with pytest.raises(VorsaError, match=f"{re.escape(str(deck))}: .*not a valid"):
        spice.run(deck)


def test_missing_include(load_deck, tmp_path):
    deck = load_deck(include=tmp_path / "none.sp")
    with pytest.raises(VorsaError, match=f"{re.escape(str(deck))}: .*none.sp"):
        spice.run(deck)


def test_ngspice_missing(load_deck, tmp_path, monkeypatch):
    deck = load_deck()
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(VorsaError, match="^ngspice not found on the path$"):
        spice.run(deck)


def test_title_spanning_lines(tmp_path):
    with pytest.raises(VorsaError, match="spans lines"):
        spice.deck("two\nlines", TYPICAL, tmp_path / "load.sp", [], [])


# ----------------------------------------------------------------------
# Waveform columns
# ----------------------------------------------------------------------
def test_columns(columns):
    path = columns(" 0 1 2\n\n 1e-9 1.5 -2e-3\n")
    assert spice.read_columns(path, 2, "deck.sp") == [[0.0, 1e-9], [1.0, 1.5], [2.0, -2e-3]]


def test_columns_missing(tmp_path):
    with pytest.raises(VorsaError, match="deck.sp: ngspice wrote no out.txt"):
        spice.read_columns(tmp_path / "out.txt", 2, "deck.sp")


@pytest.mark.parametrize("text, message", [
    ("", "no waveform from deck.sp"),
    ("0 1 2\n", "no waveform from deck.sp"),
    ("0 1 2\n1e-9 1.5 volts\n", "line 2 is not numbers"),
    ("0 1 2\n1e-9 1.5\n", "line 2 has 2 values"),
    ("0 1 2\n1e-9 1.5 2 3\n", "line 2 has 4 values"),
    ("0 1 2\n1e-9 nan 2\n", "line 2 has 3 values, not 3 finite"),
    ("0 1 2\n1e-9 inf 2\n", "line 2 has 3 values, not 3 finite"),
    ("0 1 2\n2e-9 1 2\n1e-9 1 2\n", "time runs backwards"),
])
def test_columns_garbled(columns, text, message):
    path = columns(text)
    with pytest.raises(VorsaError, match=f"{re.escape(str(path))}: .*{message}"):
        spice.read_columns(path, 2, "deck.sp")


# ----------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------
def test_printed():
    text = "Circuit: * load at typ\ni(vvdd) = -1.23400e-12\nv(y) = 1.2\n"
    assert spice.read_printed(text, ["i(vvdd)", "v(y)"], "deck.sp") == {"i(vvdd)": -1.234e-12, "v(y)": 1.2}


@pytest.mark.parametrize("text, message", [
    ("v(y) = 1.2\n", "ngspice printed no i\\(vvdd\\)"),
    ("i(vvdd) = 1.2.3\n", "i\\(vvdd\\) is '1.2.3', not a number"),
    ("i(vvdd) = inf\n", "i\\(vvdd\\) is not finite"),
    ("i(vvdd) = nan\n", "i\\(vvdd\\) is not finite"),
])
def test_printed_garbled(text, message):
    with pytest.raises(VorsaError, match=f"^deck.sp: {message}"):
        spice.read_printed(text, ["i(vvdd)"], "deck.sp")


# ----------------------------------------------------------------------
# Subcircuit ports
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name, ports", [
    ("HVINV_X1", ("A", "Y", "VDD", "VSS")),
    ("HVNAND2_X1", ("A", "B", "Y", "VDD", "VSS")),
    ("HVBUF_X1", ("A", "Y", "VDD", "VSS")),
    ("hvload_x1", ("A", "B")),
])
def test_subcircuit_ports(cases, name, ports):
    assert plan.subcircuit_ports(cases / "char" / "cells.sp", name) == ports


def test_netlist_missing(tmp_path):
    with pytest.raises(VorsaError, match="none.sp not found"):
        plan.subcircuit_ports(tmp_path / "none.sp", "HVINV_X1")


def test_no_such_subcircuit(cases):
    with pytest.raises(VorsaError, match="cells.sp: no .subckt HVINV_X2"):
        plan.subcircuit_ports(cases / "char" / "cells.sp", "HVINV_X2")
