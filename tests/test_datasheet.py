import pytest

from dahlia import datasheet


@pytest.mark.parametrize("order", [1, -1])
def test_worse_picks_the_value_further_from_the_limit(order):
    pair = [(2.1, "ss_hot"), (1.4, "tt")][::order]
    assert datasheet.worse({"max": 8}, *pair) == (2.1, "ss_hot")
    assert datasheet.worse({"min": -8}, *pair) == (1.4, "tt")
    assert datasheet.worse({"max": 8}, None, pair[0]) == pair[0]


def test_crossings_record(tmp_path):
    path = tmp_path / "figures.csv"
    path.write_text("case,bench,figure,value\nlogic_tt_1v08,chain,rms_phase_deg,1.25\n"
                    "steer_ss_cold_1v32,steer,states_in_order,32.0\n")
    figures = datasheet.read_crossings(path)
    assert figures["chain.rms_phase_deg"] == [(1.25, "logic_tt_1v08")]
    path.write_text("case,bench,figure,value\n")
    with pytest.raises(ValueError):
        datasheet.read_crossings(path)
    path.write_text("case,bench,figure,value\nlogic_tt_1v08,chain,rms_phase_deg,1.2x\n")
    with pytest.raises(ValueError):
        datasheet.read_crossings(path)


def test_netlist_mark_needs_every_drawn_cell_extracted(tmp_path):
    folder = tmp_path / "spec" / "chain" / "tt"
    folder.mkdir(parents=True)
    row = {"name": "rms_phase", "figure": "chain.rms_phase_deg"}
    drawn = {"bit45", "vga_input"}
    cells = folder / "cells.spice"
    cells.write_text("* The cells of bench chain\n* vga_input, extracted by Magic\n* bit45, extracted by Magic\n* coil\n")
    assert datasheet.netlist_mark(tmp_path, row, "tt", drawn) == "E"
    cells.write_text("* The cells of bench chain\n* vga_input, extracted by Magic\n* bit45\n* coil\n")
    assert datasheet.netlist_mark(tmp_path, row, "tt", drawn) == "P"
    cells.write_text("* The cells of bench chain\n* vga_input\n* bit45\n")
    assert datasheet.netlist_mark(tmp_path, row, "tt", drawn) == "S"
    cells.write_text("* The cells of bench chain\n* vga_input, extracted by Magic\n* bit45, extracted by the project\n* bit45\n")
    assert datasheet.netlist_mark(tmp_path, row, "tt", drawn) == "E"


def test_drawn_cells(tmp_path):
    path = tmp_path / "a.toml"
    path.write_text('[library]\ncells = ["a", "b", "c"]\nlayout = "x/{cell}.gds"\n\n[[cell]]\nname = "c"\nlayout = ""\n')
    assert datasheet.drawn_cells(path) == {"a", "b"}
    path.write_text('[library]\ncells = ["a", "b"]\n\n[[cell]]\nname = "b"\nlayout = "x/b.gds"\n')
    assert datasheet.drawn_cells(path) == {"b"}
