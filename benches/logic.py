"""Counter testbench and reset test in Icarus"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "osc_counter.sv"

RUNS = [
    ("bench", ROOT / "tb" / "osc_counter_tb.sv", "failures"),
    ("reset", ROOT / "tb" / "osc_counter_reset_tb.sv", "reset_unknowns"),
]


def say(text):
    print(f"# {text}", flush=True)


def run(command, folder, log):
    say(" ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def simulate(name, testbench, figure, folder):
    """Compile and run one testbench; return its figure, or None when anything failed."""
    image = folder / f"{name}.vvp"
    compiled = run(["iverilog", "-g2012", "-o", image, RTL, testbench], folder,
                   folder / f"{name}_compile.log")
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        say(f"{name}: compile failed")
        return None

    simulated = run(["vvp", "-n", image], folder, folder / f"{name}.log")
    found = None
    for line in simulated.stdout.splitlines():
        match = re.fullmatch(rf"{figure} = (\d+)", line.strip())
        if match:
            found = int(match.group(1))
        else:
            say(line)
    if simulated.returncode != 0:
        sys.stdout.write(simulated.stderr)
        say(f"{name}: vvp exited with {simulated.returncode}")
        return None
    if found is None:
        say(f"{name}: no '{figure} = N' in its output")
    return found


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run both, then report what each gave
    figures = {figure: simulate(name, testbench, figure, folder)
               for name, testbench, figure in RUNS}
    for figure, value in figures.items():
        if value is not None:
            print(f"{figure} = {value}", flush=True)
    if any(value is None for value in figures.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
