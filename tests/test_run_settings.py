import re

import pytest

import burst
import trim
from measure.waveform import MeasurementError


def test_burst_jobs_follow_the_cores_given(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "3")
    assert burst.jobs() == 3
    monkeypatch.delenv("OMP_NUM_THREADS")
    assert burst.jobs() == 1


@pytest.mark.parametrize("text", ["0", "-2", "two", ""])
def test_burst_jobs_refuse_a_garbled_count(monkeypatch, text):
    monkeypatch.setenv("OMP_NUM_THREADS", text)
    with pytest.raises(MeasurementError):
        burst.jobs()


def test_search_deck_keeps_the_analog_truncation_tolerance(tmp_path):
    deck = trim.search_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.0, 1e-6)
    found = re.findall(r"(?m)^set xtrtol=(\d+)$", deck)
    assert found == ["7"]
    # the setting must come before the run it governs
    assert deck.index("set xtrtol") < deck.index("\ntran ")
