"""Bench speed: ngspice's wall-clock cost on this kit, for the simulation cost table of the datasheet."""
import re
import time

import common
import loop
import osc

SIMULATED = 2e-9
STEPS = (5e-12, 1e-12)


def devices(text):
    return len(re.findall(r"(?m)^\s*N\w*\s", text))


def timed(deck, name):
    start = time.monotonic()
    log = common.ngspice(deck, name)
    seconds = time.monotonic() - start
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    return seconds, int(points[1]) if points else 0


def ring_deck(step):
    lines = [common.deck_head("Octaphase ring of four with its D2S loads, speed"), common.include("ring"),
             common.include("pll_clock"),
             *osc.bench_cells(), f".ic v(xclock.r0)={{vdd}} v(xclock.r4)={{vdd-0.3}}", ".options method=trap",
             f".tran {step:.0e} {SIMULATED:.1e} 0 {step:.0e} uic", ".control", "run", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_deck(step):
    corner = common.corner()
    lines = loop.bench_head("Octaphase core, speed", loop.FIRST_REF)
    lines += loop.preset_start(corner, 1, 8, 14, False)
    lines += loop.core_lines()
    vdd = corner["vdd"]
    lines += [f".ic v(vdd)={vdd} v(vdrive)={vdd} v(xcore.xclock.r0)=0 v(xcore.xclock.r4)={vdd}",
              ".options method=trap",
              f".tran {step:.0e} {SIMULATED:.1e} 0 {step:.0e} uic", ".control", "run", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run():
    netlist = open(common.env("SIGNOFF_NETLIST")).read()
    cells = {name: devices(body) for name, body in re.findall(r"(?ms)^\.subckt (\w+).*?$(.*?)^\.ends", netlist)}
    for name, make in (("ring", ring_deck), ("core", core_deck)):
        for step in STEPS:
            seconds, points = timed(make(step), f"speed_{name}_{step * 1e12:.0f}ps")
            common.report(f"{name}_{step * 1e12:.0f}ps_s_per_ns", seconds / (SIMULATED * 1e9))
            common.report(f"{name}_{step * 1e12:.0f}ps_points", points)
    for name, count in cells.items():
        common.report(f"devices_{name}", count)
