from pathlib import Path

import pytest

from brusar import logic
from brusar.logic import LogicError

ROOT = Path(__file__).resolve().parents[1]
DUMP = (ROOT / "tests" / "cases" / "sar_logic_dump.txt").read_text()


@pytest.fixture(scope="module")
def ports_of():
    return logic.kit_ports()


def test_every_instance_becomes_a_kit_cell_in_the_kits_port_order(ports_of):
    text = logic.spice(logic.instances(DUMP), ports_of)
    lines = text.splitlines()
    assert lines[0] == "* written by `brusar netlist sar_logic` from the routed database"
    assert lines[2].split()[:3] == [".subckt", "sar_logic", "CLK"]
    assert lines[2].split()[-2:] == ["VDD", "VSS"]
    assert "X_101_ clknet_0_CLK _050_ VSS VSS VDD VDD net5 sky130_fd_sc_hd__dfxtp_1" in lines
    assert "Xoutput3 net5 VSS VSS VDD VDD DP[7] sky130_fd_sc_hd__buf_8" in lines
    assert "XTAP_1 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1" in lines
    # the decap's wells are not wired in the database, and go on the block's supplies
    assert "XFILLER_0 VSS VSS VDD VDD sky130_fd_sc_hd__decap_4" in lines
    # a register's name as synthesis leaves it, and a clock-tree load whose output drives nothing
    assert "XDN_7___SDFF_PN0_ clknet_0_CLK _051_ VSS VSS VDD VDD net6 sky130_fd_sc_hd__dfxtp_1" in lines
    assert "Xclkload0 clknet_0_CLK VSS VSS VDD VDD clkload0_Y sky130_fd_sc_hd__clkinvlp_4" in lines
    assert lines[-1] == ".ends"


def test_the_block_has_the_converters_ports():
    assert len(logic.PORTS) == 33
    assert logic.PORTS[:5] == ["CLK", "RST_N", "CMP", "SAMPLE", "CMP_CLK"]
    assert logic.PORTS[5] == "DP[7]" and logic.PORTS[12] == "DP[0]" and logic.PORTS[13] == "DN[7]"


def test_a_pin_on_no_net_fails(ports_of):
    broken = DUMP.replace("D=_050_=INPUT ", "D==INPUT ")
    with pytest.raises(LogicError, match=r"instance _101_ \(sky130_fd_sc_hd__dfxtp_1\): pin D is on no net"):
        logic.spice(logic.instances(broken), ports_of)


def test_a_supply_pin_on_a_signal_fails(ports_of):
    broken = DUMP.replace("VPWR=VDD=INOUT\nINST TAP_1", "VPWR=_050_=INOUT\nINST TAP_1")
    with pytest.raises(LogicError, match="instance output3 .*supply pin VPWR is on _050_, not VDD"):
        logic.spice(logic.instances(broken), ports_of)


def test_a_cell_of_another_library_or_unknown_to_the_kit_fails(ports_of):
    with pytest.raises(LogicError, match="TAP_1: nokit_tap is no cell of sky130_fd_sc_hd"):
        logic.spice(logic.instances(DUMP.replace("sky130_fd_sc_hd__tapvpwrvgnd_1", "nokit_tap")), ports_of)
    with pytest.raises(LogicError, match="the kit's netlist has no subcircuit sky130_fd_sc_hd__buf_99"):
        logic.spice(logic.instances(DUMP.replace("buf_8", "buf_99")), ports_of)


def test_a_garbled_or_empty_dump_fails():
    with pytest.raises(LogicError, match="dump, line 2: 'CLK' is no pin=net=direction triple"):
        logic.instances(DUMP.replace("CLK=clknet_0_CLK=INPUT", "CLK", 1))
    with pytest.raises(LogicError, match="'D=_050_' is no pin=net=direction triple"):
        logic.instances(DUMP.replace("D=_050_=INPUT", "D=_050_"))
    with pytest.raises(LogicError, match="no instance lines"):
        logic.instances("[INFO ODB-0227] LEF file\n")
    with pytest.raises(LogicError, match="line 1: an instance line without a master"):
        logic.instances("INST lonely\n")


def test_a_missing_database_or_kit_netlist_fails(tmp_path):
    with pytest.raises(LogicError, match="the routed database does not exist; run make logic"):
        logic.dump(tmp_path / "none.odb", tmp_path)
    with pytest.raises(LogicError, match="the kit's cell netlists are missing"):
        logic.kit_ports(tmp_path / "none.spice")


# LAYOUT

def _block(path, top="sar_logic", pin=True):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    if pin:
        cell.shapes(layout.layer(69, 16)).insert(db.Box(6600, 0, 6740, 485))
    cell.shapes(layout.layer(69, 5)).insert(db.Text("CLK", db.Trans(6670, 242)))
    layout.write(str(path))
    return path


def test_pin_shapes_are_drawn_as_metal(tmp_path):
    import klayout.db as db
    out = logic.with_pin_metal(_block(tmp_path / "routed.gds"), tmp_path / "out.gds")
    layout = db.Layout()
    layout.read(str(out))
    metal = layout.top_cell().shapes(layout.find_layer(69, 20))
    assert [shape.box for shape in metal.each()] == [db.Box(6600, 0, 6740, 485)]


def test_a_block_without_pins_or_with_another_top_fails(tmp_path):
    with pytest.raises(LogicError, match="no pin shape on any metal"):
        logic.with_pin_metal(_block(tmp_path / "bare.gds", pin=False), tmp_path / "out.gds")
    with pytest.raises(LogicError, match="the top cell is nokit_block, not sar_logic"):
        logic.with_pin_metal(_block(tmp_path / "other.gds", top="nokit_block"), tmp_path / "out.gds")
    with pytest.raises(LogicError, match="the routed layout does not exist; run make logic"):
        logic.with_pin_metal(tmp_path / "none.gds", tmp_path / "out.gds")


def test_a_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LogicError, match="PDK_ROOT is not set"):
        logic.kit_ports()
