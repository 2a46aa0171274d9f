"""Logic benches in Icarus: the reset test and the trim search around the loop model at several Cp."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in
       ("gouvel_tgc_decode.sv", "gouvel_trim_sequencer.sv", "gouvel_control.sv")]
MODEL = [ROOT / "model" / "gouvel_loop_model.sv"]
PARAMETERS = ROOT / "model" / "nominal_parameters.txt"
CP_SCALES = (0.7, 0.85, 1.0, 1.15, 1.3)


class BenchError(Exception):
    pass


def run(command, log):
    result = subprocess.run([str(part) for part in command], cwd=log.parent,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:2]))} failed ({result.returncode}), "
                         f"log {log}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def compile_bench(work, name, sources, library=()):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    image = work / f"{name}.vvp"
    search = [option for folder in library for option in ("-y", folder)]
    run(["iverilog", "-g2012", *search, "-Y", ".sv", "-o", image, *sources],
        work / f"{name}_compile.log")
    return image


def figure(text, name, log):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{log}: expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # reset test
    image = compile_bench(work, "control_reset", RTL + [ROOT / "benches" / "control_reset.sv"])
    log = work / "control_reset.log"
    text = run(["vvp", "-n", image], log)
    for line in text.splitlines():
        if line.startswith("unknown:"):
            print(line)
    unknown = figure(text, "unknown_outputs", log)

    # trim search on the model's bridge, one run for each Cp
    if not PARAMETERS.is_file():
        raise BenchError(f"missing model parameters {PARAMETERS}")
    image = compile_bench(work, "control_trim", RTL + MODEL + [ROOT / "benches" / "control_trim.sv"],
                          library=[ROOT / "model"])
    failures = 0
    for scale in CP_SCALES:
        log = work / f"control_trim_cp{scale:.2f}.log"
        text = run(["vvp", "-n", image, f"+parameters={PARAMETERS}", f"+cp_scale={scale}", "+trim_references"], log)
        for line in text.splitlines():
            if line.startswith(("failure:", "Cp scale", "note:")):
                print(line)
        failures += figure(text, "failures", log)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
