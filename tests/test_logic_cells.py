import json
import subprocess

import pytest

from logic import cells


def report(top="rx_logic", **fields):
    module = {"num_cells": 24518, "area": 250123.5, "sequential_area": 120456.25}
    module.update(fields)
    return json.dumps({"creator": "Yosys", "modules": {"\\" + top: module}})


def test_parse_reads_cells_and_areas_of_the_top():
    figures = cells.parse_stat(report(), "rx_logic")
    assert figures == {"cells": 24518, "area_um2": 250123.5, "sequential_area_um2": 120456.25}


def test_parse_takes_the_named_top_only():
    text = json.dumps({"modules": {"\\tx_logic": {"num_cells": 2000, "area": 20000.0, "sequential_area": 9000.0},
                                   "\\rx_logic": {"num_cells": 24000, "area": 240000.0, "sequential_area": 90000.0}}})
    assert cells.parse_stat(text, "tx_logic")["cells"] == 2000
    assert cells.parse_stat(text, "rx_logic")["cells"] == 24000


@pytest.mark.parametrize("text", ["", "not json", "{\"modules\": {}}", report(top="tx_logic"),
                                  json.dumps({"modules": {"\\rx_logic": {"area": 1.0}}})])
def test_parse_refuses_a_missing_or_garbled_report(text):
    with pytest.raises(cells.CellsError):
        cells.parse_stat(text, "rx_logic")


@pytest.mark.parametrize("fields", [{"num_cells": 0}, {"num_cells": -5}, {"num_cells": True}, {"num_cells": "24518"},
                                    {"area": 0.0}, {"area": "big"}, {"sequential_area": 300000.0},
                                    {"sequential_area": -1.0}])
def test_parse_refuses_impossible_figures(fields):
    with pytest.raises(cells.CellsError):
        cells.parse_stat(report(**fields), "rx_logic")


def test_script_reads_every_design_file_and_maps_to_the_library(tmp_path):
    text = cells.script("rx_logic", tmp_path / "lib.lib", tmp_path / "out.json")
    assert "--top rx_logic" in text and "rx_sequencer.sv" in text and "tx_logic.sv" in text
    assert f"dfflibmap -liberty {tmp_path / 'lib.lib'}" in text
    assert f"abc -liberty {tmp_path / 'lib.lib'}" in text
    assert "stat -json" in text


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(cells.CellsError):
        cells.liberty()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(cells.CellsError):
        cells.liberty()


def fake_kit(monkeypatch, tmp_path):
    library = tmp_path / cells.LIBERTY
    library.parent.mkdir(parents=True)
    library.write_text("library (x) { }\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_missing_yosys_fails(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path)

    def absent(*args, **kwargs):
        raise FileNotFoundError("yosys")

    monkeypatch.setattr(subprocess, "run", absent)
    with pytest.raises(cells.CellsError, match="not installed"):
        cells.synthesise("rx_logic", tmp_path / "work")


def test_failing_or_silent_yosys_fails(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path)
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 1, "", "ERROR"))
    with pytest.raises(cells.CellsError, match="failed"):
        cells.synthesise("rx_logic", tmp_path / "work")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, "", ""))
    with pytest.raises(cells.CellsError, match="no stat report"):
        cells.synthesise("rx_logic", tmp_path / "work")


def test_main_prints_both_tops_and_fails_when_one_fails(monkeypatch, capsys):
    figures = {"tx_logic": {"cells": 3000, "area_um2": 30000.0, "sequential_area_um2": 15000.0}}

    def synthesise(top, workdir):
        if top not in figures:
            raise cells.CellsError("yosys failed")
        return figures[top]

    monkeypatch.setattr(cells, "synthesise", synthesise)
    assert cells.main([]) == 1
    out = capsys.readouterr().out
    assert "cells_tx_logic = 3000" in out
    assert "area_tx_logic_um2 = 30000.0" in out
    assert "rx_logic: yosys failed" in out
    figures["rx_logic"] = {"cells": 24000, "area_um2": 240000.0, "sequential_area_um2": 100000.0}
    assert cells.main([]) == 0
    assert "cells_rx_logic = 24000" in capsys.readouterr().out
