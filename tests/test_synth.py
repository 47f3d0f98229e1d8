# ------------------------------------------------------------------
# test_synth.py : Yosys flip-flop mapping check
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from utcorr.views import synth_check
from utcorr.views.synth_check import MappingError, check_mapped, map_flops, unmapped_flops

CASES         = Path(__file__).parent / "cases"
SMALL_LIBRARY = CASES / "two_ff_small.lib"

NO_FLOP_LIBRARY = """\
library (two_ff_no_flop) {
  cell (INVTEST) {
    area : 1.0;
    pin (A) { direction : input;  capacitance : 1.0; }
    pin (Y) { direction : output; function : "!A"; }
  }
}
"""


def test_small_library_maps_both_flops():
    counts = map_flops(SMALL_LIBRARY)

    # One inverter between the stages and one behind each QN
    assert counts == {"DFFTEST": 2, "$_NOT_": 3}


def test_check_prints_one_line(capsys):
    counts = check_mapped(SMALL_LIBRARY)

    lines = capsys.readouterr().out.splitlines()
    assert counts["DFFTEST"] == 2
    assert len(lines) == 1
    assert "2 flip-flops of two_ff.v mapped" in lines[0]
    assert "DFFTEST 2" in lines[0]


def test_library_without_flop_names_both_flops(tmp_path):
    library = tmp_path / "no_flop.lib"
    library.write_text(NO_FLOP_LIBRARY)

    with pytest.raises(MappingError) as caught:
        check_mapped(library)

    message = str(caught.value)
    assert "no_flop.lib" in message
    assert "flip-flops left unmapped" in message
    assert "q ($_DFF_P_)" in message
    assert "stage ($_DFF_P_)" in message


def test_missing_library_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing.lib"):
        check_mapped(tmp_path / "missing.lib")


def test_missing_design_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing.v"):
        map_flops(SMALL_LIBRARY, design=tmp_path / "missing.v")


def test_garbled_library_fails_in_yosys(tmp_path):
    text = SMALL_LIBRARY.read_text()
    library = tmp_path / "garbled.lib"
    library.write_text(text.replace('next_state : "D";', 'next_state : "D"\n    pin (CLK {'))

    with pytest.raises(MappingError, match=r"garbled\.lib.*ERROR.*liberty"):
        check_mapped(library)


def test_remaining_flops_named_by_output_net():
    module = {
        "netnames": {"q":     {"bits": [4], "hide_name": 0},
                     "stage": {"bits": [5], "hide_name": 0},
                     "$auto": {"bits": [6], "hide_name": 1}},
        "cells": {"$a": {"type": "DFFTEST",  "connections": {"D": [3], "QN": [6]}},
                  "$b": {"type": "$_DFF_P_", "connections": {"D": [5], "Q": [4]}},
                  "$c": {"type": "$dff",     "connections": {"D": [3], "Q": [7]}}},
    }

    assert unmapped_flops(module) == ["$c ($dff)", "q ($_DFF_P_)"]


def test_cli_exit_status(tmp_path, capsys):
    library = tmp_path / "no_flop.lib"
    library.write_text(NO_FLOP_LIBRARY)

    assert synth_check.main([str(SMALL_LIBRARY)]) == 0
    assert synth_check.main([str(SMALL_LIBRARY), str(library)]) == 1

    captured = capsys.readouterr()
    assert captured.out.count("DFFTEST 2") == 2
    assert "no_flop.lib: FAIL" in captured.err
