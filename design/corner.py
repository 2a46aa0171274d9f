"""Kit model lines for the locked corners, for design runs outside signoff."""
import os
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined"
ROOT = Path(__file__).resolve().parents[1]

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="nom", cap="nom", rescap="res_typical__cap_typical"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=-20, res="high", cap="high", rescap="res_high__cap_high"),
    "ff_hot": dict(process="ff", vdd=1.98, temp=85, res="low", cap="low", rescap="res_low__cap_low"),
}


def header(corner, cells=("gouvel_bias", "gouvel_bridge", "gouvel_vga", "gouvel_quantizer"), top=True):
    """Model, temperature and supply lines, then the project's cells."""
    c = CORNERS[corner]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {KIT}/continuous/parameters_fet_{c['process']}.spice",
              f".include {KIT}/continuous/parameters_res_{c['res']}.spice",
              f".include {KIT}/continuous/parameters_cap_{c['cap']}.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{c['process']}.spice",
              f".include {KIT}/corners/{c['process']}/specialized_cells.spice",
              f".include {KIT}/rescap/{c['rescap']}.spice",
              f".include {KIT}/rescap/{c['rescap']}__lin.spice",
              f".temp {c['temp']}",
              f".param vdd={c['vdd']}"]
    lines += [f".include {ROOT}/circuits/{cell}.spice" for cell in cells]
    if top:
        lines.append(f".include {ROOT}/circuits/gouvel.spice")
    return "\n".join(lines) + "\n"
