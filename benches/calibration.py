"""The controller's calibration at N = 16, as the loop, margin and model benches repeat it on transistor runs."""
import math

import common
import osc
from osc import N, TREF, pick_range, range_target, search_count, search_target  # noqa: F401

RATIO = 1                 # counter code of /8, so N = 16 with the /2
VMID, VLO, VHI = osc.VMID, 0.25, 0.45
GAIN_CONSTANT = 36        # C of the gain calibration
GAIN_CYCLES = 32          # reference cycles a gain trial counts
BANDS = osc.BANDS


def gain_count(frequency):
    return math.floor(frequency / 2 * GAIN_CYCLES * TREF) if osc.live(frequency) else 0


def calibrate(corner=None):
    """The range search, the band search by counts at vmid, the edge check of band 15 on vhi or band 0 on vlo with
    its step to the next range, then the gain count between vlo and vhi and the trim. Returns the range code, band,
    trim, gain count, a quadratic fit of the band's frequency about vmid, and every point measured, as
    {(code, band, vtune): Hz}. A calibration that the controller would fail raises BenchError with the reason."""
    target = search_target()
    measured = {}

    def frequency(code, band, vtune):
        if (code, band, vtune) not in measured:
            name = f"search_range{code}_band{band:02d}" if vtune == VMID else f"edge_range{code}_band{band:02d}"
            measured[(code, band, vtune)] = osc.frequencies([(band, vtune)], name, corner, dead_allowed=True,
                                                            code=code)[0]
        return measured[(code, band, vtune)]

    def search(code):
        return osc.band_search(lambda band: search_count(frequency(code, band, VMID)), target)

    # The edge bands step the range once in each direction at most, as the controller does, and fail at the
    # outermost range.
    code = pick_range(corner, measured=measured)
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

    # the gain count, on one session for both taps unless the edge check measured one already
    missing = [vtune for vtune in (VLO, VHI) if (code, band, vtune) not in measured]
    if missing:
        found = osc.frequencies([(band, vtune) for vtune in missing], "gain", corner, dead_allowed=True, code=code)
        measured.update({(code, band, vtune): value for vtune, value in zip(missing, found)})
    low, middle, high = (measured[(code, band, vtune)] for vtune in (VLO, VMID, VHI))
    for value in (low, middle, high):
        if not osc.live(value):
            raise common.BenchError(f"calibration fails: {value}")
    difference = gain_count(high) - gain_count(low)
    if difference < 16:
        raise common.BenchError(f"calibration fails: the gain count of band {band} is {difference}, below 16")
    trim = round(GAIN_CONSTANT * N / difference) - 1
    if not 0 <= trim <= 31:
        raise common.BenchError(f"calibration fails: trim {trim} of band {band} is out of range")

    fit = {"fmid": middle, "slope": (high - low) / (VHI - VLO),
           "curve": (high + low - 2 * middle) / (2 * ((VHI - VLO) / 2) ** 2)}
    return code, band, trim, difference, fit, measured


def describe(frequency):
    return f"{frequency / 1e9:.3f} GHz" if osc.live(frequency) else str(frequency)
