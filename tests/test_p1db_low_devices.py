import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from measure.figures import MeasureError  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


devices = load("p1db_low_devices", ROOT / "runs" / "p1db_low_devices.py")
stepped = load("tone_sweep_cases", CASES / "tone_sweep_cases.py")

FREQUENCY = 2.44e9
WINDOW = 12 / FREQUENCY

MOS = "@n.xswitch.x1.nsg13_hv_nmos"
SHUNT = "@n.xswitch.x2.nsg13_hv_nmos"
HBT = "@q.xcore.x3.qnpn13g2"
BUFFER = "@q.xcore.x4.qnpn13g2"
HBT_NODES = ["v(xcore.sense)", "v(xcore.base)", "v(core_emit)", "v(xcore.x3.s1)", None]
BUFFER_NODES = ["v(core_vsw)", "v(xcore.b6)", "v(xcore.e6)", "v(xcore.x4.s1)", None]
GROUPS = {"bypass": [("mos", MOS, [], None)], "shunt": [("mos", SHUNT, [], None)],
          "q1": [("hbt", HBT, HBT_NODES, "@r.xcore.x3.rsub[i]")],
          "q6": [("hbt", BUFFER, BUFFER_NODES, "@r.xcore.x4.rsub[i]")]}


def zeros(time):
    return {name: np.zeros_like(time) for name in devices.vectors(GROUPS)}


def test_resistive_channel_averages_half_the_peak_product():
    time = np.linspace(0, 4 * WINDOW, 20001)
    columns = {"time": time, **zeros(time)}
    peak, ohm = 0.6, 12.0
    columns[f"{MOS}[vds]"] = peak * np.sin(2 * np.pi * FREQUENCY * time)
    columns[f"{MOS}[ids]"] = columns[f"{MOS}[vds]"] / ohm
    channel, junctions, total = devices.group_power(columns, GROUPS["bypass"])
    average = devices.window_average(time, channel, 2 * WINDOW, 3 * WINDOW)
    assert average == pytest.approx(peak ** 2 / (2 * ohm), rel=1e-4)
    assert not np.any(junctions) and not np.any(total)


def test_junctions_use_the_bulk_voltages():
    time = np.linspace(0, WINDOW, 101)
    columns = {"time": time, **zeros(time)}
    columns[f"{MOS}[vsb]"] += -0.7
    columns[f"{MOS}[vds]"] += 0.2
    columns[f"{MOS}[ijs]"] += 1e-3
    columns[f"{MOS}[ijd]"] += 2e-3
    channel, junctions, _ = devices.group_power(columns, GROUPS["bypass"])
    # source junction 0.7 V at 1 mA, drain junction 0.5 V at 2 mA
    assert devices.window_average(time, junctions, 0, WINDOW) == pytest.approx(1.7e-3, rel=1e-9)
    assert not np.any(channel)


def test_transistor_with_its_substrate_junction_forward():
    # an operating point of npn13G2 (Nx = 10, typical) with the collector 0.7 V below the grounded
    # substrate pin, whose model reports 16.2193 mW and whose rsub 0.503 uW
    time = np.linspace(0, WINDOW, 101)
    columns = {"time": time, **zeros(time)}
    values = {f"{HBT}[ib]": 1.4309006086e-4, f"{HBT}[ie]": 2.0078678745e-2, f"{HBT}[is]": -1.967300796e-5,
              "@r.xcore.x3.rsub[i]": -1.967300775e-5, "v(xcore.sense)": -0.7, "v(xcore.base)": 0.3,
              "v(core_emit)": 0.1, "v(xcore.x3.s1)": -2.557491007e-2}
    for name, value in values.items():
        columns[name] += value
    _, _, total = devices.group_power(columns, GROUPS["q1"])
    assert devices.window_average(time, total, 0, WINDOW) == pytest.approx(1.6219301025e-2 + 5.0313540394e-7,
                                                                           rel=1e-6)


def test_window_outside_the_run_fails():
    time = np.linspace(0, WINDOW, 11)
    with pytest.raises(MeasureError, match="outside the run"):
        devices.window_average(time, time, -WINDOW, WINDOW)


def test_largest_rise_in_either_order():
    assert devices.largest({"q1": 0.8, "bypass_channel": 2.5}) == "bypass_channel"
    assert devices.largest({"bypass_channel": 2.5, "q1": 0.8}) == "bypass_channel"
    assert devices.largest({"q1": 3.1, "bypass_channel": 2.5}) == "q1"
    assert devices.largest({"bypass_channel": 2.5, "q1": 3.1}) == "q1"


# a run folder whose channel is a resistor from the source's emf, which drops to a lower
# value at every level from LOWER_FROM on, and whose q1 draws a constant current
A3 = stepped.cubic_for(stepped.COMPRESSED_AT)
LEVELS = stepped.stopped(stepped.SCHEDULE, a3=A3)
LOWER_FROM = LEVELS[-2]
OHM, LOWER_OHM = 200.0, 100.0
Q1_POWER_W = 2e-6


def share_pct(ohm):
    """Channel power of a resistor across the emf, in % of the available power: 100 * 4 * 50 / ohm."""
    return 100 * 4 * stepped.SOURCE_OHM / ohm


def write_run(folder, swap=False):
    (folder / "tone_sweep.txt").write_text(stepped.table(LEVELS, a3=A3))
    time = np.arange(0, sum(stepped.holds(LEVELS)) + stepped.STEP / 2, stepped.STEP)
    edges = np.concatenate([[0.0], np.cumsum(stepped.holds(LEVELS))])
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(LEVELS) - 1)
    level = np.array(LEVELS, dtype=float)[index]
    emf = 2 * np.array([stepped.incident(value) for value in LEVELS])[index]
    ohm = np.where(level >= LOWER_FROM, LOWER_OHM, OHM)

    columns = zeros(time)
    tone = emf * np.sin(2 * np.pi * FREQUENCY * time)
    channel = SHUNT if swap else MOS
    columns[f"{channel}[vds]"] = tone
    columns[f"{channel}[ids]"] = tone / ohm
    columns[f"{HBT}[ie]"] += -1e-3
    columns["v(xcore.sense)"] += Q1_POWER_W / 1e-3
    names = devices.vectors(GROUPS)
    lines = [" time " + " ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row)
              for row in zip(time, *(columns[name] for name in names))]
    (folder / devices.PROBES).write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path):
    write_run(tmp_path)
    return tmp_path


def test_known_run_gives_the_rises_at_both_levels(run):
    p1db, below, above, rises_below, rises_above = devices.shares(run, GROUPS)
    assert p1db == pytest.approx(stepped.COMPRESSED_AT, abs=0.1)
    assert (below, above) == pytest.approx((LEVELS[-2], LEVELS[-1]))
    rise = share_pct(LOWER_OHM) - share_pct(OHM)
    assert rises_below["bypass_channel"] == pytest.approx(rise, rel=1e-3)
    assert rises_above["bypass_channel"] == pytest.approx(rise, rel=1e-3)

    # a constant power is a falling share of a rising available power
    first, top = (stepped.incident(value) ** 2 / (2 * stepped.SOURCE_OHM) for value in (LEVELS[0], LEVELS[-1]))
    assert rises_above["q1"] == pytest.approx(100 * (Q1_POWER_W / top - Q1_POWER_W / first), rel=1e-6)
    assert rises_above["q1"] < 0
    for part in ("bypass_junctions", "shunt_channel", "shunt_junctions", "q6"):
        assert rises_above[part] == pytest.approx(0, abs=1e-12)
    assert devices.largest(rises_above) == "bypass_channel"


def test_shunt_channel_is_kept_apart(tmp_path):
    write_run(tmp_path, swap=True)
    _, _, _, _, rises_above = devices.shares(tmp_path, GROUPS)
    assert rises_above["bypass_channel"] == pytest.approx(0, abs=1e-12)
    assert devices.largest(rises_above) == "shunt_channel"


def test_missing_probe_file_fails(run):
    (run / devices.PROBES).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        devices.shares(run, GROUPS)


@pytest.mark.parametrize("edit, text", [
    (lambda lines: lines[:1] + [lines[1].replace("e", "x", 1)] + lines[2:], "not a number"),
    (lambda lines: lines[:1] + [lines[1].rsplit(" ", 1)[0]] + lines[2:], "values,"),
    (lambda lines: [lines[0].replace("[ijd]", "[ijs]", 1)] + lines[1:], "header"),
    (lambda lines: lines[:1] + [lines[1].replace(lines[1].split()[3], "nan", 1)] + lines[2:], "not finite"),
    (lambda lines: lines[:len(lines) // 2], "outside the run"),
])
def test_garbled_probe_file_fails(run, edit, text):
    path = run / devices.PROBES
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=text):
        devices.shares(run, GROUPS)


def test_uncompressed_sweep_has_no_bracket():
    with pytest.raises(MeasureError, match="within 1 dB"):
        devices.bracket(np.array([-10.0, 0.0, 4.0]), np.array([-5.5, -5.6, -5.9]))
    with pytest.raises(MeasureError, match="rose"):
        devices.bracket(np.array([-10.0, 0.0, 4.0]), np.array([-5.5, -5.6, -4.4]))
    assert devices.bracket(np.array([-10.0, 0.0, 4.0]), np.array([-5.5, -5.6, -6.6])) == (1, 2)


# extracted fingers stand for a schematic instance by model, nets and summed width
SCHEMATIC = [("xbody.xbypass", "sg13_hv_nmos", ["bypass_in", "bypass_gate", "bypass_out", "gnd"],
              {"w": "230u", "l": "0.45u", "ng": "4"}),
             ("xbody.xq1_01", "npn13g2", ["sense", "base", "emit", "gnd"], {"nx": "10"}),
             ("xbody.xq1_02", "npn13g2", ["sense", "base", "emit", "gnd"], {"nx": "10"})]
FINGERS = [(f"x{index}", "sg13_hv_nmos", nets, {"w": "57.5u", "l": "0.45u"})
           for index, nets in enumerate([["bypass_out", "bypass_gate", "bypass_in", "gnd"],
                                         ["bypass_in", "bypass_gate", "bypass_out", "gnd"]] * 2)]
TRANSISTORS = [("x660", "npn13g2", ["sense", "base", "emit", "gnd"], {"nx": "10"}),
               ("x661", "npn13g2", ["sense", "base", "emit", "gnd"], {"nx": "10"}),
               ("x684", "npn13g2", ["gnd", "gnd", "gnd", "gnd"], {"nx": "10"})]


def test_fingers_and_transistors_are_found():
    extracted = FINGERS + TRANSISTORS + [("x9", "rppd", ["bypass_on", "bypass_gate", "gnd"], {"w": "0.5u"})]
    assert [device[0] for device in devices.match_group(SCHEMATIC, extracted, "xbody.xbypass", "bypass")] == \
        ["x0", "x1", "x2", "x3"]
    assert [device[0] for device in devices.match_group(SCHEMATIC, extracted, "xbody.xq1_*", "q1")] == \
        ["x660", "x661"]


@pytest.mark.parametrize("extracted, pattern", [
    (FINGERS[:3] + TRANSISTORS, "xbody.xbypass"),
    (FINGERS + [("x4", "sg13_hv_nmos", ["bypass_in", "bypass_gate", "bypass_out", "gnd"],
                 {"w": "1u", "l": "0.45u"})], "xbody.xbypass"),
    (FINGERS + TRANSISTORS[1:], "xbody.xq1_*"),
    (FINGERS + TRANSISTORS, "xbody.xq2_*"),
])
def test_missing_or_extra_devices_fail(extracted, pattern):
    with pytest.raises(devices.RecordError):
        devices.match_group(SCHEMATIC, extracted, pattern, "group")


def test_schematic_nets_take_the_extractor_names(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt inner a b gnd\nxq a b e gnd npn13G2 Nx=10\n"
                                          "xr e gnd gnd rppd w=1u l=2u\n.ends inner\n")
    (tmp_path / "outer.spice").write_text(".include inner.spice\n.subckt outer in gnd\n"
                                          "xbody in mid gnd inner\n.ends outer\n")
    cells, _ = devices.subcircuits(devices.netlist_lines(tmp_path / "outer.spice"))
    assert list(devices.leaf_devices(cells, "outer")) == [
        ("xbody.xq", "npn13g2", ["in", "mid", "xbody_e", "gnd"], {"nx": "10"}),
        ("xbody.xr", "rppd", ["xbody_e", "gnd", "gnd"], {"w": "1u", "l": "2u"})]


def test_deck_without_the_sweep_lines_fails():
    deck = "save out_i out_q envelope\ntran 10p 5u\nwrdata tone_sweep.txt out_i out_q v(envelope)\n"
    edited = devices.probe_deck(deck, ["@n.x1.n[ids]"])
    assert "save @n.x1.n[ids]" in edited and f"wrdata {devices.PROBES} @n.x1.n[ids]" in edited
    with pytest.raises(devices.RecordError):
        devices.probe_deck(deck.replace("wrdata", "print"), ["@n.x1.n[ids]"])


def test_spice_numbers():
    assert devices.spice_number("57.5u") == pytest.approx(57.5e-6)
    assert devices.spice_number("0.14068m") == pytest.approx(1.4068e-4)
    assert devices.spice_number("2meg") == pytest.approx(2e6)
    assert math.isclose(devices.spice_number("1e15"), 1e15)
    with pytest.raises(devices.RecordError):
        devices.spice_number("u57")
