"""The controller's calibration, as the loop, margin and held benches repeat it on transistor runs."""
import concurrent.futures
import math
import threading

import common
import osc
from osc import N, TREF, range_target, search_count, search_target  # noqa: F401

RATIO = 1                 # counter code of /8, so N = 16 with the /2
VMID, VLO, VHI = osc.VMID, 0.25, 0.45
GAIN_CONSTANT = 36        # C of the gain calibration
GAIN_CYCLES = 32          # reference cycles a gain trial counts
BANDS = osc.BANDS


class SharedPoints:
    """Oscillator points that calibrations at one header share, by (code, band, vtune). A point asked for while
    another thread runs it waits for that run."""

    def __init__(self):
        self.lock = threading.Lock()
        self.futures = {}

    def get(self, key, measure):
        with self.lock:
            future = self.futures.get(key)
            owner = future is None
            if owner:
                future = self.futures[key] = concurrent.futures.Future()
        if owner:
            try:
                future.set_result(measure())
            except Exception as error:
                future.set_exception(error)
        return future.result()


def gain_count(frequency):
    return math.floor(frequency / 2 * GAIN_CYCLES * TREF) if osc.live(frequency) else 0


def calibrate(corner=None, n=N, header=None, prefix="", shared=None):
    """The range search, the band search by counts at vmid, the edge check of band 15 on vhi or band 0 on vlo with
    its step to the next range, then the gain count between vlo and vhi and the trim, at N = n. Returns the range
    code, band, trim, gain count, a quadratic fit of the band's frequency about vmid, and every point measured, as
    {(code, band, vtune): Hz}. A calibration that the controller would fail raises BenchError with the reason.
    header, where given, replaces the corner's header file, prefix starts the runs' names, and shared, a
    SharedPoints, lends the points of other calibrations with the same header."""
    target = search_target(n)
    measured = {}

    def frequency(code, band, vtune):
        key = (code, band, vtune)
        if key not in measured:
            name = f"{prefix}search_range{code}_band{band:02d}" if vtune == VMID else \
                f"{prefix}tap_range{code}_band{band:02d}_{round(vtune * 1000)}mv"

            def run():
                return osc.frequencies([(band, vtune)], name, corner, dead_allowed=True, code=code, header=header)[0]

            measured[key] = shared.get(key, run) if shared is not None else run()
        return measured[key]

    def search(code):
        return osc.band_search(lambda band: search_count(frequency(code, band, VMID)), target)

    # The edge bands step the range once in each direction at most, as the controller does, and fail at the
    # outermost range.
    code = osc.range_search(lambda code: search_count(frequency(code, osc.SEARCH_BAND, VMID)), n)
    stepped = set()
    while True:
        band = search(code)
        short_high = band == BANDS - 1 and search_count(frequency(code, band, VMID)) < target and \
            search_count(frequency(code, band, VHI)) < target
        short_low = band == 0 and search_count(frequency(code, band, VMID)) > target and \
            search_count(frequency(code, band, VLO)) > target
        if not (short_high or short_low):
            break
        edge, tap, step = (band, VHI, 1) if short_high else (0, VLO, -1)
        if code + step not in range(osc.RANGES) or -step in stepped:
            side = "below" if short_high else "above"
            raise common.BenchError(f"calibration fails: band {edge} on {'vhi' if short_high else 'vlo'} at range "
                                    f"{code} counts {search_count(frequency(code, edge, tap))}, {side} the target "
                                    f"{target} ({describe(frequency(code, edge, tap))})")
        stepped.add(step)
        code += step

    # the gain count, both taps at once unless the edge check measured one already
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda vtune: frequency(code, band, vtune), (VLO, VHI)))
    low, middle, high = (measured[(code, band, vtune)] for vtune in (VLO, VMID, VHI))
    for value in (low, middle, high):
        if not osc.live(value):
            raise common.BenchError(f"calibration fails: {value}")
    difference = gain_count(high) - gain_count(low)
    if difference < 16:
        raise common.BenchError(f"calibration fails: the gain count of band {band} is {difference}, below 16")
    # rounded half up, as the controller's divider rounds
    trim = (2 * GAIN_CONSTANT * n + difference) // (2 * difference) - 1
    if not 0 <= trim <= 31:
        raise common.BenchError(f"calibration fails: trim {trim} of band {band} is out of range")

    fit = {"fmid": middle, "slope": (high - low) / (VHI - VLO),
           "curve": (high + low - 2 * middle) / (2 * ((VHI - VLO) / 2) ** 2)}
    return code, band, trim, difference, fit, measured


def describe(frequency):
    return f"{frequency / 1e9:.3f} GHz" if osc.live(frequency) else str(frequency)
