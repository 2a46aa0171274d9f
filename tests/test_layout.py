"""The bridge's capacitor array: unit counts and common centroids."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import gouvel_bridge as bridge  # noqa: E402


def centroid(grid, match):
    units = [cr for cr, nets in grid.items() if match(nets)]
    return len(units), (sum(c for c, _ in units) / len(units), sum(r for _, r in units) / len(units))


def test_every_bit_has_its_units_about_the_centre():
    grid = bridge.array_assignment()
    centre = (bridge.COLUMNS // 2, bridge.ROWS_INNER // 2)
    for bit, units in enumerate(bridge.CC_BITS):
        assert centroid(grid, lambda nets: nets == ("N", f"cb{bit}")) == (units, centre)
    for bit in range(bridge.DAC_BITS):
        for arm in ("E", "N"):
            assert centroid(grid, lambda nets: nets == (f"d{bit}", arm)) == (bridge.CREF_UNITS, centre)


def test_array_is_full():
    grid = bridge.array_assignment()
    assert len(grid) == bridge.COLUMNS * bridge.ROWS_INNER == sum(bridge.CC_BITS) + 4 * bridge.DAC_BITS


def test_swapped_arms_move_a_centroid():
    grid = bridge.array_assignment()
    main_left = (bridge.CREF_COLUMNS["main"][0], 0)
    replica_right = (bridge.CREF_COLUMNS["replica"][1], bridge.ROWS_INNER - 1)
    grid[main_left], grid[replica_right] = grid[replica_right], grid[main_left]
    assert centroid(grid, lambda nets: nets == ("d0", "E")) == (2, (9.5, 6.0))
