"""Bench held: the loop calibrated at one end of -40 to 85 C, its codes held while the die moves to the other end."""
import concurrent.futures
import sys

import calibration
import common
import model
import osc
from calibration import TREF, VMID

ENDS = {"cold": -40, "hot": 85}
RATES = (14, 16, 18)
KV_OFFSET = 0.02          # Kv from two runs this far either side of the lock point
WALK = 0.1                # vtune step from vmid towards the target until the curve brackets it
LOWEST = 0.05             # the walk stops at this vtune, and ABOVE_TOP under vdd
ABOVE_TOP = 0.04


class Case:
    """One loop: the codes of a calibration at one end, run at the same end or held at the other."""

    def __init__(self, n, calibrated, measured, codes):
        self.n, self.calibrated, self.measured = n, calibrated, measured
        self.code, self.band, self.trim = codes
        self.held = calibrated != measured
        self.name = f"n{n}_{calibrated}_{measured}" if self.held else f"n{n}_{calibrated}"

    def __str__(self):
        if self.held:
            return f"N = {self.n}, calibrated at {ENDS[self.calibrated]} C and held at {ENDS[self.measured]} C"
        return f"N = {self.n}, calibrated and run at {ENDS[self.calibrated]} C"


class Unreached:
    """Held codes whose curve does not reach N times the reference anywhere the walk went."""

    def __init__(self, case, curve):
        self.case, self.curve = case, curve

    def __str__(self):
        low, high = min(self.curve), max(self.curve)
        return (f"{self.case}: the held codes give {self.curve[low] / 1e9:.3f} to {self.curve[high] / 1e9:.3f} GHz "
                f"from {low:.3f} to {high:.3f} V, short of {self.case.n / TREF / 1e9:.3f} GHz, so the loop has no "
                "lock point")


def run(same_end=False):
    """The six held loops; with same_end, beside them the six loops run at the end where they were calibrated."""
    corner = common.corner()
    headers = {end: common.header_at(f"held_header_{end}", temp) for end, temp in ENDS.items()}
    settings = {end: dict(corner, temp=temp) for end, temp in ENDS.items()}

    # calibration at both ends and every rate, by the controller's rules; each is a chain of single runs, and
    # the calibrations at one end share their points
    keys = [(n, end) for end in ENDS for n in RATES]
    shared = {end: calibration.SharedPoints() for end in ENDS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(keys)) as pool:
        futures = [pool.submit(calibration.calibrate, settings[end], n, headers[end], f"{end}_", shared[end])
                   for n, end in keys]
        calibrations = {key: future.result() for key, future in zip(keys, futures)}
    cases = [Case(n, end, other, calibrations[(n, end)][:3]) for n, end in keys for other in ENDS
             if same_end or other != end]

    # the converter's pole at each end on the N = 16 codes calibrated there, at vmid, and every lock point
    jobs = [(1, lambda end=end: model.measure_pole(settings[end], calibrations[(16, end)][1],
                                                   calibrations[(16, end)][0], headers[end], f"pole_{end}"))
            for end in ENDS]
    jobs += [(1, lambda case=case: lock_point(case, settings[case.measured], headers[case.measured],
                                              calibrations[(case.n, case.calibrated)][5]))
             for case in cases]
    found = model.in_parallel(jobs)
    poles = {end: pole for end, (pole, _) in zip(ENDS, found)}
    locks = dict(zip(cases, found[len(ENDS):]))
    for end, pole in poles.items():
        common.report(f"pole_{end}_mhz", pole / 1e6)

    # the pump through the detector at each lock point and trim
    locked = [case for case in cases if not isinstance(locks[case], Unreached)]
    currents = model.in_parallel([(1, lambda case=case: pump(case, locks[case]["vtune"], settings[case.measured],
                                                            headers[case.measured]))
                                  for case in locked])

    filter_rc = model.filter_values(corner)
    figures = {}
    for case, icp in zip(locked, currents):
        lock = locks[case]
        margin = model.open_loop(icp, lock["kv"], case.n, filter_rc, poles[case.measured])
        figures[case] = dict(lock, icp=icp, bw=margin["bw_mhz"], pm=margin["pm_deg"])
        for name, value in (("range", case.code), ("band", case.band), ("trim", case.trim),
                            ("vtune_v", lock["vtune"]), ("kv_ghz_per_v", lock["kv"] / 1e9), ("icp_ua", icp * 1e6),
                            ("swing_v", lock["swing"]), ("bw_mhz", figures[case]["bw"]),
                            ("pm_deg", figures[case]["pm"])):
            common.report(f"{case.name}_{name}", value)
    for case in cases:
        if case not in figures:
            print(f"no lock point: {locks[case]}", file=sys.stderr, flush=True)
            common.report(f"{case.name}_top_ghz", max(locks[case].curve.values()) / 1e9)

    summary([case for case in cases if case.held], figures, "")
    if same_end:
        summary([case for case in cases if not case.held], figures, "same_end_")


def lock_point(case, setting, header, calibrated):
    """Where the case's codes give N times the reference: vtune by interpolation between the curve's points that
    bracket it, walking from vmid in steps of WALK, then Kv from two runs either side, which run on to their stop.
    A loop run where it was calibrated starts from the calibration's own points. Returns {vtune, kv, swing}, or
    Unreached."""
    target = case.n / TREF
    top = setting["vdd"] - ABOVE_TOP
    curve = {}
    if not case.held:
        curve = {vtune: value for (code, band, vtune), value in calibrated.items()
                 if (code, band) == (case.code, case.band)}

    def at(vtune):
        if vtune not in curve:
            name = f"{case.name}_curve_{round(vtune * 1000)}"
            (curve[vtune],) = osc.frequencies([(case.band, vtune)], name, setting, code=case.code, header=header)
        return curve[vtune]

    vtune = VMID
    step = WALK if at(VMID) < target else -WALK
    while (at(vtune) < target) == (step > 0):
        if vtune in (top, LOWEST):
            return Unreached(case, curve)
        vtune = min(top, round(vtune + step, 4)) if step > 0 else max(LOWEST, round(vtune + step, 4))
    low = max(point for point in curve if curve[point] <= target)
    high = min(point for point in curve if curve[point] >= target and point > low)
    estimate = low + (target - curve[low]) / (curve[high] - curve[low]) * (high - low)

    levels = {}
    pair = [round(estimate - KV_OFFSET, 4), round(estimate + KV_OFFSET, 4)]
    below, above = osc.frequencies([(case.band, vtune) for vtune in pair], f"{case.name}_kv", setting,
                                   code=case.code, header=header, levels=levels, halt=False)
    kv = (above - below) / (pair[1] - pair[0])
    if kv <= 0:
        raise common.BenchError(f"{case}: Kv beside the lock point at {estimate:.3f} V is {kv / 1e9:.3g} GHz/V")
    return {"vtune": pair[0] + (target - below) / kv, "kv": kv,
            "swing": min(figures["swing"] for figures in levels.values())}


def pump(case, vtune, setting, header):
    """The mean of the up and dn current through the detector at the trim, with vctrl at the lock point."""
    folder = f"{case.name}_pump"
    model.pump_operating_point(setting, vtune, header, folder)
    pulses = model.measure_pulses(setting, vtune, case.trim, "pump_pulses", header, folder)
    return (pulses["up"] + pulses["dn"]) / 2


def summary(cases, figures, prefix):
    """How many loops have no lock point, and over those that have one the least and largest bandwidth, the least
    margin and the least swing, with the loops that set them."""
    locked = [case for case in cases if case in figures]
    common.report(f"{prefix}unreached", len(cases) - len(locked))
    if not locked:
        common.withhold(f"{prefix}bw_min_mhz, {prefix}bw_max_mhz, {prefix}pm_min_deg, {prefix}swing_min_v",
                        "no loop has a lock point")
        return
    least = min(locked, key=lambda case: figures[case]["bw"])
    margin = min(locked, key=lambda case: figures[case]["pm"])
    common.report(f"{prefix}bw_min_mhz", figures[least]["bw"])
    common.report(f"{prefix}bw_max_mhz", max(figures[case]["bw"] for case in locked))
    common.report(f"{prefix}pm_min_deg", figures[margin]["pm"])
    common.report(f"{prefix}swing_min_v", min(figures[case]["swing"] for case in locked))
    print(f"{prefix or 'held '}loops: least bandwidth at {least}, least margin at {margin}", flush=True)
