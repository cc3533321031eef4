#!/usr/bin/env python3
"""Octaphase command benches:
python3 benches/bench.py osc|edges|order|loop|wholeloop|model|margin|held|heldends|mismatch|logic|flow|speed"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402


def osc():
    import osc as bench
    bench.run()


def edges():
    import osc as bench
    bench.run_edges()


def order():
    import osc as bench
    bench.run_order()


def loop():
    import loop as bench
    common.NICENESS = 0
    bench.run()


def model():
    import model as bench
    bench.run()


def margin():
    import margin as bench
    bench.run()


def held():
    import held as bench
    bench.run()


def heldends():
    import held as bench
    bench.run(same_end=True)


def mismatch():
    import mismatch as bench
    bench.run()


def logic():
    import logic as bench
    bench.run()


def flow():
    import flow as bench
    bench.run()


def speed():
    import speed as bench
    common.NICENESS = 0
    bench.run()


def wholeloop():
    import loop as bench
    common.NICENESS = 0
    bench.run_whole()


if __name__ == "__main__":
    common.main({"osc": osc, "edges": edges, "order": order, "loop": loop, "wholeloop": wholeloop, "model": model,
                 "margin": margin, "held": held, "heldends": heldends,
                 "mismatch": mismatch, "logic": logic, "flow": flow, "speed": speed})
