"""novrip_control's bench and reset test in Icarus, printed as the rtl bench's figures."""

import os
import re
import shutil
import subprocess

from measure.deck import print_figure, run_main
from measure.waveform import MeasureError

DESIGN = "rtl/novrip_control.sv"

# bench file, the figure it is judged on, and the count that shows it checked anything
TESTS = {
    "bench": ("rtl/novrip_control_tb.sv", "failures", "checks"),
    "reset": ("rtl/novrip_control_reset_tb.sv", "unknowns", "reset_checks"),
}

# A hung simulation is stopped by the bench's own watchdog long before this.
TIMEOUT_SECONDS = 600


def read_counts(text, names):
    """Each named count printed exactly once as 'name = N' with N a whole number."""
    counts = {}
    for name in names:
        lines = re.findall(rf"^\s*{name}\s*=(.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise MeasureError(f"{name} printed {len(lines)} times, not once")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise MeasureError(f"{name} = {value!r} is not a count")
        counts[name] = int(value)
    return counts


def judge_log(text, figure, checked):
    """The figure of one finished Icarus run; a run that checked nothing fails."""
    counts = read_counts(text, (figure, checked))
    if counts[checked] == 0:
        raise MeasureError(f"{checked} = 0: the run checked nothing")
    if counts[figure] > counts[checked]:
        raise MeasureError(f"{figure} = {counts[figure]} exceeds {checked} = {counts[checked]}")
    return counts


def run_icarus(name, bench, folder):
    """Compile and run one bench; its output, or an error if either step fails."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    image = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")

    steps = (
        ["iverilog", "-g2012", "-Wall", "-o", image, DESIGN, bench],
        ["vvp", "-n", image],
    )
    output = ""
    for command in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
        except subprocess.TimeoutExpired as error:
            raise MeasureError(f"{command[0]} did not finish in {TIMEOUT_SECONDS} s") from error
        output += result.stdout + result.stderr
        with open(log, "w") as handle:
            handle.write(output)
        if result.returncode != 0:
            raise MeasureError(f"{command[0]} exited {result.returncode}, see {log}")
    return output


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "work", "rtl")
    os.makedirs(folder, exist_ok=True)

    for name, (bench, figure, checked) in TESTS.items():
        counts = judge_log(run_icarus(name, bench, folder), figure, checked)
        print_figure(figure, counts[figure])
        print_figure(checked, counts[checked])


if __name__ == "__main__":
    run_main("rtl", main)
