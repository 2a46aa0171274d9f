import re

import model


def test_noise_decks_keep_the_raised_gmin_and_the_default_solver(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    bench = (model.ROOT / "benches/tia_noise.sp").read_text()
    for deck in (bench, model.noise_deck()):
        circuit = deck.split(".control", 1)[0]
        assert re.findall(r"(?mi)^\.options\s+gmin=(\S+)\s*$", circuit) == ["1e-10"]
        # KLU breaks .noise
        assert "klu" not in deck.lower()
        assert deck.count("noise v(tia) iin") == 1
