"""Test doubles shared by the model's tests."""

import pytest


class CannedRun:
    """A run folder with a header and a netlist, whose ngspice answers the k-th deck with answer(k)."""

    def __init__(self, folder, header, netlist, answer):
        self.folder = folder
        self.header = folder / "header.spice"
        self.header.write_text(header)
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(netlist)
        self.vdd = 1.62
        self.answer = answer
        self.decks = []

    def ngspice(self, deck):
        self.decks.append(deck)
        return self.answer(len(self.decks) - 1)


@pytest.fixture
def canned_run(tmp_path):
    """CannedRun(tmp_path, header, netlist, answer) for the test's own folder."""
    return lambda header, netlist, answer: CannedRun(tmp_path, header, netlist, answer)
