import pytest

from sar.extracted_caps import NetlistError, figures, main, read_capacitors, spice_value

CASES = "tests/cases"


def test_spice_values():
    assert spice_value("8.8e-15") == pytest.approx(8.8e-15)
    assert spice_value("3f") == pytest.approx(3e-15)
    assert spice_value("2.5fF") == pytest.approx(2.5e-15)
    assert spice_value("1.5p") == pytest.approx(1.5e-12)
    assert spice_value("2meg") == pytest.approx(2e6)


def test_known_netlist():
    values = figures(read_capacitors(f"{CASES}/caps_known.spice"))
    # only dac_core's capacitors count, and a capacitor from a node to itself is no load
    assert values["s1_ff"] == pytest.approx(10.5, rel=1e-9)
    assert values["s2_ff"] == pytest.approx(11.5, rel=1e-9)
    assert values["s3_ff"] == pytest.approx(12.1, rel=1e-9)
    assert values["s4_ff"] == pytest.approx(12.1, rel=1e-9)
    assert values["s1_s2_ff"] == pytest.approx(0.5, rel=1e-9)
    assert values["s3_s4_ff"] == pytest.approx(0.1, rel=1e-9)
    assert values["s1_s3_ff"] == 0
    assert values["s12_mismatch_ff"] == pytest.approx(1.0, rel=1e-9)
    assert values["s34_mismatch_ff"] == pytest.approx(0.0, abs=1e-12)
    assert values["s_spread_pct"] == pytest.approx(100 * 1.6 / 11.55, rel=1e-9)
    assert values["s_coupling_max_ff"] == pytest.approx(0.5, rel=1e-9)


def plain(s1_s2, s3_s4, s1_load, s3_load):
    return [("S1", "VSS", s1_load), ("S2", "VSS", 1e-15), ("S3", "VSS", s3_load),
            ("S4", "VSS", 1e-15), ("S1", "S2", s1_s2), ("S4", "S3", s3_s4)]


@pytest.mark.parametrize("s1_s2, s3_s4", [(0.3e-15, 0.1e-15), (0.1e-15, 0.3e-15)])
def test_largest_coupling_either_way(s1_s2, s3_s4):
    values = figures(plain(s1_s2, s3_s4, 1e-15, 1e-15))
    assert values["s_coupling_max_ff"] == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("s1_load, s3_load", [(2e-15, 1e-15), (1e-15, 2e-15)])
def test_spread_either_way(s1_load, s3_load):
    values = figures(plain(0.0, 0.0, s1_load, s3_load))
    # totals 2, 1, 1, 1 in some order: mean 1.25, spread 1
    assert values["s_spread_pct"] == pytest.approx(80.0, rel=1e-9)


def test_missing_netlist_fails():
    with pytest.raises(NetlistError):
        read_capacitors(f"{CASES}/no_such_netlist.spice")
    assert main([f"{CASES}/no_such_netlist.spice"]) != 0


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        read_capacitors(f"{CASES}/caps_garbled.spice")
    assert main([f"{CASES}/caps_garbled.spice"]) != 0


def test_s_node_without_capacitor_fails():
    with pytest.raises(NetlistError):
        read_capacitors(f"{CASES}/caps_no_s4.spice")


def test_no_netlist_named_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([]) != 0


def test_prints_figures(capsys):
    assert main([f"{CASES}/caps_known.spice"]) == 0
    printed = capsys.readouterr().out
    assert "s1_ff = 10.5" in printed
    assert "s_coupling_max_ff = 0.5" in printed


def test_phase_couplings_on_the_summing_side():
    capacitors = plain(0.0, 0.0, 1e-15, 1e-15) + [
        ("A", "VSS", 20e-15), ("A", "AZ", 0.05e-15), ("AZ_B", "A", 0.02e-15),
        ("X", "VSS", 8e-15), ("X", "UA2_B", 0.01e-15), ("UA2", "VSS", 1e-15),
        ("AZ", "AZ_B", 1e-15), ("A", "X", 5e-15)]
    values = figures(capacitors)
    assert values["a_ff"] == pytest.approx(25.07, rel=1e-9)
    assert values["x_ff"] == pytest.approx(13.01, rel=1e-9)
    assert values["a_phase_max_ff"] == pytest.approx(0.05, rel=1e-9)
    assert values["a_phase_imbalance_ff"] == pytest.approx(0.03, rel=1e-9)
    # UA2_B is a phase because UA2 is in the netlist, and X sees only one of the pair
    assert values["x_phase_imbalance_ff"] == pytest.approx(0.01, rel=1e-9)
    assert "t_phase_max_ff" not in values
