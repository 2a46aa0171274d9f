import re
from pathlib import Path

import numpy as np
import pytest

import trim
from measure import trim as measure
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
BASELINE = 4


def record(crossing, per_code=4.0, periods=2, sign=1, floor=None):
    """Per-edge samples of a search whose difference is per_code levels per code below the crossing.

    The timing is the sequencer's: the PAT phase runs from the start, Cf is shorted for one
    pre-roll period and released at phase 6, two periods are read up to phase 1, one clock decides,
    and Cf is shorted again from phase 3 to the next release. The level at an edge is the decision
    of the edge before, so it shows the output of the cycle before that: BASELINE in a PAT-low
    cycle, BASELINE plus the step in a PAT-high one. A code above floor reads 0 in both halves.
    """
    trim_, trst, pat, code, level = [0, 0], [0, 0], [0, 0], [0, 0], [BASELINE, BASELINE]
    cycle = 0

    def edge(t, r, c, step, zero):
        nonlocal cycle
        p = int(t and cycle % 8 < 4)
        if zero:
            level.append(0)
        else:
            level.append(int(np.clip(BASELINE + step, 0, 7)) if pat[-1] else BASELINE)
        trim_.append(t)
        trst.append(r)
        pat.append(p)
        code.append(c)
        cycle += 1

    kept = 0
    for bit in range(5, -1, -1):
        trial = kept | 1 << bit
        step = sign * int(np.clip(round(per_code * (crossing - trial)), -3, 3))
        zero = floor is not None and trial > floor
        for _ in range(8 + 6 if bit == 5 else 3):
            edge(1, 1, trial, step, zero)
        for _ in range(2 + 8 * periods + 3):
            edge(1, 0, trial, step, zero)
        if step >= 0 and not zero:
            kept = trial
    for _ in range(3):
        edge(0, 0, max(kept - 1, 0), 0, False)
    return [np.array(a) for a in (trim_, trst, pat, code, level)], kept


def test_search_finds_the_crossing():
    arrays, kept = record(crossing=25.3)
    found = measure.decisions(*arrays)
    assert [d.code for d in found] == [32, 16, 24, 28, 26, 25]
    assert measure.replay(found) == (25, 24)
    assert kept == 25


def test_levels_per_code_at_the_flip():
    arrays, _ = record(crossing=25.5, per_code=4.0)
    found = measure.decisions(*arrays)
    kept, _ = measure.replay(found)
    # code 25 reads +2, code 26 reads -2
    assert measure.levels_per_code(found, kept) == pytest.approx(4.0)
    arrays, _ = record(crossing=25.5, per_code=2.0)
    found = measure.decisions(*arrays)
    assert measure.levels_per_code(found, measure.replay(found)[0]) == pytest.approx(2.0)


def test_each_period_is_kept():
    arrays, _ = record(crossing=40.2, periods=3)
    found = measure.decisions(*arrays)
    assert all(len(d.differences) == 3 for d in found)
    assert found[0].differences == [3, 3, 3]


def test_zero_difference_keeps_the_bit():
    arrays, _ = record(crossing=32.0)
    found = measure.decisions(*arrays)
    assert found[0].differences == [0, 0]
    assert measure.replay(found) == (32, 31)


def test_every_read_at_zero_clears_the_bit():
    # code 32 lies below the crossing but its reads sit at code 0, as far above a crossing
    arrays, kept = record(crossing=40.2, floor=31)
    found = measure.decisions(*arrays)
    assert found[0].highs == [0, 0] and found[0].lows == [0, 0]
    assert not found[0].kept
    assert [d.code for d in found][:2] == [32, 16]
    assert measure.replay(found) == (kept, kept - 1)


def test_one_read_off_zero_keeps_a_zero_difference():
    assert measure.Decision(32, [0, 1], [0, 1]).kept
    assert not measure.Decision(32, [0, 0], [0, 0]).kept
    assert not measure.Decision(32, [0, 0], [0, 1]).kept
    assert measure.Decision(32, [1, 0], [0, 0]).kept


def test_inverted_polarity_gives_another_code():
    arrays, _ = record(crossing=25.3, sign=-1)
    found = measure.decisions(*arrays)
    assert found[0].differences == [3, 3]
    assert measure.replay(found) == (63, 62)


def test_level_read_one_edge_early_inverts():
    arrays, _ = record(crossing=25.3)
    trim_, trst, pat, code, level = arrays
    early = np.concatenate([level[1:], [BASELINE]])
    found = measure.decisions(trim_, trst, pat, code, early)
    # a level taken one edge early is the low half's at the high read and the high half's at the low read
    # code 32 lies above the crossing and reads -3 on time
    assert found[0].differences[0] == 3


def test_code_change_within_a_decision_fails():
    arrays, _ = record(crossing=25.3)
    arrays[3][20] += 1
    with pytest.raises(MeasurementError):
        measure.decisions(*arrays)


def test_unequal_lengths_fail():
    arrays, _ = record(crossing=25.3)
    arrays[4] = arrays[4][:-1]
    with pytest.raises(MeasurementError):
        measure.decisions(*arrays)


def test_no_decision_fails():
    idle = [np.zeros(40, dtype=int)] * 4 + [np.full(40, 4)]
    with pytest.raises(MeasurementError):
        measure.decisions(*idle)


def test_short_search_fails():
    arrays, _ = record(crossing=25.3)
    found = measure.decisions(*arrays)
    with pytest.raises(MeasurementError):
        measure.replay(found[:5])


def test_flip_codes_missing_fail():
    arrays, _ = record(crossing=70.0)
    found = measure.decisions(*arrays)
    kept, result = measure.replay(found)
    assert (kept, result) == (63, 62)
    with pytest.raises(MeasurementError):
        measure.levels_per_code(found, kept)


def test_nominal_header(tmp_path):
    path = trim.header_at(CASES / "header_ss_cold.spice", tmp_path)
    text = path.read_text()
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert "-20" not in text and "1.62" not in text
    assert ".param MC_MM_SWITCH=1" in text


def test_header_at_another_supply_and_temperature(tmp_path):
    hot = trim.header_at(CASES / "header_ss_cold.spice", tmp_path, temp=85, vdd=1.98).read_text()
    cold = trim.header_at(CASES / "header_ss_cold.spice", tmp_path, temp=-20, vdd=1.62).read_text()
    assert ".temp 85" in hot and ".param vdd=1.98" in hot and "1.62" not in hot
    assert ".temp -20" in cold and ".param vdd=1.62" in cold and "1.98" not in cold


def test_cell_drive_puts_a_buffer_on_every_pin(tmp_path):
    deck = trim.search_deck(tmp_path / "header.spice", tmp_path / "netlist.spice", 1.3, 2e-6, drive_kind="cells",
                            vdd=1.98, folder=tmp_path)
    for name in trim.OUTPUTS + ["rst"]:
        assert re.search(rf"^xbuf_{name} \S+ 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2$", deck, re.M), name
    for k in range(7):
        assert re.search(rf"^xload_d{k} d{k} 0 0 vdd vdd d{k}_b sky130_fd_sc_hd__buf_1$", deck, re.M)
    assert "rrst" not in deck and "rpat" not in deck
    assert "delay=350p" in deck and "trim search at Cp x1.3, 27 C, 1.98 V" in deck
    cells = (tmp_path / "drive_cells.spice").read_text()
    assert cells.count(".subckt") == 2 and cells.count(".ends") == 2


def test_bridge_drive_keeps_the_pad_resistors(tmp_path):
    deck = trim.search_deck(tmp_path / "header.spice", tmp_path / "netlist.spice", 1.0, 2e-6, folder=tmp_path)
    for name in trim.OUTPUTS + ["rst"]:
        assert re.search(rf"^r{name} {name}_s {name} 100$", deck, re.M), name
    assert "buf_" not in deck and "delay=200p" in deck


def test_unknown_drive_fails(tmp_path):
    with pytest.raises(MeasurementError):
        trim.search_deck(tmp_path / "header.spice", tmp_path / "netlist.spice", 1.0, 2e-6, drive_kind="pads",
                         folder=tmp_path)


def test_missing_cell_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "CELL_LIBRARY", tmp_path / "nokit.spice")
    with pytest.raises(MeasurementError):
        trim.cells(tmp_path)


def test_header_without_temperature_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "header_ss_cold.spice").read_text().replace(".temp -20\n", ""))
    with pytest.raises(MeasurementError):
        trim.header_at(garbled, tmp_path)


def test_settle_periods_are_not_read():
    # three periods a bit, the first of which is the settle period after the release
    arrays, _ = record(crossing=40.2, periods=3)
    whole = measure.decisions(*arrays)
    settled = measure.decisions(*arrays, settle=1)
    assert [d.code for d in settled] == [d.code for d in whole]
    assert all(len(d.differences) == 2 for d in settled)
    assert settled[0].highs == whole[0].highs[1:]
    assert settled[0].lows == whole[0].lows[1:]


def test_settle_of_every_period_leaves_no_decision():
    arrays, _ = record(crossing=40.2, periods=2)
    with pytest.raises(MeasurementError):
        measure.decisions(*arrays, settle=2)


def test_negative_settle_is_refused():
    arrays, _ = record(crossing=40.2)
    with pytest.raises(MeasurementError):
        measure.decisions(*arrays, settle=-1)


def test_settle_skips_the_first_period_not_the_last():
    # one decision of three periods with a different level in each half, so each read is known
    pat = [int(c % 8 < 4) for c in range(2 + 3 * 8 + 2)]
    trst = [1, 1] + [0] * (len(pat) - 2)
    level = []
    for e in range(len(pat)):
        # the level at an edge shows the cycle two edges before: 1, 2, 3 for the highs, 5, 6, 7 for the lows
        period = max(e - 2, 0) // 8
        level.append(1 + period if pat[max(e - 2, 0)] else 5 + period)
    arrays = [np.array(a) for a in ([1] * len(pat), trst, pat, [9] * len(pat), level)]
    whole = measure.decisions(*arrays)[0]
    settled = measure.decisions(*arrays, settle=1)[0]
    assert len(whole.highs) == 3
    assert settled.highs == whole.highs[1:]
    assert settled.lows == whole.lows[1:]
    assert settled.highs != whole.highs[:2]


def test_held_range_takes_the_least_and_the_most():
    low, high = -17.2e-15, 5.2e-15
    assert trim.held_range({(-20, 1.62): low, (85, 1.98): high}) == (low, high)
    assert trim.held_range({(85, 1.98): high, (-20, 1.62): low}) == (low, high)
    assert trim.held_range({(-20, 1.62): 60e-15, (-20, 1.98): 130e-15, (85, 1.62): 90e-15}) == (60e-15, 130e-15)


def test_held_range_without_residuals_fails():
    with pytest.raises(MeasurementError):
        trim.held_range({})


def test_models_include_the_header_the_cells_and_the_top(tmp_path):
    lines = trim.modulator.models(tmp_path / "h.spice", tmp_path / "n.spice").splitlines()
    assert lines == [f".include {tmp_path / 'h.spice'}", f".include {tmp_path / 'n.spice'}",
                     f".include {trim.modulator.ROOT / 'circuits/gouvel.spice'}"]


def test_reset_reaches_rst_through_a_resistor_or_a_buffer():
    assert "rrst rst_s rst 100" in trim.modulator.reset(1e-6)
    buffered = trim.modulator.reset(1e-6, buffer="sky130_fd_sc_hd__buf_2")
    assert "xbuf_rst rst_s 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2" in buffered and "rrst" not in buffered
