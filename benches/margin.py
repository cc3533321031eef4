"""Bench margin: the open loop at N = 16 from the calibrated band's Kv, the pump's current in lock at its trim and the
filter as drawn."""
import common
import model
from calibration import N, VMID, calibrate


def run():
    corner = common.corner()
    code, band, trim, difference, fit, _ = calibrate(corner)
    common.report("range", code)
    common.report("band", band)
    common.report("trim", trim)
    common.report("gain_count", difference)
    common.report("kv_ghz_per_v", fit["slope"] / 1e9)

    # the pump through the detector, as the loop sees it in lock; the pulse run starts from the held run's state
    def pump_at_trim():
        held = model.measure_pump(corner, VMID, codes=(trim,))
        return held, model.measure_pulses(corner, VMID, trim)

    jobs = [(1, pump_at_trim), (1, lambda: model.measure_pole(corner, band, code))]
    (held, pulses), (pole, _) = model.in_parallel(jobs)
    icp = (pulses["up"] + pulses["dn"]) / 2
    common.report("icp_ua", icp * 1e6)
    common.report("icp_held_ua", (held[f"up{trim}"] + held[f"dn{trim}"]) / 2 * 1e6)
    common.report("converter_pole_mhz", pole / 1e6)
    filter_rc = model.filter_values(corner)
    common.report("ripple_pf", filter_rc[2] * 1e12)

    figures = model.open_loop(icp, fit["slope"], N, filter_rc, pole)
    for name in ("bw_mhz", "pm_deg", "damping"):
        common.report(name, figures[name])
