import pytest

from tools.merge_parallel import NetlistError, merge

NETLIST = """.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=1u l=1u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.2p pd=2u as=0.5p ps=5u w=1u l=1u pre_layout=0
X2 A B G VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X3 A VSS cap_cmim l=5.68u w=5.68u
X4 A VSS cap_cmim l=5.68u w=5.68u
X5 VSS A cap_cmim l=5.68u w=5.68u
.ends pair
""".splitlines()


def device(lines, name):
    found = [line for line in lines if line.split()[0] == name]
    assert len(found) == 1, lines
    return dict(word.split("=") for word in found[0].split() if "=" in word)


def test_fingers_merge_with_their_areas_following_the_swap():
    lines, devices, merged = merge(NETLIST)
    assert (devices, merged) == (6, 4)
    first = device(lines, "X0")
    assert first["m"] == "2"
    # X0 has its drain on A; X1 has its source on A, so its as (0.5p) joins X0's ad (0.1p)
    assert float(first["ad"]) == pytest.approx(0.3e-12)
    assert float(first["as"]) == pytest.approx(0.25e-12)
    assert float(first["pd"]) == pytest.approx(3e-6)
    assert float(first["ps"]) == pytest.approx(2.5e-6)


def test_other_gate_and_reversed_capacitor_stay_apart():
    lines, _, _ = merge(NETLIST)
    assert "m" not in device(lines, "X2")
    assert device(lines, "X3")["m"] == "2"
    assert "m" not in device(lines, "X5")


def test_first_finger_swapped_keeps_its_own_orientation():
    swapped = [NETLIST[0], NETLIST[2], NETLIST[1], NETLIST[-1]]
    lines, _, _ = merge(swapped)
    first = device(lines, "X1")
    assert first["m"] == "2"
    # X1 (drain B) leads; its drain area is the mean of the B-side areas, 0.2p and 0.3p
    assert float(first["ad"]) == pytest.approx(0.25e-12)
    assert float(first["as"]) == pytest.approx(0.3e-12)


def test_garbled_value_fails():
    garbled = [NETLIST[0], NETLIST[1].replace("ad=0.1p", "ad=0.1q"), NETLIST[2], NETLIST[-1]]
    with pytest.raises(NetlistError):
        merge(garbled)


def test_device_after_last_ends_fails():
    with pytest.raises(NetlistError):
        merge(NETLIST[1:3])
