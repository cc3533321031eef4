"""Bench logic: the Icarus reset test of octaphase_ctrl, then the self-checking bench around the loop model."""
import subprocess
import sys

import common

DESIGN = common.ROOT / "rtl" / "octaphase_ctrl.sv"
RESET_TEST = common.ROOT / "rtl" / "tb" / "reset_test.sv"
LOGIC_BENCH = common.ROOT / "model" / "build" / "octaphase_logic_bench"
PARAMETERS = common.ROOT / "tests" / "cases" / "model" / "logic_parameters.txt"
LOW_SUPPLY_PARAMETERS = common.ROOT / "tests" / "cases" / "model" / "logic_parameters_low_supply.txt"


def command(arguments, what, minutes):
    """Run a tool in the bench's folder and return its output; a missing tool, a crash or a time-out fails."""
    try:
        done = subprocess.run([str(argument) for argument in arguments], cwd=common.workdir(), stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise common.BenchError(f"{what}: {arguments[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise common.BenchError(f"{what} had not finished after {minutes} minutes") from None
    (common.workdir() / f"{what.replace(' ', '_')}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise common.BenchError(f"{what} exited with {done.returncode}: {done.stdout.strip()[-400:]}")
    return done.stdout


def figure(text, name, what):
    found = common.values(text)
    if name not in found:
        raise common.BenchError(f"{what} printed no {name}")
    return found[name]


def run():
    # reset test in Icarus
    image = common.workdir() / "reset_test.vvp"
    command(["iverilog", "-g2012", "-o", image, DESIGN, RESET_TEST], "reset test build", 5)
    text = command(["vvp", "-n", image], "reset test", 5)
    common.report("reset_unknowns", figure(text, "reset_unknowns", "the reset test"))

    # self-checking bench around the loop model
    if not LOGIC_BENCH.exists():
        raise common.BenchError(f"{LOGIC_BENCH} is missing; build it with make model")
    text = command([LOGIC_BENCH, PARAMETERS, LOW_SUPPLY_PARAMETERS], "logic bench", 20)
    for line in text.splitlines():
        if line.startswith("case ") and " FAIL" in line:
            print(line, file=sys.stderr, flush=True)
    common.report("failures", figure(text, "failures", "the logic bench"))
    common.report("cases", figure(text, "cases", "the logic bench"))
