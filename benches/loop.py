"""Benches loop and wholeloop: the Octaphase loop at N = 16, started in a defined state.

loop (CI) is the two-run substitute: the settling run with the oscillator and dividers behavioural, fitted to
the oscillator bench at this corner, then ten reference cycles of the whole core on transistors, started in
lock. wholeloop runs the whole core on transistors from the preset until it holds lock.
"""
import math

import common
import osc

N = 16
RATIO = 1                 # counter code of /8, so N = 16 with the /2
TREF = 4e-9
VMID, VLO, VHI = 0.35, 0.25, 0.45
GAIN_CONSTANT = 36        # C of the gain calibration
SEARCH_CYCLES = 16        # reference cycles a band trial counts
GAIN_CYCLES = 32          # reference cycles a gain trial counts
LEVEL_SHARE = 0.5         # crossings at half the supply

HOLD = 24e-9              # cp_en low, preset closed, mux on vmid
FIRST_REF = 8e-9          # the divider has run for two cycles before the first reference edge
START_ERROR = -100e-12    # fb ahead of ref when cp_en rises, so the detector sees dn pulses from any start
SETTLE_BEHAVIOURAL = 400e-9
SETTLE_WHOLE = 340e-9
LOCK_CYCLES = 20
SETTLED_PS = 5.0          # settling ends when the error stays this close to its final mean

HOLD_IN_LOCK = 16e-9      # transistor run: pump off while the ring, divider and pump bias start
START_ERROR_IN_LOCK = -30e-12
CYCLES_IN_LOCK = 10
CORRECTION_THRESHOLD = 5e-12

STEP_TRANSISTOR = 5e-12   # 50 steps a ring cycle
STEP_BEHAVIOURAL = 10e-12

FILTER_MIDDLE = "xcontrol.xfilter.mid"


# Calibration, as the controller does it: band search by counts at vmid, then the gain count between vlo and vhi

def search_count(frequency):
    return math.floor(frequency / 2 * SEARCH_CYCLES * TREF)


def gain_count(frequency):
    return math.floor(frequency / 2 * GAIN_CYCLES * TREF)


def calibrate():
    target = SEARCH_CYCLES * N // 2
    measured = {}

    def count(band):
        if band not in measured:
            measured[band] = osc.frequencies([(band, VMID)], f"search_band{band:02d}")[0]
        return search_count(measured[band])

    # successive approximation from the top bit, then the nearer of b and b + 1
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if count(trial) <= target:
            band = trial
    count(band)
    if band < 15 and abs(count(band + 1) - target) < abs(count(band) - target):
        band += 1

    low, high = osc.frequencies([(band, VLO), (band, VHI)], "gain")
    difference = gain_count(high) - gain_count(low)
    if difference < 16:
        raise common.BenchError(f"calibration fails: the gain count of band {band} is {difference}, below 16")
    trim = round(GAIN_CONSTANT * N / difference) - 1
    if not 0 <= trim <= 31:
        raise common.BenchError(f"calibration fails: trim {trim} of band {band} is out of range")

    middle = measured[band]
    fit = {"fmid": middle, "slope": (high - low) / (VHI - VLO),
           "curve": (high + low - 2 * middle) / (2 * ((VHI - VLO) / 2) ** 2)}
    return band, trim, difference, fit


# Decks

def bits(name, value, width):
    return [(f"{name}{bit}", (value >> bit) & 1) for bit in range(width)]


def drive(corner, static, stepped, step_at):
    """Control bits through kit inverters: static ones, and ones that change once at step_at."""
    vdd = corner["vdd"]
    lines = []
    for name, level in static:
        lines += [f"v{name}_set {name}_set 0 {vdd * level}", f"x{name}_drive {name}_set {name} vdrive 0 bit_driver"]
    for name, (before, after) in stepped.items():
        lines += [f"v{name}_set {name}_set 0 pwl(0 {vdd * before} {step_at:.6e} {vdd * before} "
                  f"{step_at + 20e-12:.6e} {vdd * after})",
                  f"x{name}_drive {name}_set {name} vdrive 0 bit_driver"]
    return lines


def bench_head(title, ref_delay):
    """Supplies, the reference through 50 ohm with 20 ps edges, and iref = 20 uA / rscale with 1 Mohm."""
    return [common.deck_head(title), common.include("ring"), common.include("pll_core"),
            f".include {common.ROOT / 'benches' / 'drivers.sp'}",
            "vdd vdd 0 {vdd}", "vdrive vdrive 0 {vdd}",
            f"vref refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {TREF / 2 - 20e-12:.6e} {TREF:.6e})",
            "rref refsource ref 50",
            "iref iref 0 {20u/rscale}", "rirefshunt iref 0 1meg"]


def run_lines(stop, step, probes, measures=(), cold=False):
    """cold starts every node without an .ic at 0 V. Without it the operating point is solved with the .ic nodes
    held, so biases start settled; the whole core's operating point does not converge, so its runs start cold."""
    # From a solved operating point the time step collapsed at some detector resets at the default tolerances,
    # so those runs are tighter. The cold transistor runs keep the defaults, which cost a third of the time.
    start, options = (" uic", "") if cold else ("", " reltol=5e-4 chgtol=1e-16")
    return [f".options method=trap{options}", f".tran {step:.3e} {stop:.6e} 0 {step:.3e}{start}", ".control",
            "set wr_singlescale", "set wr_vecnames", "run", *measures, f"wrdata loop.txt {' '.join(probes)}",
            ".endc", ".end"]


def core_lines(band, trim):
    """The whole core with four lane samplers on every phase; the 5 fF route is inside phase_buffer."""
    phases = " ".join(f"ph{k}" for k in range(8))
    lines = [f"xcore ref iref {phases} fb div2 band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 "
             "ratio0 ratio1 sel0 sel1 cp_en preset vdd 0 pll_core", "cdiv2load div2 0 2f"]
    for k in range(8):
        lines += [f"xlane{k}_{lane} ph{k} vdd 0 sampler_load" for lane in range(4)]
    return lines


def preset_start(corner, band, trim, pump_on):
    """R7 start: preset closed and vmid on the mux until HOLD, then the pump takes over."""
    static = bits("band", band, 4) + bits("trim", trim, 5) + bits("ratio", RATIO, 2)
    stepped = {"cp_en": (0, 1 if pump_on else 0), "preset": (1, 0), "sel0": (0, 0), "sel1": (1, 0)}
    return drive(corner, static, stepped, HOLD)


def behavioural_deck(corner, band, trim, fit, ref_delay, pump_on, stop):
    lines = bench_head("Octaphase loop, settling run with the oscillator and dividers behavioural", ref_delay)
    lines.append(f".include {common.ROOT / 'benches' / 'behavioural' / 'oscillator.sp'}")
    lines += preset_start(corner, band, trim, pump_on)
    lines += ["xcontrol ref fb iref trim0 trim1 trim2 trim3 trim4 sel0 sel1 cp_en preset vtune vdd 0 pll_control",
              "cvtuneload vtune 0 {5f*cscale*wire}",
              f"xoscillator vtune fb vdd 0 behavioural_oscillator fmid={fit['fmid']:.6e} slope={fit['slope']:.6e} "
              f"curve={fit['curve']:.6e} vmid={VMID} n={N}",
              f".ic v(xcontrol.vctrl)={VMID} v({FILTER_MIDDLE})={VMID} v(xoscillator.deviation)=0"]
    measures = [f"meas tran vctrl_end avg v(xcontrol.vctrl) from={stop - TREF:.6e} to={stop:.6e}",
                f"meas tran middle_end avg v({FILTER_MIDDLE}) from={stop - TREF:.6e} to={stop:.6e}",
                "echo vctrl_end = $&vctrl_end", "echo middle_end = $&middle_end"]
    lines += run_lines(stop, STEP_BEHAVIOURAL, ["v(ref)", "v(fb)", "v(xcontrol.vctrl)"], measures)
    return "\n".join(lines) + "\n"


def whole_deck(corner, band, trim, ref_delay, pump_on, stop):
    lines = bench_head("Octaphase loop, whole core on transistors from the preset", ref_delay)
    lines += preset_start(corner, band, trim, pump_on)
    lines += core_lines(band, trim)
    lines.append(f".ic v(xcore.r0)=0 v(xcore.r4)={corner['vdd']} v(xcore.xcontrol.vctrl)={VMID} "
                 f"v(xcore.{FILTER_MIDDLE})={VMID}")
    lines += run_lines(stop, STEP_TRANSISTOR, ["v(ref)", "v(fb)", "v(ph0)", "v(xcore.xcontrol.vctrl)", "i(vdd)"],
                       cold=True)
    return "\n".join(lines) + "\n"


def control_state(corner, trim, vctrl, middle):
    """Every node of the control path at the locked filter voltages, pump enabled and idle, for the cold core.

    The core's own operating point does not converge, and a cold pump needs longer than the run to bias up."""
    lines = bench_head("Octaphase loop, control path operating point in lock", 1e-6)
    static = bits("trim", trim, 5) + [("cp_en", 1), ("preset", 0), ("sel0", 0), ("sel1", 0)]
    lines += drive(corner, static, {}, 0)
    lines += ["vfb fb 0 0",
              "xcontrol ref fb iref trim0 trim1 trim2 trim3 trim4 sel0 sel1 cp_en preset vtune vdd 0 pll_control",
              "cvtuneload vtune 0 {5f*cscale*wire}",
              f".ic v(xcontrol.vctrl)={vctrl:.6f} v({FILTER_MIDDLE})={middle:.6f}",
              ".options method=trap reltol=5e-4 chgtol=1e-16", ".tran 1p 2p", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", "wrdata control_state.txt all", ".endc", ".end"]
    common.ngspice("\n".join(lines) + "\n", "control_state")
    rows = (common.workdir() / "control_state.txt").read_text().splitlines()
    state = {name: float(value) for name, value in zip(rows[0].split(), rows[1].split())
             if name.startswith("xcontrol.") and "#" not in name}
    if "xcontrol.vctrl" not in state:
        raise common.BenchError("the control path's operating point wrote no node voltages")
    return state


def in_lock_deck(corner, band, trim, state, ref_delay, pump_on, stop):
    lines = bench_head("Octaphase loop, whole core on transistors started in lock", ref_delay)
    static = bits("band", band, 4) + bits("trim", trim, 5) + bits("ratio", RATIO, 2) + \
        [("preset", 0), ("sel0", 0), ("sel1", 0)]
    lines += drive(corner, static, {"cp_en": (0, 1 if pump_on else 0)}, HOLD_IN_LOCK)
    lines += core_lines(band, trim)
    lines.append(f".ic v(xcore.r0)=0 v(xcore.r4)={corner['vdd']}")
    lines += [f".ic v(xcore.{name})={value:.6f}" for name, value in sorted(state.items())]
    lines += run_lines(stop, STEP_TRANSISTOR, ["v(ref)", "v(fb)", "v(ph0)", "v(xcore.xcontrol.vctrl)", "i(vdd)"],
                       cold=True)
    return "\n".join(lines) + "\n"


# Runs

def fb_edge_after(name, time, level):
    """First rising fb edge after time, from an open-loop run's waveform."""
    path = common.workdir() / "loop.txt"
    text = common.measure("crossings", path, "--signal", "v(fb)", "--level", level, "--edge", "rise")
    edges = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("crossing")]
    later = [edge for edge in edges if edge > time]
    if not later:
        raise common.BenchError(f"open-loop run {name} shows no fb edge after {time * 1e9:.1f} ns")
    return later[0]


def reference_delay(fb_edge, error):
    """Delay of the reference source that puts a ref edge at fb_edge - error, no earlier than FIRST_REF."""
    edge = fb_edge - error
    return FIRST_REF + (edge - FIRST_REF) % TREF, edge


def open_then_closed(make_deck, name, hold, error, stop, level):
    """An open-loop run finds the fb edge after hold; the closed run is the same deck with the pump on."""
    common.ngspice(make_deck(FIRST_REF, False, hold + 2 * TREF), f"{name}_open")
    fb_edge = fb_edge_after(f"{name}_open", hold + TREF / 2, level)
    delay, ref_edge = reference_delay(fb_edge, error)
    log = common.ngspice(make_deck(delay, True, stop), name)
    return common.workdir() / "loop.txt", ref_edge, log


def settling(path, hold, ref_edge, level):
    """Reports the error at the first comparison with the pump on, the lock error over the last cycles and the
    settling time, and returns the error table."""
    figures = common.values(common.measure("phase-error", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", level,
                                           "--last", LOCK_CYCLES, "--at", ref_edge))
    table = common.measure("phase-error", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", level, "--table")
    rows = [tuple(map(float, line.split())) for line in table.splitlines() if line.strip()]
    final = figures["mean_error_ps"]
    late = [t for t, error in rows if t > hold and abs(error * 1e12 - final) > SETTLED_PS]
    settle = (max(late) if late else hold) - hold
    common.report("start_error_ps", figures["error_at_ps"])
    common.report("lock_error_ps", figures["lock_error_ps"])
    common.report("mean_error_ps", figures["mean_error_ps"])
    common.report("settle_ns", settle * 1e9)
    return rows


def report_calibration(band, trim, difference, fit):
    common.report("band", band)
    common.report("trim", trim)
    common.report("gain_count", difference)
    common.report("band_vmid_ghz", fit["fmid"] / 1e9, 6)
    common.report("kv_fit_ghz_per_v", fit["slope"] / 1e9)


def run():
    corner = common.corner()
    level = corner["vdd"] * LEVEL_SHARE
    band, trim, difference, fit = calibrate()
    report_calibration(band, trim, difference, fit)

    # settling run, oscillator and dividers behavioural
    stop = HOLD + SETTLE_BEHAVIOURAL
    path, ref_edge, log = open_then_closed(
        lambda delay, pump, end: behavioural_deck(corner, band, trim, fit, delay, pump, end),
        "settling", HOLD, START_ERROR, stop, level)
    settling(path, HOLD, ref_edge, level)
    ends = common.values(log)
    if "vctrl_end" not in ends or "middle_end" not in ends:
        raise common.BenchError("the settling run printed no final filter voltages")
    common.report("vctrl_locked_v", ends["vctrl_end"])

    # ten reference cycles of the whole core on transistors, started in lock
    stop = HOLD_IN_LOCK + (CYCLES_IN_LOCK + 0.5) * TREF
    state = control_state(corner, trim, ends["vctrl_end"], ends["middle_end"])
    path, ref_edge, _ = open_then_closed(
        lambda delay, pump, end: in_lock_deck(corner, band, trim, state, delay, pump, end),
        "in_lock", HOLD_IN_LOCK, START_ERROR_IN_LOCK, stop, level)
    window = ["--from", HOLD_IN_LOCK, "--to", stop]
    counts = common.values(common.measure("count", path, "--clock", "v(ph0)", "--divided", "v(fb)", "--level", level,
                                          *window))
    common.report("divide_count_min", counts["count_min"])
    common.report("divide_count_max", counts["count_max"])
    corrections = common.values(common.measure("correction", path, "--ref", "v(ref)", "--fb", "v(fb)", "--control",
                                               "v(xcore.xcontrol.vctrl)", "--level", level, "--threshold",
                                               CORRECTION_THRESHOLD, *window))
    common.report("corrections_judged", corrections["judged"])
    common.report("corrections_wrong", corrections["wrong"])
    in_lock = common.values(common.measure("phase-error", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", level,
                                           "--last", CYCLES_IN_LOCK, "--at", ref_edge))
    common.report("in_lock_start_error_ps", in_lock["error_at_ps"])
    report_clock(path, corner, ref_edge, stop, level)


def report_clock(path, corner, start, stop, level):
    """Spur and supply power of the transistor core, from start to stop."""
    window = ["--from", start, "--to", stop]
    spur = common.values(common.measure("spur", path, "--signal", "v(ph0)", "--level", level, "--fref", 1 / TREF,
                                        *window))
    power = common.values(common.measure("power", path, "--signal", "i(vdd)", "--vdd", corner["vdd"], *window))
    frequency = common.values(common.measure("frequency", path, "--signal", "v(ph0)", "--level", level, *window))
    common.report("spur_dbc", spur["spur_dbc"])
    common.report("power_mw", power["power_mw"])
    common.report("fout_ghz", frequency["frequency_hz"] / 1e9, 6)


def run_whole():
    corner = common.corner()
    level = corner["vdd"] * LEVEL_SHARE
    band, trim, difference, fit = calibrate()
    report_calibration(band, trim, difference, fit)

    stop = HOLD + SETTLE_WHOLE
    path, ref_edge, _ = open_then_closed(
        lambda delay, pump, end: whole_deck(corner, band, trim, delay, pump, end), "whole", HOLD, START_ERROR, stop,
        level)
    rows = settling(path, HOLD, ref_edge, level)
    report_clock(path, corner, rows[-LOCK_CYCLES][0], stop, level)
