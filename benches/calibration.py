"""The controller's calibration at N = 16, as the loop, margin and model benches repeat it on transistor runs."""
import math

import common
import osc

N = 16
RATIO = 1                 # counter code of /8, so N = 16 with the /2
TREF = 4e-9
VMID, VLO, VHI = osc.VMID, 0.25, 0.45
GAIN_CONSTANT = 36        # C of the gain calibration
SEARCH_CYCLES = 16        # reference cycles a band trial counts
GAIN_CYCLES = 32          # reference cycles a gain trial counts
BANDS = osc.BANDS


def search_count(frequency):
    """div2 edges in one band trial; a dead ring counts none."""
    return math.floor(frequency / 2 * SEARCH_CYCLES * TREF) if osc.live(frequency) else 0


def gain_count(frequency):
    return math.floor(frequency / 2 * GAIN_CYCLES * TREF) if osc.live(frequency) else 0


def search_target(n=N):
    return SEARCH_CYCLES * n // 2


def calibrate(corner=None):
    """Band search by counts at vmid, the edge check of band 15 on vhi or band 0 on vlo, then the gain count
    between vlo and vhi and the trim. Returns the band, trim, gain count, a quadratic fit of the band's
    frequency about vmid, and every point measured, as {(band, vtune): Hz}. A calibration that the controller
    would fail raises BenchError with the reason."""
    target = search_target()
    measured = {}

    def frequency(band, vtune):
        if (band, vtune) not in measured:
            name = f"search_band{band:02d}" if vtune == VMID else f"edge_band{band:02d}"
            measured[(band, vtune)] = osc.frequencies([(band, vtune)], name, corner, dead_allowed=True)[0]
        return measured[(band, vtune)]

    def count(band):
        return search_count(frequency(band, VMID))

    # successive approximation from the top bit, then the nearer of b and b + 1
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if count(trial) <= target:
            band = trial
    count(band)
    if band < BANDS - 1 and abs(count(band + 1) - target) < abs(count(band) - target):
        band += 1

    if band == BANDS - 1 and count(band) < target and search_count(frequency(band, VHI)) < target:
        raise common.BenchError(f"calibration fails: band {band} on vhi counts "
                                f"{search_count(frequency(band, VHI))}, below the target {target} "
                                f"({describe(frequency(band, VHI))})")
    if band == 0 and count(band) > target and search_count(frequency(band, VLO)) > target:
        raise common.BenchError(f"calibration fails: band 0 on vlo counts {search_count(frequency(band, VLO))}, "
                                f"above the target {target} ({describe(frequency(band, VLO))})")

    # the gain count, on one session for both taps unless the edge check measured one already
    missing = [vtune for vtune in (VLO, VHI) if (band, vtune) not in measured]
    if missing:
        found = osc.frequencies([(band, vtune) for vtune in missing], "gain", corner, dead_allowed=True)
        measured.update({(band, vtune): value for vtune, value in zip(missing, found)})
    low, middle, high = (measured[(band, vtune)] for vtune in (VLO, VMID, VHI))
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
    return band, trim, difference, fit, measured


def describe(frequency):
    return f"{frequency / 1e9:.3f} GHz" if osc.live(frequency) else str(frequency)
