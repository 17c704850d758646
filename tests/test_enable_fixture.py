import re

import pytest

from trim.core import DEVICE, ROOT, Core, metered
from trim.measure import MeasurementError


class RecordingSession:
    def __init__(self):
        self.decks = []
        self.commands = []

    def load(self, deck):
        self.decks.append(deck.read_text())

    def command(self, text):
        self.commands.append(text)


def subcircuit_ports(name):
    for line in (ROOT / "ip" / "umbrid.sp").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no subcircuit {name} in the top")


def instance_nets(line):
    words = line.split()
    return words[1:-1], words[-1]


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(path))
    return tmp_path


def test_enable_is_high_from_the_start_by_default(corner):
    session = RecordingSession()
    Core(corner, 5.0, 1.62, session=session)
    deck = session.decks[-1]
    assert re.search(r"^VENABLE enable_source 0 dc 1\.62 *$", deck, re.MULTILINE)
    assert re.search(r"^RENABLE enable_source en 1k$", deck, re.MULTILINE)


def test_enable_wave_reaches_the_source(corner):
    session = RecordingSession()
    Core(corner, 5.0, 1.8, session=session, enable_wave="pwl(0 0 20u 0 20.01u 1.8)")
    assert "VENABLE enable_source 0 dc 1.8 pwl(0 0 20u 0 20.01u 1.8)" in session.decks[-1]


def test_macro_instance_drives_en_in_port_order():
    nets, cell = instance_nets(DEVICE)
    ports = subcircuit_ports(cell)
    assert len(nets) == len(ports)
    assert nets[ports.index("EN")] == "en"
    assert nets[ports.index("DET")] == "det"


@pytest.mark.parametrize("bench, name", [("stability", "LOOP"), ("headroom", "HELD")])
def test_core_instances_of_the_loop_benches_match_the_core(bench, name):
    text = (ROOT / "benches" / f"{bench}.py").read_text()
    block = re.search(rf'^{name} = """(.*?)"""', text, re.MULTILINE | re.DOTALL).group(1)
    line = next(line for line in block.splitlines() if line.startswith("XDUT "))
    nets, cell = instance_nets(line)
    ports = subcircuit_ports(cell)
    assert cell == "umbrid_core"
    assert len(nets) == len(ports)
    assert nets[ports.index("EN")] == "en"


def test_missing_corner_files_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        Core(tmp_path, 5.0, 1.8, session=RecordingSession())


def test_the_metered_top_puts_one_ammeter_on_each_block(tmp_path):
    copy, blocks = metered(ROOT / "ip" / "umbrid.sp", tmp_path)
    text = copy.read_text()
    assert blocks == ["XLEVELUP", "XBIAS", "XOTA", "XBUFFER", "XDIVIDER", "XDETECTOR", "XLIMIT", "XSOFTSTART"]
    assert text.count("VMETER") == len(blocks)
    assert "VMETERXOTA VIN VIN_XOTA 0" in text
    assert "XOTA VIN_XOTA VSS VREF SS FB IBOTA OTA_OUT umbrid_ota" in text
    # the array is fed through its strap resistor, so it keeps its own line
    assert "XPASS VIN_ARRAY" in text


def test_a_top_without_blocks_on_vin_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt umbrid_core A B\nR1 A B 1\n.ends\n")
    with pytest.raises(MeasurementError):
        metered(top, tmp_path)
