"""Bench osc: the clock path with its real loads, every band at both ends of the vtune window and at vmid."""
import concurrent.futures

import common

VMID = 0.35
MARGIN = 0.15            # the vtune window is MARGIN to vdd - MARGIN
KV_OFFSET = 0.02         # Kv from runs this far either side of vmid
TARGET = 4e9             # the band nearest this at vmid gives Kv
BANDS = 16
RATIO = 1                # divider code of /8, so the divider runs as in the loop at N = 16
STEP = 5e-12
SETTLE = 1.0e-9          # ring start-up from the kick, left out of the frequency
STOP = 4.2e-9            # thirteen cycles at 4 GHz after SETTLE, five down to 1.6 GHz
LEAST_CYCLES = 5
CONVERTER_DRIFT = 1e-3   # vcn and vcp must move less than this over the window
HOLD_RELEASE = 0.3e-9    # vcn and vcp are held at their operating point until then
SIGNAL = "v(ph0)"
PROBES = (SIGNAL, "v(xclock.vcn)", "v(xclock.vcp)")
WORKERS = 4
SESSION_RUNS = 6         # runs in one ngspice session, so a vtune's sixteen bands spread over the workers

# A ring with too few cycles in the window is rerun with a window sized for 1.2 times LEAST_CYCLES at the rate
# that it showed after a start of two of its cycles, or LONG_STOP where it showed under two cycles; one still
# short of LEAST_CYCLES there is dead.
# Those runs take 50 steps a cycle but at most LONG_STEP, because at ss and -40 C the bit drivers' nodes
# stopped the solver (time step too small) with steps of 20 ps and more.
LONG_STOP = 24e-9        # five cycles down to about 0.23 GHz
LONG_STEP = 10e-12
STEPS_A_CYCLE = 50


class Dead:
    """A point whose ring gave too few cycles even in the longer window."""

    def __init__(self, band, vtune, cycles, window):
        self.band, self.vtune, self.cycles, self.window = band, vtune, cycles, window

    def __str__(self):
        return (f"band {self.band} at vtune {self.vtune:.3f} V gave {self.cycles:.0f} cycles in "
                f"{self.window * 1e9:.1f} ns, fewer than {LEAST_CYCLES}")


def bench_cells():
    """Supply, control bits, the clock path, its lane samplers and the divider outputs' loads, as deck lines."""
    lines = ["vsupply vdd 0 {vdd}", f"vtune vtune 0 {VMID}"]

    # control bits through two kit inverters each, so they reach the clock path with real edges
    lines += [".subckt bit_driver a y vdd vss",
              "N1 yb a vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07",
              "N2 yb a vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07",
              "N3 y yb vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07",
              "N4 y yb vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07",
              ".ends"]
    for bit in range(4):
        lines += [f"vbit{bit} bit{bit} 0 0", f"xbit{bit} bit{bit} band{bit} vdd 0 bit_driver"]
    for bit in range(2):
        lines += [f"vratio{bit} ratio_set{bit} 0 {{vdd*{(RATIO >> bit) & 1}}}",
                  f"xratio{bit} ratio_set{bit} ratio{bit} vdd 0 bit_driver"]

    phases = " ".join(f"ph{k}" for k in range(8))
    lines.append(f"xclock vtune {phases} fb div2 band0 band1 band2 band3 ratio0 ratio1 vdd 0 pll_clock")
    lines += ["cdiv2load div2 0 2f", "cfbload fb 0 2f"]
    for k in range(8):
        lines += [f"xlane{k}_{lane} ph{k} vdd 0 sampler_load" for lane in range(4)]
    return lines


def converter_state(vtunes, vdd, name):
    """vcn and vcp of the converter alone at each vtune, so the clock path starts with them settled."""
    lines = [common.deck_head(f"Octaphase converter operating points, {name}"), "vsupply vdd 0 {vdd}",
             f"vtune vtune 0 {VMID}", "xconverter vtune vcn vcp vdd 0 converter", ".control"]
    for index, vtune in enumerate(vtunes):
        lines += [f"alter vtune dc={vtune:.4f}", "op", f"echo state{index}_vcn = $&v(vcn)",
                  f"echo state{index}_vcp = $&v(vcp)", "destroy all"]
    lines += [".endc", ".end"]
    found = common.values(common.ngspice("\n".join(lines) + "\n", f"{name}_converter"))
    state = {}
    for index, vtune in enumerate(vtunes):
        try:
            state[vtune] = (found[f"state{index}_vcn"], found[f"state{index}_vcp"])
        except KeyError:
            raise common.BenchError(f"the converter's operating point at vtune {vtune:.3f} V was not printed") from None
    return state


def deck(runs, vdd, vtune, state, name):
    """One session at one vtune that steps through (band, settle, stop, step) runs and writes each run's waveform to
    its own file."""
    lines = [common.deck_head(f"Octaphase oscillator bench, {name}"), common.include("ring"),
             common.include("pll_clock")]
    lines += bench_cells()

    # Start-up from a kick on the first stage. The whole clock path's operating point is skipped (uic) because,
    # with the kick held, it fails to converge in some bands at ff. The BSIM-CMG devices ignore .ic for their own
    # charges, so ideal switches hold vcn and vcp at the converter's operating point until HOLD_RELEASE.
    vcn, vcp = state
    lines += [f".ic v(vdd)={vdd:.4f} v(vtune)={vtune:.4f} v(xclock.vcn)={vcn:.5f} v(xclock.vcp)={vcp:.5f} "
              f"v(xclock.r0)={vdd:.4f} v(xclock.r4)={vdd - 0.3:.4f}",
              *converter_hold(vcn, vcp), ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"alter vtune dc={vtune:.4f}"]
    files = []
    for index, (band, _, stop, step) in enumerate(runs):
        for bit in range(4):
            lines.append(f"alter vbit{bit} dc={vdd if (band >> bit) & 1 else 0}")
        files.append(f"{name}_{index:02d}.txt")
        lines += [f"tran {step:.3e} {stop:.4e} uic", f"wrdata {files[-1]} {' '.join(PROBES)}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", files


def converter_hold(vcn, vcp):
    """Ideal switches that hold the clock path's vcn and vcp at their operating point until HOLD_RELEASE."""
    return [f"vhold_release hold_release 0 pwl(0 1 {HOLD_RELEASE:.3e} 1 {HOLD_RELEASE + 10e-12:.3e} 0)",
            ".model state_hold sw vt=0.5 vh=0 ron=10 roff=1e15",
            f"vhold_vcn hold_vcn 0 {vcn:.6f}", "shold_vcn hold_vcn xclock.vcn hold_release 0 state_hold",
            f"vhold_vcp hold_vcp 0 {vcp:.6f}", "shold_vcp hold_vcp xclock.vcp hold_release 0 state_hold"]


def converter_drift(path, settle):
    """Largest change of vcn and vcp between the start and the end of the measured window."""
    rows = path.read_text().split("\n")
    names = rows[0].split()
    columns = [names.index(probe) for probe in PROBES[1:]]
    samples = [[float(field) for field in row.split()] for row in rows[1:] if row.strip()]
    first = next(sample for sample in samples if sample[0] >= settle)
    last = samples[-1]
    return max(abs(last[column] - first[column]) for column in columns)


def sessions(runs, name, corner, state):
    """Run {vtune: [(band, settle, stop, step)]} as sessions of at most SESSION_RUNS runs at one vtune, at most
    WORKERS at once, each in its own folder, and return {(band, vtune): (path, settle, stop)}."""
    jobs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for group, (vtune, every) in enumerate(sorted(runs.items())):
            for part in range(0, len(every), SESSION_RUNS):
                points = every[part:part + SESSION_RUNS]
                session = f"{name}_v{group}" + (f"_{part // SESSION_RUNS}" if len(every) > SESSION_RUNS else "")
                text, files = deck(points, corner["vdd"], vtune, state[vtune], session)
                jobs.append((vtune, points, session, files, pool.submit(common.ngspice, text, session, 60, session)))
        for *_, future in jobs:
            future.result()
    found = {}
    folder = common.workdir()
    for vtune, points, session, files, _ in jobs:
        for (band, settle, stop, _), file in zip(points, files):
            path = folder / session / file
            if not path.exists():
                raise common.BenchError(f"run {name} wrote no waveform for band {band} at vtune {vtune:.3f} V")
            found[(band, vtune)] = (path, settle, stop)
    return found


def measured(path, band, vtune, settle, stop, level):
    drift = converter_drift(path, settle)
    if drift > CONVERTER_DRIFT:
        raise common.BenchError(f"the converter moved {drift * 1e3:.2f} mV during the window of band {band} "
                                f"at vtune {vtune:.3f} V, so its frequency is not a settled one")
    window = ("--signal", SIGNAL, "--level", level, "--from", settle, "--to", stop)
    rises = common.values(common.measure("crossings", path, *window, "--edge", "rise"))["count"]
    if rises < 2:
        return 0, None
    figures = common.values(common.measure("frequency", path, *window))
    return figures["cycles"], figures["frequency_hz"]


def frequencies(runs, name, corner=None, dead_allowed=False):
    """Frequency in Hz of each (band, vtune) run, after the start-up, over LEAST_CYCLES cycles or more. A run with
    too few cycles is rerun once with a longer window; one still short is a Dead point where dead_allowed, and
    fails the bench otherwise."""
    corner = corner or common.corner()
    folder = common.workdir()
    for old in folder.glob(f"{name}_*.txt"):
        old.unlink()
    level = corner["vdd"] / 2
    vtunes = sorted({vtune for _, vtune in runs})
    state = converter_state(vtunes, corner["vdd"], name)

    first = {vtune: [(band, SETTLE, STOP, STEP) for band, point in runs if point == vtune] for vtune in vtunes}
    found = {}
    again = {}
    for (band, vtune), (path, settle, stop) in sessions(first, name, corner, state).items():
        cycles, frequency = measured(path, band, vtune, settle, stop, level)
        if cycles >= LEAST_CYCLES:
            found[(band, vtune)] = frequency
            continue
        if cycles >= 2:
            period = 1 / frequency
            settle = max(SETTLE, 2 * period)
            stop = min(LONG_STOP, settle + 1.2 * LEAST_CYCLES * period)
        else:
            period, settle, stop = (STOP - SETTLE) / 2, 2 * SETTLE, LONG_STOP
        # stop as the deck writes it, so the measured window ends on the last sample
        stop = float(f"{stop:.4e}")
        again.setdefault(vtune, []).append((band, settle, stop, min(LONG_STEP, max(STEP, period / STEPS_A_CYCLE))))

    if again:
        for (band, vtune), (path, settle, stop) in sessions(again, f"{name}_long", corner, state).items():
            cycles, frequency = measured(path, band, vtune, settle, stop, level)
            if cycles >= LEAST_CYCLES:
                found[(band, vtune)] = frequency
            elif dead_allowed:
                found[(band, vtune)] = Dead(band, vtune, cycles, stop - settle)
            else:
                raise common.BenchError(str(Dead(band, vtune, cycles, stop - settle)))
    return [found[run] for run in runs]


def live(value):
    return not isinstance(value, Dead)


def report_point(name, value):
    """A measured frequency as a figure in GHz, or the reason it is not given."""
    if live(value):
        common.report(name, value / 1e9)
    else:
        common.withhold(name, str(value))


def band_table(table, name, window, first=0):
    """The band tool's figures of a complete table of (low, vmid, high) rows from band first on, at the window's
    three vtunes."""
    path = common.workdir() / f"{name}.txt"
    path.write_text("# band f_low f_mid f_high (Hz), vtune " + " ".join(f"{v:.3f}" for v in window) + " V\n" +
                    "".join(f"{first + k} {low:.6e} {middle:.6e} {high:.6e}\n"
                            for k, (low, middle, high) in enumerate(table)))
    return common.values(common.measure("bands", path))


def run():
    corner = common.corner()
    vdd = corner["vdd"]
    window = (MARGIN, VMID, vdd - MARGIN)

    # every band at the window's ends and at vmid
    runs = [(band, vtune) for band in range(BANDS) for vtune in window]
    found = frequencies(runs, "osc_bands", corner, dead_allowed=True)
    table = {band: found[3 * band:3 * band + 3] for band in range(BANDS)}
    path = common.workdir() / "osc_points.txt"
    path.write_text("# band f_low f_mid f_high (Hz, 0 where the ring is dead), vtune " +
                    " ".join(f"{v:.3f}" for v in window) + " V\n" +
                    "".join(f"{band} " + " ".join(f"{value:.6e}" if live(value) else "0" for value in row) + "\n"
                            for band, row in table.items()))

    report_point("band0_vmid_ghz", table[0][1])
    report_point(f"band{BANDS - 1}_vmid_ghz", table[BANDS - 1][1])
    dead = [value for value in found if not live(value)]
    names = ("fmin_ghz", "fmax_ghz", "overlap_pct", "step_pct", "span_pct")
    if dead:
        common.report("dead_points", len(dead))
        common.withhold(", ".join(names), f"{len(dead)} of {len(found)} points have no oscillation to measure, "
                                   f"the first {dead[0]}")
    else:
        figures = band_table([table[band] for band in range(BANDS)], "osc_bands", window)
        for name in names:
            if name not in figures:
                raise common.BenchError(f"the band table gave no {name}")
            common.report(name, figures[name])

    # Kv of the band nearest the target, from two runs either side of vmid
    candidates = [band for band in table if live(table[band][1])]
    if not candidates:
        common.withhold("kv_ghz_per_v", "no band oscillates at vmid")
        return
    band = min(candidates, key=lambda b: abs(table[b][1] - TARGET))
    low, high = frequencies([(band, VMID - KV_OFFSET), (band, VMID + KV_OFFSET)], "osc_kv", corner, dead_allowed=True)
    common.report("band_4ghz", band)
    common.report("f_4ghz_band_vmid_ghz", table[band][1] / 1e9)
    if live(low) and live(high):
        common.report("kv_ghz_per_v", (high - low) / (2 * KV_OFFSET) / 1e9)
    else:
        common.withhold("kv_ghz_per_v", str(low if not live(low) else high))


def run_edges():
    """The two ends of the band range alone, for the crossings of the corners: band 0 at the bottom of the vtune
    window and at vmid, band 15 at vmid and at the top."""
    corner = common.corner()
    top = BANDS - 1
    runs = [(0, MARGIN), (0, VMID), (top, VMID), (top, corner["vdd"] - MARGIN)]
    found = frequencies(runs, "osc_edges", corner, dead_allowed=True)
    for name, value in zip(("band0_low_ghz", "band0_vmid_ghz", f"band{top}_vmid_ghz", f"band{top}_high_ghz"), found):
        report_point(name, value)


def run_order():
    """Bands 7 and 8 over the vtune window, whose order the largest leg alone sets: leg 3 drawn at the weight of
    leg 2 puts band 8 below band 7."""
    corner = common.corner()
    window = (MARGIN, VMID, corner["vdd"] - MARGIN)
    runs = [(band, vtune) for band in (7, 8) for vtune in window]
    found = frequencies(runs, "osc_order", corner, dead_allowed=True)
    report_point("band7_vmid_ghz", found[1])
    report_point("band8_vmid_ghz", found[4])
    dead = [value for value in found if not live(value)]
    if dead:
        common.withhold("overlap_78_pct", str(dead[0]))
        return
    figures = band_table([found[0:3], found[3:6]], "osc_order", window, first=7)
    if "overlap_pct" not in figures:
        raise common.BenchError("the band table of bands 7 and 8 gave no overlap_pct")
    common.report("overlap_78_pct", figures["overlap_pct"])
