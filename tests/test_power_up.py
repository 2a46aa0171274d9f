import re

import pytest

import burst
import modulator
import trim

SUPPLIES = ("vdd", "vrefp", "vrefn", "vqp", "vqn", "vhigh")


@pytest.fixture(autouse=True)
def netlists(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")


def source(deck, name):
    found = re.search(rf"(?m)^{name} \S+ 0 (.*)$", deck)
    assert found, f"no source {name}"
    return found.group(1).strip()


def points(text):
    """Time and value pairs of a pwl, with {vdd} read as 1.8 V."""
    values = re.fullmatch(r"pwl\((.*)\)", text).group(1).replace("{vdd}", "1.8").split()
    return [(float(values[k]), float(values[k + 1])) for k in range(0, len(values), 2)]


def test_power_up_burst_ramps_every_source_from_zero():
    deck = burst.burst_deck(24, 6, -6.0, power_up=True)
    for name in SUPPLIES:
        ramp = points(source(deck, name))
        assert ramp[0] == (0, 0)
        assert ramp[1][0] == pytest.approx(modulator.POWER_RAMP)
        assert ramp[1][1] > 0.5
    assert "uic" not in deck
    assert ".ic " not in deck


def test_power_up_burst_holds_reset_for_the_wait_then_starts_the_tone():
    deck = burst.burst_deck(24, 6, -6.0, power_up=True)
    reset = points(source(deck, "vrst"))
    assert reset[0] == (0, 0)
    assert reset[1] == (pytest.approx(modulator.POWER_RAMP), 1.8)
    release = reset[2][0]
    assert release - modulator.POWER_RAMP == pytest.approx(modulator.POWER_UP_WAIT)
    assert reset[3][1] == 0 and reset[3][0] > release
    tone_start = float(source(deck, "vsrc").split()[3])
    assert tone_start == pytest.approx(release + burst.BURST_START - burst.RESET_END)


def test_burst_from_the_operating_point_keeps_its_sources_and_reset():
    deck = burst.burst_deck(24, 6, -6.0)
    assert source(deck, "vdd") == "{vdd}"
    assert "pwl" not in source(deck, "vrefp")
    reset = points(source(deck, "vrst"))
    assert reset[0] == (0, 1.8)
    assert reset[1][0] == pytest.approx(burst.RESET_END)
    assert float(source(deck, "vsrc").split()[3]) == pytest.approx(burst.BURST_START)


def test_reset_falls_half_a_clock_before_the_trim_edge():
    # first edge at 2.55 ns, so the edge after 20 ns is at 22.55 ns
    assert trim.reset_end(20e-9) == pytest.approx(20.05e-9)
    assert trim.reset_end(22.55e-9) == pytest.approx(20.05e-9)
    assert trim.reset_end(22.56e-9) == pytest.approx(25.05e-9)


def test_search_after_a_power_up_holds_reset_through_the_wait(tmp_path):
    deck = trim.search_deck(tmp_path / "header.spice", tmp_path / "netlist.spice", 1.0, 5e-6, power_up=True)
    assert points(source(deck, "vdd"))[0] == (0, 0)
    reset = points(source(deck, "vrst"))
    assert reset[0] == (0, 0)
    assert reset[2][0] - modulator.POWER_RAMP >= modulator.POWER_UP_WAIT
    assert reset[2][0] - modulator.POWER_RAMP < modulator.POWER_UP_WAIT + modulator.CLOCK_PERIOD
    start = points(source(deck, "vstart"))
    assert start[1][0] == pytest.approx(trim.POWER_UP_START)
    assert "uic" not in deck


def test_burst_takes_another_top_netlist_in_place_of_the_macro_s():
    own = burst.burst_deck(24, 6, -30.0)
    assert f".include {modulator.ROOT / 'circuits/gouvel.spice'}" in own
    other = burst.burst_deck(24, 6, -30.0, top="offset.spice")
    assert ".include offset.spice" in other and "circuits/gouvel.spice" not in other
    assert other.replace(".include offset.spice", f".include {modulator.ROOT / 'circuits/gouvel.spice'}") == own
