"""Bench osc: the clock path with its real loads, every band at both ends of the vtune window and at vmid, at the
range that the controller's range search picks."""
import concurrent.futures
import math
import os
import re

import common

VMID = 0.35
MARGIN = 0.15            # the vtune window is MARGIN to vdd - MARGIN
KV_OFFSET = 0.02         # Kv from runs this far either side of vmid
TARGET = 4e9             # the band nearest this at vmid gives Kv
BANDS = 16
RATIO = 1                # divider code of /8, so the divider runs as in the loop at N = 16
RANGES = 4
SEARCH_BAND = 8          # the range search counts band 8 on vmid
IREF = 20e-6             # iref is 20 uA / rscale, from a source with 1 MOhm in parallel
DRIFT_TEMPS = (-40, 25, 85)
CONVERTER_NODES = ("amp", "amid", "atail", "replica", "rtail", "vref", "vrefraw", "vswing", "vswingraw", "cp_enb",
                   "tuned", "dummy", "sa", "sb", "pbias", "ig", "fixraw", "fix")
DRIFT_SUPPLIES = (0.665, 0.70, 0.735)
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
                  f"xratio{bit} ratio_set{bit} ratio{bit} vdd 0 bit_driver",
                  f"vrangebit{bit} range_set{bit} 0 0", f"xrange{bit} range_set{bit} range{bit} vdd 0 bit_driver"]
    lines += ["vcpen cp_en_set 0 {vdd}", "xcpen cp_en_set cp_en vdd 0 bit_driver"]
    lines += iref_source("iref")

    phases = " ".join(f"ph{k}" for k in range(8))
    lines.append(f"xclock vtune iref {phases} fb div2 band0 band1 band2 band3 range0 range1 ratio0 ratio1 cp_en vdd 0 "
                 f"pll_clock")
    lines += ["cdiv2load div2 0 2f", "cfbload fb 0 2f"]
    for k in range(8):
        lines += [f"xlane{k}_{lane} ph{k} vdd 0 sampler_load" for lane in range(4)]
    return lines


def bias_split():
    """pll_control's bias split as a cell of its own, so the block decks feed iref exactly as the core does."""
    lines = (common.ROOT / "circuits" / "pll_core.sp").read_text().splitlines()
    start = next((k for k, line in enumerate(lines) if line.strip().lower() == "* bias split"), None)
    if start is None:
        raise common.BenchError("pll_core.sp has no bias split section")
    body = []
    for line in lines[start + 1:]:
        if line.startswith("*") and not line.startswith("* iref"):
            break
        if line[:1] in ("N", "C"):
            body.append(line.split("$")[0].rstrip())
    text = " ".join(body)
    if not body or any(node not in text for node in ("irefpump", "irefmux", "irefclock")):
        raise common.BenchError("pll_core.sp's bias split does not feed irefpump, irefmux and irefclock")
    return [".subckt bias_split iref irefpump irefmux irefclock vdd vss", *body, ".ends"]


def iref_source(node):
    """iref into the clock path through the core's own bias split, read from pll_core.sp: the reference's
    20 uA / rscale with 1 MOhm in parallel, and the split's converter copy on node. The pump's and the mux's
    copies run into ground, which leaves the split's diode as it is in the core."""
    return [*bias_split(), f"iiref irefsource 0 {{{IREF:g}/rscale}}", "riref irefsource 0 1meg",
            f"xirefsplit irefsource 0 0 {node} vdd 0 bias_split"]


def range_levels(code, vdd, prefix="range"):
    """The range bits and their complements as ideal levels, for the converter alone."""
    lines = []
    for bit in range(2):
        high = (code >> bit) & 1
        lines += [f"v{prefix}{bit} {prefix}{bit} 0 {vdd if high else 0}",
                  f"v{prefix}b{bit} {prefix}b{bit} 0 {0 if high else vdd}"]
    return lines


def converter_state(vtunes, vdd, name, code=0, header=None):
    """vcn, vcp and the inner nodes of the converter alone at each vtune and a range code, so the clock path
    starts with them settled: {vtune: (vcn, vcp, {inner node: V})}."""
    lines = [common.deck_head(f"Octaphase converter operating points, {name}", header), "vsupply vdd 0 {vdd}",
             f"vtune vtune 0 {VMID}", *iref_source("iref"), *range_levels(code, vdd), "vcpen cp_en 0 {vdd}",
             "xconverter vtune vcn vcp range0 range1 rangeb0 rangeb1 cp_en iref vdd 0 converter", ".control"]
    for index, vtune in enumerate(vtunes):
        lines += [f"alter vtune dc={vtune:.4f}", "op", f"echo state{index}_vcn = $&v(vcn)",
                  f"echo state{index}_vcp = $&v(vcp)"]
        lines += [f"echo state{index}_{node} = $&v(xconverter.{node})" for node in CONVERTER_NODES]
        lines.append(f"echo state{index}_iref = $&v(iref)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    found = common.values(common.ngspice("\n".join(lines) + "\n", f"{name}_converter"))
    return {vtune: converter_values(found, f"state{index}", vtune) for index, vtune in enumerate(vtunes)}


def converter_values(found, prefix, vtune):
    """(vcn, vcp, {inner node: V}) from the echoed figures of one operating point."""
    try:
        return (found[f"{prefix}_vcn"], found[f"{prefix}_vcp"],
                {node: found[f"{prefix}_{node}"] for node in CONVERTER_NODES + ("iref",)})
    except KeyError:
        raise common.BenchError(f"the converter's operating point at vtune {vtune:.3f} V was not printed") from None


def deck(runs, vdd, vtune, state, name, code=0, header=None):
    """One session at one vtune and range code that steps through (band, settle, stop, step) runs and writes each
    run's waveform to its own file."""
    lines = [common.deck_head(f"Octaphase oscillator bench, {name}", header), common.include("ring"),
             common.include("pll_clock")]
    lines += bench_cells()

    # Start-up from a kick on the first stage. The whole clock path's operating point is skipped (uic) because,
    # with the kick held, it fails to converge in some bands at ff. The BSIM-CMG devices ignore .ic for their own
    # charges, so ideal switches hold vcn and vcp at the converter's operating point until HOLD_RELEASE.
    lines += [f".ic v(vdd)={vdd:.4f} v(vtune)={vtune:.4f} v(xclock.r0)={vdd:.4f} v(xclock.r4)={vdd - 0.3:.4f}",
              *converter_hold(state), ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"alter vtune dc={vtune:.4f}"]
    lines += [f"alter vrangebit{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(2)]
    files = []
    for index, (band, _, stop, step) in enumerate(runs):
        for bit in range(4):
            lines.append(f"alter vbit{bit} dc={vdd if (band >> bit) & 1 else 0}")
        files.append(f"{name}_{index:02d}.txt")
        lines += [f"tran {step:.3e} {stop:.4e} uic", f"wrdata {files[-1]} {' '.join(PROBES)}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", files


def converter_hold(state, prefix="xclock.", tag="c", iref="iref"):
    """.ic values and ideal switches that hold the clock path's vcn, vcp and the converter's inner nodes at their
    operating point until HOLD_RELEASE; the replica's amplifier otherwise takes nanoseconds to recover from
    nodes that start at 0 V. iref names the converter's iref input in the deck, which carries its filter
    capacitor."""
    vcn, vcp, inner = state
    nodes = {f"{prefix}vcn": vcn, f"{prefix}vcp": vcp}
    nodes.update({f"{prefix}xconverter.{node}": value for node, value in inner.items() if node != "iref"})
    nodes[iref] = inner["iref"]
    lines = [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in nodes.items()),
             f"v{tag}_release {tag}_release 0 pwl(0 1 {HOLD_RELEASE:.3e} 1 {HOLD_RELEASE + 10e-12:.3e} 0)",
             f".model {tag}_hold sw vt=0.5 vh=0 ron=10 roff=1e15"]
    for index, (node, value) in enumerate(nodes.items()):
        lines += [f"v{tag}_hold{index} {tag}_hold{index} 0 {value:.6f}",
                  f"s{tag}_hold{index} {tag}_hold{index} {node} {tag}_release 0 {tag}_hold"]
    return lines


def converter_drift(path, settle):
    """Largest change of vcn and vcp over the measured window, from a straight-line fit of each, so the ring's
    ripple on them does not count as drift."""
    rows = path.read_text().split("\n")
    names = rows[0].split()
    columns = [names.index(probe) for probe in PROBES[1:]]
    samples = [[float(field) for field in row.split()] for row in rows[1:] if row.strip()]
    window = [sample for sample in samples if sample[0] >= settle]
    return max(abs(fitted_change([sample[0] for sample in window], [sample[column] for sample in window]))
               for column in columns)


def fitted_change(times, values):
    """Change of a least-squares straight line through the samples from the first time to the last."""
    count = len(times)
    mean_t, mean_v = sum(times) / count, sum(values) / count
    slope = sum((t - mean_t) * (v - mean_v) for t, v in zip(times, values)) / \
        sum((t - mean_t) ** 2 for t in times)
    return slope * (times[-1] - times[0])


def sessions(runs, name, corner, state, code=0, header=None):
    """Run {vtune: [(band, settle, stop, step)]} as sessions of at most SESSION_RUNS runs at one vtune, at most
    WORKERS at once, each in its own folder, and return {(band, vtune): (path, settle, stop)}."""
    jobs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for group, (vtune, every) in enumerate(sorted(runs.items())):
            for part in range(0, len(every), SESSION_RUNS):
                points = every[part:part + SESSION_RUNS]
                session = f"{name}_v{group}" + (f"_{part // SESSION_RUNS}" if len(every) > SESSION_RUNS else "")
                text, files = deck(points, corner["vdd"], vtune, state[vtune], session, code, header)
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


def frequencies(runs, name, corner=None, dead_allowed=False, code=0, header=None):
    """Frequency in Hz of each (band, vtune) run at range code, after the start-up, over LEAST_CYCLES cycles or
    more. A run with too few cycles is rerun once with a longer window; one still short is a Dead point where
    dead_allowed, and fails the bench otherwise. header, where given, replaces the corner's header file, and
    corner then holds the vdd that it sets."""
    corner = corner or common.corner()
    folder = common.workdir()
    for old in folder.glob(f"{name}_*.txt"):
        old.unlink()
    level = corner["vdd"] / 2
    vtunes = sorted({vtune for _, vtune in runs})
    state = converter_state(vtunes, corner["vdd"], name, code, header)

    first = {vtune: [(band, SETTLE, STOP, STEP) for band, point in runs if point == vtune] for vtune in vtunes}
    found = {}
    again = {}
    for (band, vtune), (path, settle, stop) in sessions(first, name, corner, state, code, header).items():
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
        for (band, vtune), (path, settle, stop) in sessions(again, f"{name}_long", corner, state, code,
                                                            header).items():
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


def searched_range(corner):
    """The range code that the controller's range search picks at N = 16, printed as a figure."""
    import calibration
    code = calibration.pick_range(corner)
    common.report("range", code)
    return code


def run():
    corner = common.corner()
    vdd = corner["vdd"]
    window = (MARGIN, VMID, vdd - MARGIN)
    code = searched_range(corner)

    # every band at the window's ends and at vmid
    runs = [(band, vtune) for band in range(BANDS) for vtune in window]
    found = frequencies(runs, "osc_bands", corner, dead_allowed=True, code=code)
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
    low, high = frequencies([(band, VMID - KV_OFFSET), (band, VMID + KV_OFFSET)], "osc_kv", corner, dead_allowed=True,
                            code=code)
    common.report("band_4ghz", band)
    common.report("f_4ghz_band_vmid_ghz", table[band][1] / 1e9)
    if live(low) and live(high):
        common.report("kv_ghz_per_v", (high - low) / (2 * KV_OFFSET) / 1e9)
    else:
        common.withhold("kv_ghz_per_v", str(low if not live(low) else high))


def run_edges():
    """The two ends of the band range alone, for the crossings of the corners: band 0 at the bottom of the vtune
    window and at vmid, band 15 at vmid and at the top, at the searched range. At a corner as it stands, where the
    osc bench has those points, the frequency's drift over temperature and supply instead."""
    corner = common.corner()
    top = BANDS - 1
    code = searched_range(corner)
    if own_corner(corner):
        run_drift(corner, code)
        return
    runs = [(0, MARGIN), (0, VMID), (top, VMID), (top, corner["vdd"] - MARGIN)]
    found = frequencies(runs, "osc_edges", corner, dead_allowed=True, code=code)
    for name, value in zip(("band0_low_ghz", "band0_vmid_ghz", f"band{top}_vmid_ghz", f"band{top}_high_ghz"), found):
        report_point(name, value)


def own_corner(corner):
    """True where the run is at one of the locked corners as it stands, not at a crossing or with clkwire set."""
    import tomllib
    with open(common.ROOT / "signoff" / "octaphase.limits.toml", "rb") as file:
        corners = {entry["name"]: entry for entry in tomllib.load(file)["corner"]}
    own = corners.get(corner["name"])
    if own is None or os.environ.get("SIGNOFF_CLKWIRE"):
        return False
    params = own.get("params", {})
    return all(math.isclose(corner[key], value) for key, value in
               (("vdd", own["vdd"]), ("temp", own["temp"]), ("rscale", params.get("rscale", 1.0)),
                ("cscale", params.get("cscale", 1.0))))


def run_drift(corner, code):
    """Band 8 on vmid at the searched range, held while the temperature runs over DRIFT_TEMPS and, at the corner's
    temperature, while vdd runs over DRIFT_SUPPLIES, at the corner's process and passives, with the headroom point
    of range 3 in the same pool."""
    original = common.env("SIGNOFF_HEADER")
    text = open(original).read()
    points = sorted({(temp, corner["vdd"]) for temp in DRIFT_TEMPS} |
                    {(corner["temp"], vdd) for vdd in DRIFT_SUPPLIES})
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for index, (temp, vdd) in enumerate(points):
            header = common.workdir() / f"drift_header_{index}.spice"
            changed, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
            changed, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", changed, flags=re.M)
            if count != 1 or supplies != 1:
                raise common.BenchError(f"{original} has {count} .temp and {supplies} vdd lines, not one of each")
            header.write_text(f"* drift point {temp:g} C, {vdd:g} V\n" + changed)
            setting = dict(corner, temp=temp, vdd=vdd)
            jobs[(temp, vdd)] = pool.submit(frequencies, [(SEARCH_BAND, VMID)], f"drift{index}", setting, True, code,
                                            str(header))

        # headroom: the largest current that the cell carries, range 3 and band 15 at the top of the window
        top = BANDS - 1
        headroom = pool.submit(frequencies, [(top, corner["vdd"] - MARGIN)], "osc_headroom", corner, True,
                               RANGES - 1)
        found = {point: job.result()[0] for point, job in jobs.items()}
        report_point(f"band{top}_high_range3_ghz", headroom.result()[0])
    for (temp, vdd), value in sorted(found.items()):
        report_point(f"band8_vmid_{temp:g}c_{vdd * 1e3:.0f}mv_ghz", value)
    dead = [value for value in found.values() if not live(value)]
    if dead:
        common.withhold("drift_temp_pct, pushing_pct_per_pct", str(dead[0]))
        return
    over_temperature = [found[(temp, corner["vdd"])] for temp in DRIFT_TEMPS]
    common.report("drift_temp_pct", (max(over_temperature) - min(over_temperature)) / min(over_temperature) * 100)
    supplies = sorted(vdd for temp, vdd in found if temp == corner["temp"])
    common.report("pushing_pct_per_pct", max(
        abs(math.log(found[(corner["temp"], high)] / found[(corner["temp"], low)]) / math.log(high / low))
        for low, high in zip(supplies, supplies[1:])))


def run_order():
    """Bands 7 and 8 over the vtune window, whose order the largest leg alone sets: leg 3 drawn at the weight of
    leg 2 puts band 8 below band 7."""
    corner = common.corner()
    window = (MARGIN, VMID, corner["vdd"] - MARGIN)
    code = searched_range(corner)
    runs = [(band, vtune) for band in (7, 8) for vtune in window]
    found = frequencies(runs, "osc_order", corner, dead_allowed=True, code=code)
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
