import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import netsch  # noqa: E402


def test_committed_schematics_match_their_device_lists(tmp_path):
    for net in sorted((ROOT / "cells").glob("*.net")):
        (tmp_path / net.name).write_text(net.read_text())
    nets = sorted(str(p) for p in tmp_path.glob("*.net"))
    assert subprocess.run([sys.executable, str(ROOT / "tools" / "netsch.py"), *nets]).returncode == 0
    for drawn in sorted(tmp_path.glob("*.sch")) + sorted(tmp_path.glob("*.sym")):
        committed = ROOT / "cells" / drawn.name
        assert committed.read_text() == drawn.read_text(), f"{committed.name} is stale: run make schematics"


def test_device_list_rejects_a_foreign_model(tmp_path):
    net = tmp_path / "bad.net"
    net.write_text(".ports A B\nM1 A A B B sg13_hv_nmos w=1u l=1u ; wrong family\n")
    with pytest.raises(netsch.NetError, match="sg13_lv"):
        netsch.parse(net) and netsch.schematic(netsch.parse(net), tmp_path, net.name)


def test_device_list_needs_ports(tmp_path):
    net = tmp_path / "bad.net"
    net.write_text("R1 A B rppd w=1u l=10u ; no ports\n")
    with pytest.raises(netsch.NetError, match="ports"):
        netsch.parse(net)
