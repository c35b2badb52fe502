"""Device-voltage check tests"""

from pathlib import Path

import numpy
import pytest

from kiesa.checks.soa import (Device, SoaError, check, main, node_voltage, read_devices,
                              read_limits, read_waveforms)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DESIGN = ROOT / "design" / "sar10.toml"

LIMITS = {"gate_source": 5.5, "gate_drain": 5.5, "drain_source": 10.5}
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def netlist(name):
    return (CASES / name).read_text()


def record(times_ns, **nodes):
    """Return waveforms of nodes inside xdut, as read_waveforms returns them."""
    waveforms = {"time": numpy.array(times_ns, dtype=float) * 1e-9}
    for net, values in nodes.items():
        waveforms[f"v(xdut.{net})"] = numpy.array(values, dtype=float)
    return waveforms


def report(verdict):
    """Print the check's device lines and return the verdict."""
    for stress in verdict.stresses:
        print(stress.line())
    return verdict


# Netlists

def test_schematic_with_continuation_lines_parses():
    print("xschem netlist: continuation lines, a comment between them, upper-case keywords")
    devices = read_devices(netlist("soa_schematic.spice"), "soa_pair")
    assert devices == [
        Device("XM1", NFET, "OUT", "IN", "VSS", "VSS"),
        Device("XM2", PFET, "OUT", "IN", "VDD", "VDD"),
    ]
    assert [device.kind for device in devices] == ["nfet", "pfet"]


def test_extracted_netlist_parses():
    print("Magic extraction: internal nets, parameters on a continuation line, a MiM instance")
    devices = read_devices(netlist("soa_extracted.spice"), "soa_pair")
    assert [device.name for device in devices] == ["X0", "X1", "X2"]
    assert devices[1] == Device("X1", PFET, "a_n120_410#", "IN", "VDD", "VDD")
    assert devices[2] == Device("X2", PFET, "OUT", "IN", "a_n120_410#", "VDD")


def test_netlist_without_the_cell_fails():
    print("cell name not in the netlist")
    with pytest.raises(SoaError, match="no .subckt absent in the netlist, which holds other, soa_pair"):
        read_devices(netlist("soa_schematic.spice"), "absent")


def test_cell_without_a_mos_fails():
    print("cell of capacitors only")
    with pytest.raises(SoaError, match=".subckt soa_caps holds no sky130_fd_pr__nfet_g5v0d10v5"):
        read_devices(netlist("soa_no_mos.spice"), "soa_caps")


def test_short_mos_line_fails():
    print("MOS line without its bulk node")
    with pytest.raises(SoaError, match="line 3: XM1 gives 3 nodes before its model"):
        read_devices(netlist("soa_short_line.spice"), "soa_pair")


def test_cell_without_ends_fails():
    print("cell cut off before its .ends")
    with pytest.raises(SoaError, match=".subckt soa_pair has no .ends"):
        read_devices(netlist("soa_no_ends.spice"), "soa_pair")


# Waveform files

def test_waveforms_read_in_ngspice_layout():
    print("wrdata file with the header and padding that ngspice writes")
    waveforms = read_waveforms(CASES / "soa_hand.txt")
    assert list(waveforms) == ["time", "v(xdut.d)", "v(xdut.g)", "v(xdut.s)"]
    assert waveforms["time"] == pytest.approx([0.0, 10e-9, 12.3e-9, 20e-9])
    assert waveforms["v(xdut.g)"] == pytest.approx([0.0, 3.3, 7.2, 1.0])


@pytest.mark.parametrize("name, message", [
    ("soa_wave_garbled.txt", r"soa_wave_garbled.txt:4: a value is not a number"),
    ("soa_wave_ragged.txt", r"soa_wave_ragged.txt:4: 3 values under 4 names"),
    ("soa_wave_nan.txt", r"soa_wave_nan.txt:4: a value is not finite"),
    ("soa_wave_no_header.txt", r"does not start with a header line whose first name is time"),
    ("soa_wave_empty.txt", r"soa_wave_empty.txt is empty"),
    ("soa_wave_header_only.txt", r"holds a header and no time point"),
    ("soa_wave_time_back.txt", r"the time goes back"),
])
def test_bad_waveform_file_fails(name, message):
    print(f"waveform file {name}")
    with pytest.raises(SoaError, match=message):
        read_waveforms(CASES / name)


def test_missing_waveform_file_fails(tmp_path):
    print("waveform file that does not exist")
    with pytest.raises(SoaError, match="no waveform file at"):
        read_waveforms(tmp_path / "missing.txt")


# Nodes

def test_node_found_with_and_without_v_and_in_any_case():
    print("v(xdut.g), bare xdut.g and XDUT.G")
    waveforms = {"time": numpy.array([0.0, 1e-9]),
                 "v(xdut.g)": numpy.array([0.0, 3.3]),
                 "XDUT.D": numpy.array([1.0, 2.0])}
    assert node_voltage(waveforms, "xdut", "G") == pytest.approx([0.0, 3.3])
    assert node_voltage(waveforms, "XDUT", "d") == pytest.approx([1.0, 2.0])


def test_missing_node_fails():
    print("source net not in the record")
    waveforms = read_waveforms(CASES / "soa_hand.txt")
    with pytest.raises(SoaError, match=r"the waveforms hold no v\(xdut.s2\) or xdut.s2"):
        node_voltage(waveforms, "xdut", "s2")
    device = Device("XM1", NFET, "d", "g", "s2", "b")
    with pytest.raises(SoaError, match=r"no v\(xdut.s2\)"):
        check([device], waveforms, "xdut", LIMITS)


def test_ground_is_zero_only_when_named():
    print("0 and VSS missing from the record, then VSS recorded as a global net")
    waveforms = record([0, 1], g=[0.0, 3.3])
    assert node_voltage(waveforms, "xdut", "0") == pytest.approx([0.0, 0.0])
    with pytest.raises(SoaError, match=r"no v\(xdut.VSS\)"):
        node_voltage(waveforms, "xdut", "VSS")
    assert node_voltage(waveforms, "xdut", "VSS", grounds=("0", "vss")) == pytest.approx([0.0, 0.0])
    with pytest.raises(SoaError, match="no v"):
        node_voltage(waveforms, "xdut", "0", grounds=())

    # Use the recorded global net rather than 0 V
    waveforms["v(vss)"] = numpy.array([0.1, 0.2])
    assert node_voltage(waveforms, "xdut", "VSS", grounds=("vss",)) == pytest.approx([0.1, 0.2])
    with pytest.raises(SoaError, match="vdd cannot stand for ground"):
        node_voltage(waveforms, "xdut", "vdd", grounds=("vdd",))


# Limits

# Terminal voltages that raise one quantity to a value and keep the other two in their limits
ONE_QUANTITY = {
    "gate_source": lambda value: {"g": value, "s": 0.0, "d": value},
    "gate_drain": lambda value: {"g": value, "s": value, "d": 0.0},
    "drain_source": lambda value: {"g": value / 2, "s": 0.0, "d": value},
}


@pytest.mark.parametrize("quantity", list(ONE_QUANTITY))
@pytest.mark.parametrize("excess, passes", [(0.0, True), (0.001, False)])
def test_value_at_the_limit_passes_and_past_it_fails(quantity, excess, passes):
    value = LIMITS[quantity] + excess
    print(f"{quantity} of {value:g} V against {LIMITS[quantity]:g} V")
    terminals = ONE_QUANTITY[quantity](value)
    waveforms = record([0, 5, 10], **{net: [0.0, volts, 0.0] for net, volts in terminals.items()})
    device = Device("XM1", NFET, "d", "g", "s", "b")
    verdict = report(check([device], waveforms, "xdut", LIMITS))

    stress = verdict.stresses[0]
    peak = getattr(stress, quantity)
    assert peak.value_v == pytest.approx(value, abs=1e-12)
    assert peak.time_s == pytest.approx(5e-9)
    assert peak.passed == passes
    assert stress.passed == passes and verdict.passed == passes
    others = [other for name, other in stress.peaks.items() if name != quantity]
    assert all(other.passed for other in others)


def test_hand_case():
    print("gate 7.2 V, source 3.6 V, drain 0 V at 12.3 ns")
    devices = read_devices(netlist("soa_hand.spice"), "soa_hand")
    waveforms = read_waveforms(CASES / "soa_hand.txt")
    stress = report(check(devices, waveforms, "xdut", LIMITS)).stresses[0]

    # Vgs = 7.2 - 3.6 = 3.6 V, Vgd = 7.2 - 0 = 7.2 V, Vds = 0 - 3.6 = -3.6 V
    assert stress.gate_source.value_v == pytest.approx(3.6)
    assert stress.gate_drain.value_v == pytest.approx(7.2)
    assert stress.drain_source.value_v == pytest.approx(3.6)
    for peak in stress.peaks.values():
        assert peak.time_s == pytest.approx(12.3e-9)

    # Only Vgd is over its 5.5 V
    assert stress.gate_source.passed and stress.drain_source.passed
    assert not stress.gate_drain.passed and not stress.passed
    assert stress.line() == ("device XM1 nfet: |Vgs| 3.60 V at 12.3 ns, |Vgd| 7.20 V at 12.3 ns, "
                             "|Vds| 3.60 V at 12.3 ns FAIL")


def test_pfet_magnitudes_of_negative_voltages_count():
    print("pfet, source at 5 V, gate pulled to -0.6 V at 4 ns and drain to 0 V at 8 ns")
    waveforms = record([0, 4, 8], s=[5.0, 5.0, 5.0], g=[5.0, -0.6, 5.0], d=[5.0, 5.0, 0.0])
    device = Device("XM2", PFET, "d", "g", "s", "b")
    stress = report(check([device], waveforms, "xdut", LIMITS)).stresses[0]

    # Vgs = -0.6 - 5 = -5.6 V at 4 ns; Vgd = -0.6 - 5 = -5.6 V at 4 ns; Vds = 0 - 5 = -5 V at 8 ns
    assert stress.gate_source.value_v == pytest.approx(5.6)
    assert stress.gate_source.time_s == pytest.approx(4e-9)
    assert stress.gate_drain.value_v == pytest.approx(5.6)
    assert stress.drain_source.value_v == pytest.approx(5.0)
    assert stress.drain_source.time_s == pytest.approx(8e-9)
    assert not stress.gate_source.passed and not stress.gate_drain.passed
    assert stress.drain_source.passed


@pytest.mark.parametrize("first", ["XA", "XB"])
def test_worst_device_of_each_quantity_in_either_order(first):
    print(f"two devices, {first} listed first")

    # XA: |Vgs| 4, |Vgd| 2, |Vds| 6; XB: |Vgs| 3, |Vgd| 5, |Vds| 2
    waveforms = record([0, 1], ga=[0, 6], sa=[0, 2], da=[0, 8],
                       gb=[0, 3], sb=[0, 0], db=[0, -2])
    devices = {"XA": Device("XA", NFET, "da", "ga", "sa", "b"),
               "XB": Device("XB", NFET, "db", "gb", "sb", "b")}
    order = [first] + [name for name in devices if name != first]
    verdict = report(check([devices[name] for name in order], waveforms, "xdut", LIMITS))

    assert [stress.device.name for stress in verdict.stresses] == order
    assert verdict.worst["gate_source"].device.name == "XA"
    assert verdict.worst["gate_drain"].device.name == "XB"
    assert verdict.worst["drain_source"].device.name == "XA"
    assert verdict.worst["gate_drain"].gate_drain.value_v == pytest.approx(5.0)
    assert verdict.passed


def test_limits_from_the_design_file():
    print(f"limits of {DESIGN.name}, and a design file that lacks one")
    assert read_limits(DESIGN) == LIMITS
    with pytest.raises(SoaError, match="gives no device_voltage_v.drain_source_max"):
        read_limits(CASES / "soa_limits_no_drain_source.toml")


def test_bad_limit_fails():
    print("limit of text and a negative limit")
    waveforms = record([0, 1], g=[0, 1], s=[0, 0], d=[0, 0])
    device = Device("XM1", NFET, "d", "g", "s", "b")
    for bad in ("5.5", -5.5):
        with pytest.raises(SoaError, match="limit gate_source is"):
            check([device], waveforms, "xdut", {**LIMITS, "gate_source": bad})


# Command

def test_command_exit_codes(capsys):
    print("kiesa check soa on a pass, a fail and a missing waveform file")
    cell = str(CASES / "soa_hand.spice")
    common = ["--limits", str(DESIGN)]

    assert main([cell, "soa_hand", str(CASES / "soa_within.txt"), "xdut", *common]) == 0
    output = capsys.readouterr().out
    assert "limits from" in output and "|Vgs| 5.5 V, |Vgd| 5.5 V, |Vds| 10.5 V" in output
    assert "device XM1 nfet: |Vgs| 5.50 V at 12.3 ns" in output
    assert output.splitlines()[-1] == "device voltages of soa_hand: PASS"

    assert main([cell, "soa_hand", str(CASES / "soa_hand.txt"), "xdut", *common]) == 1
    output = capsys.readouterr().out
    assert "|Vgd| 7.20 V at 12.3 ns" in output and "worst |Vgd|: XM1, 7.20 V" in output
    assert output.splitlines()[-1] == "device voltages of soa_hand: FAIL (1 device over a limit)"

    assert main([cell, "soa_hand", str(CASES / "soa_none.txt"), "xdut", *common]) == 2
    output = capsys.readouterr()
    assert "kiesa check soa: no waveform file at" in output.err
    assert output.out.splitlines()[-1] == "device voltages of soa_hand: NOT CHECKED"


def test_command_counts_failing_devices(capsys):
    print("kiesa check soa on two devices over a limit, reading the limits of the project")
    cell = str(CASES / "soa_extracted.spice")
    waveforms = CASES / "soa_pair_over.txt"
    assert main([cell, "soa_pair", str(waveforms), "xdut", "--limits", str(DESIGN),
                 "--ground", "vss"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "device voltages of soa_pair: FAIL (2 devices over a limit)"
    assert [line.split(":")[0] for line in lines if line.startswith("device X")] == \
        ["device X0 nfet", "device X1 pfet", "device X2 pfet"]


def test_command_refuses_a_bad_input(capsys):
    print("kiesa check soa with a short MOS line and with a limit missing")
    waveforms = str(CASES / "soa_hand.txt")
    assert main([str(CASES / "soa_short_line.spice"), "soa_pair", waveforms, "xdut",
                 "--limits", str(DESIGN)]) == 2
    assert "XM1 gives 3 nodes before its model" in capsys.readouterr().err
    assert main([str(CASES / "soa_hand.spice"), "soa_hand", waveforms, "xdut",
                 "--limits", str(CASES / "soa_limits_no_drain_source.toml")]) == 2
    assert "gives no device_voltage_v.drain_source_max" in capsys.readouterr().err


# Ports recorded under the bench's nets

def test_port_is_read_under_the_bench_net():
    print("reading the drain port D of xdut as the bench net drive")
    devices = read_devices((CASES / "soa_hand.spice").read_text(), "soa_hand")
    waveforms = read_waveforms(CASES / "soa_ports.txt")
    verdict = check(devices, waveforms, "xdut", LIMITS, ports={"D": "drive"})
    (stress,) = verdict.stresses
    assert stress.gate_drain.value_v == pytest.approx(7.2)
    assert stress.gate_source.value_v == pytest.approx(3.6)
    assert not verdict.passed


def test_port_mapped_to_a_missing_net_fails():
    devices = read_devices((CASES / "soa_hand.spice").read_text(), "soa_hand")
    waveforms = read_waveforms(CASES / "soa_ports.txt")
    with pytest.raises(SoaError):
        check(devices, waveforms, "xdut", LIMITS, ports={"D": "elsewhere"})


def test_command_takes_ports_and_refuses_a_garbled_one(capsys):
    print("kiesa check soa with --port D=drive and with --port D")
    cell = str(CASES / "soa_hand.spice")
    waveforms = str(CASES / "soa_ports.txt")
    assert main([cell, "soa_hand", waveforms, "xdut", "--limits", str(DESIGN),
                 "--port", "D=drive"]) == 1
    assert "|Vgd| 7.20 V at 12.3 ns" in capsys.readouterr().out
    assert main([cell, "soa_hand", waveforms, "xdut", "--limits", str(DESIGN),
                 "--port", "D"]) == 2
    assert "is not NET=NODE" in capsys.readouterr().err
