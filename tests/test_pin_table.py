import re
from pathlib import Path

import pytest

from culvert import pin_table

ROOT = Path(__file__).absolute().parent.parent
CASE = ROOT / "tests" / "cases" / "pin_table" / "two_pins.lef"
VIEWS = ROOT / "build" / "views"


def demo():
    return pin_table.parse(CASE.read_text(), "two_pins.lef")


def test_pins_are_placed_from_the_lower_left_corner():
    rows = {(name, layer): values for name, layer, *values in pin_table.placed(demo())}
    # ORIGIN 2 -1 moves every shape right by 2 and down by 1
    assert rows[("a", "met2")] == pytest.approx([4.0, 2.5, 2.0, 1.0])
    assert rows[("a", "met3")] == pytest.approx([4.0, 2.5, 1.0, 1.0])
    # two shapes on one layer give their bounding box
    assert rows[("b", "met4")] == pytest.approx([15.0, 6.0, 6.0, 2.0])
    assert demo().width == 20.0 and demo().height == 10.0


def test_table_names_the_block_and_its_size():
    lines = pin_table.table(demo())
    assert lines[0] == "culvert_demo, 20.00 by 10.00 um:"
    assert "| b | met4 | 15.00 | 6.00 | 6.00 by 2.00 |" in lines


@pytest.mark.parametrize("old, new, message", [
    ("RECT 10.000 6.000 12.000 7.000", "RECT 10.000 6.000 twelve 7.000", "expected 4 numbers"),
    ("  SIZE 20.000 BY 10.000 ;\n", "", "has no size"),
    ("END culvert_demo\n", "", "has no END"),
    ("LAYER met4", "LAYER via3", "no metal"),
    ("RECT 14.000 6.000 16.000 8.000", "RECT 14.000 6.000 16.000 12.000", "outside the block"),
])
def test_garbled_abstracts_fail(old, new, message):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(pin_table.LefError, match=message):
        pin_table.placed(pin_table.parse(text.replace(old, new), "garbled"))


def test_two_macros_fail():
    text = CASE.read_text().replace("END LIBRARY", "")
    with pytest.raises(pin_table.LefError, match="2 macros"):
        pin_table.parse(text + text.split("BUSBITCHARS")[1].split("\n", 1)[1])


def test_missing_view_and_markers_fail(tmp_path):
    with pytest.raises(pin_table.LefError, match="missing"):
        pin_table.tables(tmp_path)
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# sheet\nno markers\n")
    with pytest.raises(pin_table.LefError, match="needs one"):
        pin_table.write_datasheet(sheet, ["x"])
    assert pin_table.main([str(tmp_path)]) == 1


def subckt_ports(path, cell):
    text = Path(path).read_text()
    found = re.search(rf"^\.subckt {cell} (.*(?:\n\+.*)*)", text, re.M | re.I)
    return set(found.group(1).replace("\n+", " ").split())


@pytest.mark.parametrize("block, netlist", [
    ("culvert_core", "spice/culvert_core.spice"),
    ("culvert_core_iq", "spice/culvert_core_iq.spice"),
    ("culvert_bias", "build/xschem/culvert_bias.spice"),
    ("culvert_test_mux", "build/xschem/culvert_test_mux.spice"),
])
def test_built_abstracts_carry_every_port_as_a_pin(block, netlist):
    # make views writes the abstracts before the tests
    macro = pin_table.parse((VIEWS / f"{block}.lef").read_text(), block)
    assert macro.name == block
    assert set(macro.pins) == subckt_ports(ROOT / netlist, block)
    assert pin_table.placed(macro)


def test_datasheet_pin_tables_follow_the_built_abstracts():
    # the datasheet's tables are rewritten by make pin-tables; a stale table fails here
    text = (ROOT / "doc" / "datasheet.md").read_text()
    written = text.split(pin_table.BEGIN)[1].split(pin_table.END)[0].strip("\n").split("\n")
    assert written == pin_table.tables(VIEWS)
