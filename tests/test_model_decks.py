import re

import numpy as np
import pytest

import delay
import model


@pytest.fixture(autouse=True)
def signoff_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


@pytest.mark.parametrize("deck", ["quantizer", "delay"])
def test_long_transient_decks_use_klu(deck):
    text = {"quantizer": model.quantizer_deck, "delay": lambda: delay.deck("header.spice", "cells.spice")}[deck]()
    circuit = text.split(".control", 1)[0]
    assert re.findall(r"(?mi)^\.options[ \t]+klu[ \t]*$", circuit) == [".options klu"]


def test_a_longer_loop_run_starts_with_the_shorter_ones_codes(tmp_path):
    """The model bench takes the 6 dB, Cp 1.0 rail share from the start of the SNR run."""
    program = model.compile_model(tmp_path, "gouvel_loop_bench")
    parameters = model.MODEL / "nominal_parameters.txt"
    runs = {clocks: model.loop_codes(tmp_path, program, parameters, f"run{clocks}", 6, 25, clocks, model.SNR_LEVEL_DBFS,
                                     model.TONE_HZ)
            for clocks in (300, 200)}
    longer, shorter = runs[300], runs[200]
    assert len(longer[1]) == 300 and len(shorter[1]) == 200
    assert np.array_equal(longer[1][:200], shorter[1])
    assert np.array_equal(longer[0][:200], shorter[0])
    # a converting loop, not one stuck on a code
    assert len(set(shorter[1])) > 2
