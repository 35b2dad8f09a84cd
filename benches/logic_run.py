import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# Icarus refuses the kit's ifnone lines, so the cells come from the copy that make cosim strips.
CELLS = ["build/seq/sg13g2_stdcell_cosim.v", str(KIT_VERILOG / "sg13g2_udp.v")]

RUNS = {
    "bench": ("logic_bench", ["benches/logic_bench.sv", "rtl/sagpulse_seq.sv"], "failures"),
    "reset": ("logic_reset", ["benches/logic_reset.sv", "build/seq/sagpulse_seq.v"], "unknown_outputs"),
}


class RunError(Exception):
    pass


def figure(text, name):
    """The count that the testbench prints once, as its last act."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise RunError(f"the testbench printed no {name}, so it did not reach its end")
    if len(lines) > 1:
        raise RunError(f"the testbench printed {name} {len(lines)} times")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
    if match is None:
        raise RunError(f"unreadable figure line: {lines[0]!r}")
    return int(match[1])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RunError(f"{name} is not on the PATH")
    return path


def run(command, what):
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{what} did not start: {error}") from error
    if done.returncode != 0:
        raise RunError(f"{what} exited with status {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def simulate(top, sources, name, folder):
    """Compile and run one testbench, and return its output and its figure."""
    missing = [source for source in sources if not Path(source).is_file()]
    if missing:
        raise RunError("missing " + ", ".join(missing))
    image = Path(folder) / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *sources], "iverilog")
    done = run([tool("vvp"), "-n", str(image)], "vvp")
    return done.stdout, figure(done.stdout, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a testbench of the sequencer in Icarus and print its figure.")
    parser.add_argument("run", choices=sorted(RUNS))
    choice = parser.parse_args(argv).run
    top, sources, name = RUNS[choice]
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        output, _ = simulate(top, sources + CELLS, name, folder)
    except RunError as error:
        print(f"error: logic {choice}: {error}", file=sys.stderr)
        return 1
    print(output, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
