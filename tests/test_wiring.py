import pytest

from tools.wiring import NetlistError, difference, main, read_capacitors, table

NETLIST = """* two inputs, one clock
.subckt pair INP INN VSS
C0 INP VSS 10f
C1 INN VSS 10.4e-15
C2 INP phase 1e-15
C3 INN phase 0.5f
C4 INP INN 2e-16
C5 chopb VSS 3f
X0 INP INN VSS sg13_lv_nmos w=1u l=1u
.ends pair
""".splitlines()


def rows():
    pairs = read_capacitors(NETLIST)
    return {name: (p, n, percent) for name, p, n, percent in table(pairs, [("INP", "INN")], ["phase"])}


def test_wiring_counts_every_capacitor_at_the_net():
    p, n, percent = rows()["INP/INN wiring"]
    # INP: 10 to VSS, 1 to phase, 0.2 to INN; INN: 10.4, 0.5 and 0.2
    assert p == pytest.approx(11.2)
    assert n == pytest.approx(11.1)
    assert percent == pytest.approx(200 * 0.1 / 22.3)


def test_clock_coupling_keeps_the_sign_of_p_less_n():
    p, n, percent = rows()["INP/INN to phase"]
    assert (p, n) == (pytest.approx(1.0), pytest.approx(0.5))
    assert percent == pytest.approx(200 * 0.5 / 1.5)
    assert difference(0.5, 1.0) == pytest.approx(-percent)


def test_net_names_match_in_any_case():
    pairs = read_capacitors([line.replace("phase", "PHASE") for line in NETLIST])
    assert table(pairs, [("inp", "inn")], ["phase"])[1][1] == pytest.approx(1.0)


def test_worst_difference_fails_the_bound_in_either_order(tmp_path, capsys):
    netlist = tmp_path / "pair.spice"
    netlist.write_text("\n".join(NETLIST))
    assert main([str(netlist), "--twins", "INP:INN", "--clocks", "phase", "--within", "70"]) == 0
    assert main([str(netlist), "--twins", "INP:INN", "--clocks", "phase", "--within", "60"]) == 1
    assert main([str(netlist), "--twins", "INN:INP", "--clocks", "phase", "--within", "60"]) == 1
    assert "worst: INN/INP to phase, -66.67 %" in capsys.readouterr().out


def test_missing_net_fails():
    pairs = read_capacitors(NETLIST)
    with pytest.raises(NetlistError):
        table(pairs, [("XP", "XN")], [])
    with pytest.raises(NetlistError):
        table(pairs, [("INP", "INN")], ["chop"])


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        read_capacitors([line.replace("0.5f", "0.5q") for line in NETLIST])


def test_netlist_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt pair INP INN\n.ends pair\n")
    with pytest.raises(SystemExit):
        main([str(netlist)])
