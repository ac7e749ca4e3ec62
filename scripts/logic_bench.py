import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "lipreg_ctrl.sv"
MODEL = ROOT / "rtl" / "lipreg_model.sv"
RESET_BENCH = ROOT / "benches" / "lipreg_ctrl_reset_tb.sv"
MODEL_BENCH = ROOT / "benches" / "lipreg_ctrl_tb.sv"


class BenchError(Exception):
    pass


def read_counts(text, counted, line_marker):
    """Counts printed at the end of a self-checking bench.

    The bench must print 'checks = N' with N above zero and 'COUNTED = M', and
    exactly M lines that start with the marker, so a bench that stopped early
    or printed a count that disagrees with its own reports is refused.
    """
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(checks|" + counted + r")\s*=\s*(\S+)\s*", line)
        if match:
            if match.group(1) in values:
                raise BenchError(f"{match.group(1)} printed twice")
            if not re.fullmatch(r"\d+", match.group(2)):
                raise BenchError(f"{match.group(1)} is not a count: {match.group(2)!r}")
            values[match.group(1)] = int(match.group(2))
    for name in ("checks", counted):
        if name not in values:
            raise BenchError(f"the bench printed no {name} line")
    if values["checks"] == 0:
        raise BenchError("the bench made no check")
    reported = sum(1 for line in text.splitlines() if line.startswith(line_marker))
    if reported != values[counted]:
        raise BenchError(f"{counted} = {values[counted]} but {reported} lines start with {line_marker!r}")
    if values[counted] > values["checks"]:
        raise BenchError(f"{counted} exceeds checks")
    return values["checks"], values[counted]


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed ({result.returncode}):\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout + result.stderr


def simulate(sources, image, folder, plusargs=()):
    run(["iverilog", "-g2012", "-Wall", "-o", image, *map(str, sources)], folder)
    output = run(["vvp", "-n", image, *plusargs], folder)
    if "FATAL" in output or "$fatal" in output:
        raise BenchError(f"{image} stopped with a fatal error:\n{output[-2000:]}")
    return output


def main():
    parser = argparse.ArgumentParser(description="Controller reset test and self-checking bench")
    parser.add_argument("--params", required=True, help="model parameter file")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(arguments.params)
    if not params.is_absolute():
        params = folder / params

    try:
        if not params.is_file():
            raise BenchError(f"no model parameter file {params}")

        # RESET TEST
        output = simulate([CONTROLLER, RESET_BENCH], "reset.vvp", folder)
        (folder / "reset.log").write_text(output)
        reset_checks, unknown = read_counts(output, "unknown_outputs", "unknown output")

        # CONTROLLER AGAINST THE MODEL
        output = simulate([CONTROLLER, MODEL, MODEL_BENCH], "logic.vvp", folder, [f"+params={params}"])
        (folder / "logic.log").write_text(output)
        checks, failures = read_counts(output, "failures", "FAIL")
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"reset_checks = {reset_checks}")
    print(f"unknown_outputs = {unknown}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
