"""Checks that a primitive refuses a parameter before anything is drawn or written."""

import pytest

import medwell.cells
from medwell import build
from medwell.primitives.params import ParameterError


def assert_refused(entry, params, words):
    with pytest.raises(ParameterError) as refused:
        entry(params)
    for word in words:
        assert word in str(refused.value)


def assert_builds_nothing(monkeypatch, tmp_path, key, layout, netlist):
    monkeypatch.setitem(medwell.cells.CELLS, key, (layout, netlist))
    with pytest.raises(ParameterError):
        build.build_cell(key, tmp_path)
    assert list(tmp_path.rglob("*")) == []
