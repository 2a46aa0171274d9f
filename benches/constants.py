"""The element, band, clock, levels and corners, read from benches/constants.spice and the locked limits."""
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "benches/constants.spice"
LIMITS = ROOT / "signoff/gouvel.limits.toml"


def read_parameters(path=SPICE):
    """Every name=value of the .param lines, as floats."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[name.lower()] = float(value)
    return found


def read_corners(path=LIMITS):
    """The locked corners: name to process, vdd, temp, res and cap."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: dict(process=c["process"], vdd=c["vdd"], temp=c["temp"],
                            res=c.get("res", "nom"), cap=c.get("cap", "nom")) for c in table["corner"]}


_P = read_parameters()
CP = _P["element_cp"]
RM = _P["element_rm"]
LM = _P["element_lm"]
CM = _P["element_cm"]
BAND_HZ = (_P["band_low"], _P["band_high"])
CLOCK_PERIOD = _P["clock_period"]
CLOCK_HZ = 1 / CLOCK_PERIOD
CLOCK_DELAY = _P["clock_delay"]
CLOCK_EDGE = _P["clock_edge"]
# mid-point of the first rising edge
FIRST_EDGE = CLOCK_DELAY + CLOCK_EDGE / 2
VQP = _P["level_vqp"]
VQN = _P["level_vqn"]
VCM = _P["level_vcm"]
LEVELS = 8
QUANTIZER_LSB = (VQP - VQN) / LEVELS
REFERENCE_CENTRE = _P["reference_centre"]
S0 = _P["span_zero_db"]
CREF = _P["bridge_cref"]
CF = _P["bridge_cf"]
RF = _P["bridge_rf"]
CORNERS = read_corners()


def span(step_db):
    """DAC span VREFP - VREFN at a TGC step of 0, 6, 12 or 18 dB."""
    return S0 / 2 ** (step_db // 6)
