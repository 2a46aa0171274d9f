"""Small-echo design run: the offset source in the top netlist, the model's variants and the readings."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import small_echo  # noqa: E402


def test_offset_source_sits_between_vga_and_quantizer():
    text = small_echo.shifted_top((ROOT / "circuits/gouvel.spice").read_text())
    assert "xvga VDD VSS tia vq_vga vcm" in text
    assert "voffset vq vq_vga dc {offset}\n.ends gouvel" in text
    assert "xquantizer VDD VSS CLK vq " in text


def test_top_without_the_vga_line_fails():
    with pytest.raises(ValueError):
        small_echo.shifted_top("* empty\n.subckt gouvel a b\n.ends gouvel\n")


def test_summary_known_answer():
    stats = small_echo.summary([-3.0, -1.0, 0.0, 1.0, 2.5])
    assert stats["mean"] == pytest.approx(-0.1)
    assert stats["sd"] == pytest.approx(np.std([-3.0, -1.0, 0.0, 1.0, 2.5]))
    assert (stats["least"], stats["most"]) == (-3.0, 2.5)
    assert stats["outside"] == 2 and stats["frozen"] == 0


def test_summary_counts_frozen_runs_as_outside():
    stats = small_echo.summary([None, 0.5, None])
    assert stats["outside"] == 2 and stats["frozen"] == 2
    assert stats["mean"] == pytest.approx(0.5)
    assert math.isnan(small_echo.summary([None])["mean"])


@pytest.mark.parametrize("errors", [[], [1.0, float("nan")]])
def test_summary_rejects_empty_or_garbled(errors):
    with pytest.raises(ValueError):
        small_echo.summary(errors)


def test_reading_of_a_known_tone():
    # a 0 dBFS tone at 5 MHz, rounded to the nearest code: within 0.5 dB of 0 dB, so a factor of 2 shows
    n = np.arange(120)
    codes = np.clip(np.round(3.5 + 3.5 * np.sin(2 * np.pi * 5e6 * n / 200e6)), 0, 7)
    assert abs(small_echo.reading(codes, level=0.0)) < 0.5
    # the same tone at half the amplitude reads about 6 dB lower
    half = np.round(3.5 + 1.75 * np.sin(2 * np.pi * 5e6 * n / 200e6))
    assert small_echo.reading(half, level=0.0) == pytest.approx(-6.0, abs=1.0)


def test_reading_of_a_frozen_loop_and_of_nothing():
    assert small_echo.reading(np.full(120, 4)) is None
    with pytest.raises(ValueError):
        small_echo.reading([])


def test_thresholds_move_against_the_offset():
    text = "\n".join(f"threshold{k} {0.05 * (k - 3):.6e}" for k in range(7)) + "\nvga_offset1 1e-3\n"
    shifted = dict(line.split() for line in small_echo.shifted_parameters(text, 0.004).splitlines())
    assert float(shifted["threshold3"]) == pytest.approx(-0.004)
    assert float(shifted["threshold6"]) == pytest.approx(0.146)
    assert shifted["vga_offset1"] == "1e-3"


def test_parameters_without_every_threshold_fail():
    with pytest.raises(ValueError):
        small_echo.shifted_parameters("threshold0 -0.15\nthreshold1 -0.1\n", 0.001)


def test_model_variants_replace_the_decision():
    text = (ROOT / "model/gouvel_loop_model.sv").read_text()
    servo = small_echo.model_variant(text, servo=5e-4)
    assert "servo += decision[3] ? -SERVO_STEP : SERVO_STEP;" in servo and "SERVO_STEP = 5.000000e-04" in servo
    dither = small_echo.model_variant(text, dither=0.0125)
    assert "quantizer.threshold[3] + (dither_high ? DITHER : -DITHER)" in dither
    assert small_echo.model_variant(text) == text
    with pytest.raises(ValueError):
        small_echo.model_variant(text, servo=1e-3, dither=1e-3)
    with pytest.raises(ValueError):
        small_echo.model_variant("module m; endmodule\n", servo=1e-3)


@pytest.mark.parametrize("servo, dither", [(5e-4, 0.0), (0.0, 0.0125)])
def test_model_variants_compile(tmp_path, servo, dither):
    assert small_echo.compile_variant(tmp_path, servo, dither).is_file()
