from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

GAIN_HIGH = "vgain gain_drive 0 {vdd}"
GAIN_LOW = "vgain gain_drive 0 0"
PAIRS = [("noise.spice", "noise_low.spice"), ("stability.spice", "stability_low.spice")]


def lines(text):
    """A deck's title and its lines without comments or blank lines."""
    rows = text.splitlines()
    body = [row.strip() for row in rows[1:] if row.strip() and not row.strip().startswith("*")]
    return rows[0].strip(), body


def low_gain_faults(high, low):
    """Why a low-gain deck is not its high-gain deck with the gain pin low."""
    high_title, high_body = lines(high)
    low_title, low_body = lines(low)
    faults = []
    if low_title != high_title + " in low gain":
        faults.append(f"title {low_title!r}")
    if high_body.count(GAIN_HIGH) != 1:
        faults.append(f"the high-gain deck holds {GAIN_HIGH!r} {high_body.count(GAIN_HIGH)} times")
    expected = [GAIN_LOW if row == GAIN_HIGH else row for row in high_body]
    if low_body != expected:
        extra = [row for row in low_body if row not in expected]
        missing = [row for row in expected if row not in low_body]
        faults.append(f"lines differ: extra {extra}, missing {missing}")
    return faults


def control(text):
    rows = [row.strip() for row in text.splitlines()]
    start, end = rows.index(".control"), rows.index(".endc")
    return [row for row in rows[start + 1:end] if row and not row.startswith("*")]


def rerun_faults(text):
    """Why the s-parameter deck does not rerun its own sweep after setting the gain pin low."""
    rows = control(text)
    sweeps = [number for number, row in enumerate(rows) if row.split()[0] == "sp"]
    if len(sweeps) != 2:
        return [f"{len(sweeps)} sp sweeps, expected 2"]
    first, second = sweeps
    faults = []
    if rows[first] != rows[second]:
        faults.append(f"sweeps differ: {rows[first]!r} and {rows[second]!r}")
    if "alter vgain dc=0" not in rows[first + 1:second]:
        faults.append("vgain is not set to 0 between the sweeps")
    if GAIN_HIGH not in lines(text)[1]:
        faults.append("the first sweep is not in high gain")
    return faults


def deck(name):
    return (BENCHES / name).read_text()


@pytest.mark.parametrize("high, low", PAIRS)
def test_low_gain_deck_follows_its_high_gain_deck(high, low):
    assert low_gain_faults(deck(high), deck(low)) == []


def test_sp_reruns_its_sweep_in_low_gain():
    assert rerun_faults(deck("sp.spice")) == []


# the checks refuse what they guard

@pytest.mark.parametrize("high, low", PAIRS)
def test_low_gain_deck_with_gain_high_is_refused(high, low):
    text = deck(low).replace(GAIN_LOW, GAIN_HIGH)
    assert any("lines differ" in fault for fault in low_gain_faults(deck(high), text))


def test_low_gain_deck_with_another_change_is_refused():
    text = deck("noise_low.spice").replace("rload rf_out 0 50 noisy=0", "rload rf_out 0 50")
    faults = low_gain_faults(deck("noise.spice"), text)
    assert faults == ["lines differ: extra ['rload rf_out 0 50'], missing ['rload rf_out 0 50 noisy=0']"]


def test_low_gain_deck_with_the_old_title_is_refused():
    text = deck("stability_low.spice").replace(" in low gain\n", "\n", 1)
    assert low_gain_faults(deck("stability.spice"), text) == [f"title {lines(deck('stability.spice'))[0]!r}"]


def test_sp_without_the_alter_is_refused():
    text = deck("sp.spice").replace("alter vgain dc=0\n", "")
    assert rerun_faults(text) == ["vgain is not set to 0 between the sweeps"]


def test_sp_with_another_second_sweep_is_refused():
    text = deck("sp.spice")
    head, tail = text.rsplit("sp lin 35 2.40g 2.4835g", 1)
    faults = rerun_faults(head + "sp lin 11 2.40g 2.4835g" + tail)
    assert len(faults) == 1 and "sweeps differ" in faults[0]


def test_sp_with_one_sweep_is_refused():
    text = deck("sp.spice")
    head, tail = text.rsplit("sp lin 35 2.40g 2.4835g\n", 1)
    assert rerun_faults(head + tail) == ["1 sp sweeps, expected 2"]
