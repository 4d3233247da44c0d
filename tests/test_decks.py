"""Deck helpers"""

import ast
from pathlib import Path

import pytest

from bulrush import corner, decks


def test_trim_coding():
    print("checking trim bit levels, sign and magnitude")
    assert decks.trim_levels(0) == "0 0 0 0 0 0"
    assert decks.trim_levels(5) == "vdd_bias 0 vdd_bias 0 0 0"
    assert decks.trim_levels(-5) == "vdd_bias 0 vdd_bias 0 0 vdd_bias"
    assert decks.trim_levels(31) == "vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias 0"
    with pytest.raises(ValueError):
        decks.trim_levels(32)
    with pytest.raises(ValueError):
        decks.trim_levels(-32)


def test_trim_parameters():
    print("checking trim parameters of the deck")
    assert decks.trim_parameters(-5) == {"trim_b0": 1, "trim_b1": 0, "trim_b2": 1, "trim_b3": 0, "trim_b4": 0,
                                         "trim_b5": 1}
    assert decks.trim_bits(31) == [1, 1, 1, 1, 1, 0]


def test_front_file_order(tmp_path):
    print("writing a front file")
    setting = corner.Corner("tt", 0.7, 25, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text = decks.front_file(setting, "* title", {"zq_code": 30, "tstop": "2n"}, tmp_path / "body.sp",
                            tmp_path / "bias.ic")
    lines = text.strip().split("\n")
    assert lines[0] == "* title"
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert lines[3:5] == [".param zq_code=30", ".param tstop=2n"]
    assert lines[5:] == [f".include {tmp_path / 'bias.ic'}", f".include {tmp_path / 'body.sp'}", ".end"]


def test_nothing_imports_the_lane():
    print("checking that the lane is the top of the imports")
    for path in sorted((Path(decks.__file__).parent).glob("*.py")):
        tree = ast.parse(path.read_text())
        names = {alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
        names |= {f"{node.module}.{alias.name}" for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)
                  for alias in node.names}
        names |= {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
        assert not {"bulrush.lane"} & names, f"{path.name} imports bulrush.lane"
