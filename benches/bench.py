#!/usr/bin/env python3
"""Octaphase command benches: python3 benches/bench.py osc|loop|wholeloop|speed"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402


def osc():
    import osc as bench
    bench.run()


def loop():
    import loop as bench
    bench.run()


def speed():
    import speed as bench
    bench.run()


def wholeloop():
    import loop as bench
    bench.run_whole()


if __name__ == "__main__":
    common.main({"osc": osc, "loop": loop, "wholeloop": wholeloop, "speed": speed})
