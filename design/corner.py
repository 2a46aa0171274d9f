"""Kit model lines for a locked corner or a crossing, for design runs outside signoff."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from constants import CORNERS  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined"
RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
# passives against transistors: the kit pairs res and cap corners only as typical, high or low
CROSSINGS = {
    "ss_1v98_cold": dict(process="ss", vdd=1.98, temp=-20, res="high", cap="high"),
    "ss_1v62_hot": dict(process="ss", vdd=1.62, temp=85, res="high", cap="high"),
    "ff_1v62_hot": dict(process="ff", vdd=1.62, temp=85, res="low", cap="low"),
    "ff_1v98_cold": dict(process="ff", vdd=1.98, temp=-20, res="low", cap="low"),
    "ss_passives_low": dict(process="ss", vdd=1.62, temp=-20, res="low", cap="low"),
    "ff_passives_high": dict(process="ff", vdd=1.98, temp=85, res="high", cap="high"),
}
ALL_CORNERS = {**CORNERS, **CROSSINGS}
CELLS = ("gouvel_bias", "gouvel_bridge", "gouvel_vga", "gouvel_quantizer")
EXTRACTED = ROOT / "build/extracted"


# a cell's netlist put in place of its own, for trial variants of a design run
REPLACED = {}


def cell_file(cell, extracted):
    if cell in REPLACED:
        return Path(REPLACED[cell])
    if cell in extracted:
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run make extract first")
        return path
    return ROOT / "circuits" / f"{cell}.spice"


def header(corner, cells=CELLS, top=True, extracted=()):
    """Model, temperature and supply lines, then the project's cells, the drawn ones extracted if asked."""
    c = ALL_CORNERS[corner]
    rescap = RESCAP[c["res"]]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {KIT}/continuous/parameters_fet_{c['process']}.spice",
              f".include {KIT}/continuous/parameters_res_{c['res']}.spice",
              f".include {KIT}/continuous/parameters_cap_{c['cap']}.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{c['process']}.spice",
              f".include {KIT}/corners/{c['process']}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice",
              f".include {KIT}/rescap/{rescap}__lin.spice",
              f".temp {c['temp']}",
              f".param vdd={c['vdd']}",
              f".include {ROOT}/benches/constants.spice"]
    lines += [f".include {cell_file(cell, extracted)}" for cell in cells]
    if top:
        lines.append(f".include {ROOT}/circuits/gouvel.spice")
    return "\n".join(lines) + "\n"


def prepare(folder, corner, extracted=("gouvel_bridge",)):
    """The corner's model lines and the cells in folder, as signoff hands them to a bench, and its
    environment for the benches' own functions."""
    models = Path(folder) / "header.spice"
    models.write_text(header(corner, cells=(), top=False))
    cells = Path(folder) / "cells.spice"
    cells.write_text("".join(f".include {cell_file(cell, extracted)}\n" for cell in CELLS))
    os.environ.update(SIGNOFF_HEADER=str(models), SIGNOFF_NETLIST=str(cells), SIGNOFF_CORNER=corner,
                      SIGNOFF_DIR=str(folder))
