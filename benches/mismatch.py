"""Bench mismatch: the clock path with its real loads and a fixed-seed threshold offset on every FinFET."""
import concurrent.futures
import math
import random
import re
import statistics
from pathlib import Path

import common
import osc

# Twenty fixed seeds. Each FinFET gets a delvtrand drawn from a normal distribution of sigma 15 mV for one fin,
# divided by the square root of its fin count, from a generator seeded by the seed and the device's path.
SEEDS = tuple(range(701, 721))
SIGMA_ONE_FIN = 15e-3

TARGET = 4.00e9
TOLERANCE = 0.002        # each seed is retuned by vtune to within this of the target
IDEAL_PS = 31.25         # an eighth of the period at 4 GHz
KV_OFFSET = 0.02         # nominal Kv from runs this far either side of vmid
CURVE_STEP = 0.1         # the nominal tuning curve's short runs, over the vtune window
CLOSE = 0.01             # short runs are retuned until one is this near the target, then a full run
MOST_SHORT_RUNS = 3
MOST_FULL_RUNS = 3
BAND_STEPS = 3           # bands a seed may move from the nominal one
STEP = 2e-12             # runs whose phases are measured
SEARCH_STEP = 5e-12      # runs that give a frequency alone, 50 steps a cycle at 4 GHz
# The ring's start-up and the converter's settling, left out of every window, earlier than the osc bench's
# SETTLE: this bench runs at tt, ss and ff alone, near 4 GHz, and in the clean-clone CI run of 4a31ace a
# straight-line fit of vcn or vcp from 0.6 ns moved 0.55 mV at most over any run (ff, range 2, band 8 of the
# nominal search; 0.06 mV at tt and 0.03 at ss), against osc.CONVERTER_DRIFT's 1 mV.
SETTLE = 0.6e-9
STOP = 2.6e-9            # eight cycles at 4 GHz after the start-up
SEARCH_STOP = 2.2e-9     # six and a half cycles at 4 GHz after the start-up
PHASES = tuple(f"v(ph{k})" for k in range(8))
CONVERTER = ("v(xclock.vcn)", "v(xclock.vcp)")
RING_NODE = osc.RING_NODE
WORKERS = 4              # one ngspice process and one run folder a worker


# Netlist of the clock path, each instance its own copy

def definitions(text, found):
    """Every .subckt of the text as {name: (ports, lines)}, continuations joined and comments dropped; the lines
    outside any .subckt are returned."""
    outside, current = [], None
    for raw in re.sub(r"\n\+", " ", text).splitlines():
        line = raw.split("$")[0].strip() if not raw.lstrip().startswith(".") else raw.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt":
            current = fields[1].lower()
            found[current] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
        else:
            outside.append(line)
    return outside


def instance_target(fields):
    """Index of the subcircuit's name in an X line's fields: the last field before any name=value."""
    index = len(fields) - 1
    while "=" in fields[index]:
        index -= 1
    return index


def offset(seed, path, device, fins):
    draw = random.Random(f"{seed}/{path}/{device.lower()}")
    return draw.gauss(0.0, SIGMA_ONE_FIN / math.sqrt(fins))


def uniquified(found, top, seed):
    """A copy of every subcircuit under the top lines for each instance, with each FinFET's offset, then the top
    lines; seed None gives the nominal circuit, with no offset. Also each device's offset and fin count."""
    made, offsets = [], {}

    def expand(name, path):
        ports, body = found[name]
        own = f"{name}__{path.replace('.', '_')}"
        lines = [f".subckt {own} {' '.join(ports)}"]
        for line in body:
            fields = line.split()
            kind = fields[0][0].lower()
            if kind == "x":
                index = instance_target(fields)
                fields[index] = expand(fields[index].lower(), f"{path}.{fields[0].lower()}")
            elif kind == "n" and seed is not None:
                fins = re.search(r"\bnfin=(\d+)", line)
                if not fins:
                    raise common.BenchError(f"device {fields[0]} of {name} has no nfin")
                shift = offset(seed, path, fields[0], int(fins[1]))
                offsets[f"{path}.{fields[0].lower()}"] = (shift, int(fins[1]))
                fields.append(f"delvtrand={shift:.6e}")
            lines.append(" ".join(fields))
        made.extend(lines + [f".ends {own}"])
        return own

    lines = []
    for line in top:
        fields = line.split()
        if fields[0][0].lower() == "x":
            index = instance_target(fields)
            fields[index] = expand(fields[index].lower(), fields[0].lower())
        lines.append(" ".join(fields))
    return made + lines, offsets


def clock_path():
    """Subcircuits and top lines of the osc bench's clock path: control bits through kit inverters, the clock
    path, four lane samplers on every phase and the divider outputs' loads."""
    found = {}
    definitions(Path(common.env("SIGNOFF_NETLIST")).read_text(), found)
    for cell in ("ring", "pll_clock"):
        definitions((common.ROOT / "circuits" / f"{cell}.sp").read_text(), found)
    top = definitions("\n".join(osc.bench_cells()) + "\n", found)
    return found, top


# Runs

def converter_state(netlist, code, vtune, vdd, name, folder):
    """vcn and vcp of this seed's own converter at vtune and a range code, so the run starts with them settled."""
    copies = netlist[:max(index for index, line in enumerate(netlist) if line.startswith(".ends")) + 1]
    converter = next(line.split()[1] for line in copies if line.startswith(".subckt converter__"))
    lines = [common.deck_head(f"Octaphase mismatch bench, converter operating point, {name}"), *copies,
             "vsupply_op vdd_op 0 {vdd}", f"vtune_op vtune_op 0 {vtune:.5f}",
             *(line.replace("vdd", "vdd_op") for line in osc.iref_source("iref_op")),
             *osc.range_levels(code, vdd, "range_op"),
             "vcpen_op cpen_op 0 {vdd}",
             f"xconverter_op vtune_op vcn_op vcp_op range_op0 range_op1 range_op2 range_opb0 range_opb1 range_opb2 "
             f"cpen_op iref_op vdd_op 0 {converter}",
             ".control", "op", "echo state_vcn = $&v(vcn_op)", "echo state_vcp = $&v(vcp_op)",
             *(f"echo state_{node} = $&v(xconverter_op.{node})" for node in osc.CONVERTER_NODES),
             "echo state_iref = $&v(iref_op)", ".endc", ".end"]
    found = common.values(common.ngspice("\n".join(lines) + "\n", f"{name}_op", 20, folder))
    return osc.converter_values(found, "state", vtune)


def clock_run(netlist, code, band, vtune, vdd, stop, name, folder, step=STEP):
    """One transient of the clock path from a kick, and the waveform file of the eight phases. As in the osc bench,
    the converter's outputs are held at their operating point for the first HOLD_RELEASE."""
    state = converter_state(netlist, code, vtune, vdd, name, folder)
    lines = [common.deck_head(f"Octaphase mismatch bench, {name}"), *netlist,
             f".ic v(vdd)={vdd:.4f} v(vtune)={vtune:.5f} v(xclock.r0)={vdd:.4f} v(xclock.r4)={vdd - 0.3:.4f}",
             *osc.converter_hold(state),
             ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
             f"alter vtune dc={vtune:.5f}"]
    lines += [f"alter vbit{bit} dc={vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
    lines += [f"alter vrangebit{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(osc.RANGE_BITS)]
    lines += [f"tran {step:.0e} {stop:.3e} uic", f"wrdata {name}.txt {' '.join(PHASES + CONVERTER + (RING_NODE,))}",
              ".endc", ".end"]
    common.ngspice("\n".join(lines) + "\n", name, 30, folder)
    path = common.workdir() / folder / f"{name}.txt"
    if not path.exists():
        raise common.BenchError(f"run {name} wrote no waveform")
    drift = max(abs(change) for change in converter_drift(path, stop))
    if drift > osc.CONVERTER_DRIFT:
        raise common.BenchError(f"the converter moved {drift * 1e3:.2f} mV during the window of {name}")
    return path


def converter_drift(path, stop):
    rows = [row.split() for row in path.read_text().splitlines()]
    names = rows[0]
    columns = [names.index(probe) for probe in CONVERTER]
    samples = [[float(field) for field in row] for row in rows[1:] if row]
    window = [sample for sample in samples if sample[0] >= SETTLE]
    return [osc.fitted_change([sample[0] for sample in window], [sample[column] for sample in window])
            for column in columns]


def frequency(path, vdd, stop):
    figures = common.values(common.measure("frequency", path, "--signal", PHASES[0], "--level", vdd / 2,
                                           "--from", SETTLE, "--to", stop))
    if figures.get("cycles", 0) < 4:
        raise common.BenchError(f"{path.name} gave fewer than four cycles after the start-up")
    return figures["frequency_hz"]


def band_search(nominal, vdd):
    """The range and band nearest the target at vmid on the nominal circuit: the controller's range search at
    N = 16, then from the top bit, then b or b + 1."""
    import calibration
    measured = {}

    def at_vmid(band, code=None):
        code = chosen if code is None else code
        if (code, band) not in measured:
            path = clock_run(nominal, code, band, osc.VMID, vdd, SEARCH_STOP, f"range{code}_band{band:02d}",
                             "nominal", SEARCH_STEP)
            measured[(code, band)] = frequency(path, vdd, SEARCH_STOP)
        return measured[(code, band)]

    chosen = osc.range_search(lambda code: calibration.search_count(at_vmid(osc.SEARCH_BAND, code)))
    band = 0
    for bit in (3, 2, 1, 0):
        if at_vmid(band | (1 << bit)) <= TARGET:
            band |= 1 << bit
    if band < osc.BANDS - 1 and abs(at_vmid(band + 1) - TARGET) < abs(at_vmid(band) - TARGET):
        band += 1
    return chosen, band


def curve_points(vdd):
    """vtunes of the nominal tuning curve: every CURVE_STEP over the window, with the two Kv runs in place of vmid."""
    points = {osc.VMID - KV_OFFSET, osc.VMID + KV_OFFSET}
    vtune = osc.MARGIN
    while vtune <= vdd - osc.MARGIN + 1e-6:
        if abs(vtune - osc.VMID) > KV_OFFSET:
            points.add(round(vtune, 3))
        vtune += CURVE_STEP
    return sorted(points)


def curve_at(curve, vtune):
    """The nominal curve's short-run frequency at vtune, from the quadratic through its three nearest points."""
    nearest = sorted(curve, key=lambda point: abs(point[0] - vtune))[:3]
    total = 0.0
    for own, found in nearest:
        weight = found
        for other, _ in nearest:
            if other != own:
                weight *= (vtune - other) / (own - other)
        total += weight
    return total


def vtune_for(curve, frequency, vdd, name, band):
    """The vtune at which the nominal curve gives frequency, by bisection over the window."""
    low, high = osc.MARGIN, vdd - osc.MARGIN
    if not curve_at(curve, low) <= frequency <= curve_at(curve, high):
        step = 1 if frequency > curve_at(curve, high) else -1
        raise OutOfWindow(f"{name} needs vtune {'above' if step > 0 else 'below'} the window at band {band} to "
                          f"reach 4.00 GHz", step)
    for _ in range(40):
        middle = (low + high) / 2
        if curve_at(curve, middle) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def retuned(curve, shorts, last, goal, vdd, name, band):
    """vtune for the goal. The circuit's frequency is taken as a straight line in the nominal curve's frequency,
    which carries the curve's bend. The line passes through the last run with the slope of the last two short runs
    where there are two, since a full run lands within a few millivolts of the short run before it and the short
    runs' own scatter of about 0.1% would swamp a slope between them. With one short run the slope is that of the
    short run and the last run, and with one run alone the line goes through zero."""
    if last is None:
        return vtune_for(curve, goal, vdd, name, band)
    vtune, found = last
    nominal = curve_at(curve, vtune)
    wanted = nominal * goal / found
    if len(shorts) > 1:
        (before, found_before), (after, found_after) = shorts[-2:]
    else:
        (before, found_before), (after, found_after) = (shorts or [last])[0], last
    if found_after != found_before:
        slope = (curve_at(curve, after) - curve_at(curve, before)) / (found_after - found_before)
        wanted = nominal + (goal - found) * slope
    return vtune_for(curve, wanted, vdd, name, band)


def tuned(netlist, code, band, shorts, fulls, curve, ratio, vdd, name, folder):
    """Full runs, added to fulls, each retuned from the short runs and the last run, until one is within the
    tolerance of the target. A run is kept as its vtune and a short run's frequency, so a full run counts at its
    frequency over ratio, the full run's frequency over a short run's at the same vtune. Returns the last run's
    file, vtune and frequency."""
    goal = TARGET / ratio
    while len(fulls) < MOST_FULL_RUNS:
        last = fulls[-1] if fulls else shorts[-1] if shorts else None
        vtune = retuned(curve, shorts, last, goal, vdd, name, band)
        path = clock_run(netlist, code, band, vtune, vdd, STOP, f"{name}_run{len(shorts) + len(fulls)}", folder)
        found = frequency(path, vdd, STOP)
        fulls.append((vtune, found / ratio))
        if abs(found / TARGET - 1) <= TOLERANCE:
            return path, vtune, found
    raise common.BenchError(f"{name} was not within {TOLERANCE:.1%} of 4.00 GHz after {MOST_FULL_RUNS} full runs at "
                            f"{', '.join(f'{vtune:.5f}' for vtune, _ in fulls)} V")


def phase_figures(path, vdd):
    """Spacings, worst spacing error and duty of every phase over the window, and the ring's single-ended swing
    (vdd less a ring node's low level), so a seed that runs outside the regime that the replica sets shows."""
    figures = common.values(common.measure("spacing", path, "--signals", ",".join(PHASES), "--level", vdd / 2,
                                           "--ideal", IDEAL_PS * 1e-12, "--from", SETTLE, "--to", STOP))
    spacings = [figures[f"spacing_{k}_ps"] for k in range(8)]
    duties = []
    for phase in PHASES:
        own = common.values(common.measure("duty", path, "--signal", phase, "--level", vdd / 2,
                                           "--from", SETTLE, "--to", STOP))
        duties.append((own["duty_min_pct"], own["duty_max_pct"]))
    return spacings, figures["spacing_error_ps"], duties, ring_swing(path, vdd, STOP)


def ring_swing(path, vdd, stop):
    """vdd less the low level of a ring node after the start-up."""
    levels = common.values(common.measure("levels", path, "--signal", RING_NODE, "--from", SETTLE, "--to", stop))
    if "low_v" not in levels:
        raise common.BenchError(f"the levels of {RING_NODE} in {path.name} were not printed")
    return vdd - levels["low_v"]


class OutOfWindow(common.BenchError):
    """A seed that the retune would take outside the vtune window, and the band step that brings it back."""

    def __init__(self, message, step):
        super().__init__(message)
        self.step = step


def seed_run(found, top, seed, code, band, vtune, nominal, vdd):
    """One seed retuned to 4.00 GHz. The converter's mirrors move a seed's frequency by several percent, so
    where the nominal band would need vtune outside its window the seed is retuned on the next band, up to
    BAND_STEPS of them, as the controller's band search would place it. That step is judged from the first short
    run by the nominal Kv.

    A seed's Kv can be half the nominal one, so short runs are retuned until one lands within CLOSE of the target,
    and only then is a full run made."""
    netlist, offsets = uniquified(found, top, seed)
    folder = f"seed{seed}"
    name = folder
    runs = 0
    goal = TARGET / nominal["ratio"]
    for _ in range(BAND_STEPS + 1):
        shorts, fulls = [], []
        try:
            first = clock_run(netlist, code, band, vtune, vdd, SEARCH_STOP, f"{name}_run0", folder, SEARCH_STEP)
            shorts.append((vtune, frequency(first, vdd, SEARCH_STOP)))
            swing = ring_swing(first, vdd, SEARCH_STOP)
            if swing < osc.SWING_LEAST:
                raise common.BenchError(f"seed {seed} runs outside the ring's regime at band {band}: "
                                        f"{shorts[0][1] / 1e9:.3f} GHz with {swing:.3f} V of swing")
            linear = vtune + (TARGET - shorts[0][1]) / nominal["kv"]
            if not osc.MARGIN <= linear <= vdd - osc.MARGIN:
                raise OutOfWindow(f"{name} needs vtune {linear:.3f} V at band {band}, outside the window, to reach "
                                  f"4.00 GHz", 1 if linear > vdd - osc.MARGIN else -1)
            while abs(shorts[-1][1] / goal - 1) > CLOSE and len(shorts) < MOST_SHORT_RUNS:
                vtune = retuned(nominal["curve"], shorts, shorts[-1], goal, vdd, name, band)
                short = clock_run(netlist, code, band, vtune, vdd, SEARCH_STOP, f"{name}_run{len(shorts)}", folder,
                                  SEARCH_STEP)
                shorts.append((vtune, frequency(short, vdd, SEARCH_STOP)))
            path, vtune, measured = tuned(netlist, code, band, shorts, fulls, nominal["curve"], nominal["ratio"], vdd,
                                          name, folder)
            runs += len(shorts) + len(fulls)
            break
        except OutOfWindow as error:
            runs += len(shorts) + len(fulls)
            band += error.step
            if band not in range(osc.BANDS):
                raise
            vtune, name = osc.VMID, f"{folder}_band{band:02d}"
    else:
        raise common.BenchError(f"seed {seed} needs more than {BAND_STEPS} band steps from the nominal band")
    spacings, error, duties, swing = phase_figures(path, vdd)
    return {"seed": seed, "swing": swing, "band": band, "vtune": vtune, "frequency": measured,
            "runs": len(shorts) + len(fulls),
            "all_runs": runs, "spacings": spacings, "error": error, "duties": duties, "devices": len(offsets),
            "offset_sigma": statistics.pstdev([shift * math.sqrt(fins) for shift, fins in offsets.values()])}


def run():
    corner = common.corner()
    vdd = corner["vdd"]
    found, top = clock_path()
    nominal, _ = uniquified(found, top, None)

    # nominal band, its tuning curve and Kv at vmid
    code, band = band_search(nominal, vdd)

    def curve_run(vtune):
        folder = f"curve_{vtune * 1e3:.0f}mv"
        return vtune, frequency(clock_run(nominal, code, band, vtune, vdd, SEARCH_STOP, "curve", folder, SEARCH_STEP),
                                vdd, SEARCH_STOP)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        curve = list(pool.map(curve_run, curve_points(vdd)))
    kv = (dict(curve)[osc.VMID + KV_OFFSET] - dict(curve)[osc.VMID - KV_OFFSET]) / (2 * KV_OFFSET)

    # nominal vtune for 4 GHz, and how far a full run's frequency lies above a short run's
    path, start, measured = tuned(nominal, code, band, [], [], curve, 1.0, vdd, "nominal", "nominal")
    ratio = measured / curve_at(curve, start)
    spacings, error, duties, swing = phase_figures(path, vdd)
    common.report("range", code)
    common.report("band", band)
    common.report("kv_ghz_per_v", kv / 1e9)
    common.report("nominal_vtune_v", start)
    common.report("nominal_spacing_error_ps", error)
    common.report("nominal_duty_min_pct", min(low for low, _ in duties))
    common.report("nominal_duty_max_pct", max(high for _, high in duties))
    common.report("nominal_swing_v", swing)

    # every seed, retuned from the nominal vtune
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda seed: seed_run(found, top, seed, code, band, start,
                                                      {"curve": curve, "ratio": ratio, "kv": kv}, vdd), SEEDS))

    lines = ["# seed band vtune_v frequency_hz runs swing_v spacing_0..7_ps worst_error_ps duty_min_0..7_pct "
             "duty_max_0..7_pct (runs on the last band)"]
    for result in results:
        lines.append(" ".join([str(result["seed"]), str(result["band"]), f"{result['vtune']:.5f}",
                               f"{result['frequency']:.6e}", str(result["runs"]), f"{result['swing']:.4f}",
                               *(f"{s:.3f}" for s in result["spacings"]), f"{result['error']:.3f}",
                               *(f"{low:.3f}" for low, _ in result["duties"]),
                               *(f"{high:.3f}" for _, high in result["duties"])]))
    (common.workdir() / "mismatch_seeds.txt").write_text("\n".join(lines) + "\n")

    # worst cases, with their seed and phase
    narrowest = min(results, key=lambda result: result["swing"])
    common.report("seed_swing_min_v", narrowest["swing"])
    common.report("seed_swing_min_seed", narrowest["seed"])
    worst = max(results, key=lambda result: result["error"])
    index = max(range(8), key=lambda k: abs(worst["spacings"][k] - IDEAL_PS))
    common.report("spacing_error_ps", worst["error"])
    common.report("spacing_error_seed", worst["seed"])
    common.report("spacing_error_from_phase", index)
    lowest = min(((result["duties"][k][0], result["seed"], k) for result in results for k in range(8)))
    highest = max(((result["duties"][k][1], result["seed"], k) for result in results for k in range(8)))
    common.report("duty_min_pct", lowest[0])
    common.report("duty_min_seed", lowest[1])
    common.report("duty_min_phase", lowest[2])
    common.report("duty_max_pct", highest[0])
    common.report("duty_max_seed", highest[1])
    common.report("duty_max_phase", highest[2])

    # R5's budget: the random part of each crossing and each spacing, the seeds' mean taken out. Only seeds on
    # the nominal band count, since another band brings its own systematic spacing.
    same = [result for result in results if result["band"] == band]
    common.report("sigma_seeds", len(same))
    if len(same) < 2:
        common.withhold("spacing_sigma_ps, crossing_sigma_ps, spacing_systematic_ps",
                        f"{len(same)} seeds stayed on the nominal band")
    else:
        mean_spacing = [statistics.fmean(result["spacings"][k] for result in same) for k in range(8)]
        spacing_spread = [result["spacings"][k] - mean_spacing[k] for result in same for k in range(8)]
        positions = []
        for result in same:
            place = [sum(result["spacings"][:k]) - k * IDEAL_PS for k in range(8)]
            centre = statistics.fmean(place)
            positions.append([p - centre for p in place])
        mean_position = [statistics.fmean(position[k] for position in positions) for k in range(8)]
        crossing_spread = [position[k] - mean_position[k] for position in positions for k in range(8)]
        common.report("spacing_sigma_ps", math.sqrt(statistics.fmean(d * d for d in spacing_spread)))
        common.report("crossing_sigma_ps", math.sqrt(statistics.fmean(d * d for d in crossing_spread)))
        common.report("spacing_systematic_ps", max(abs(m - IDEAL_PS) for m in mean_spacing))
    common.report("retune_runs_max", max(result["runs"] for result in results))
    common.report("retune_runs_total", sum(result["all_runs"] for result in results))
    common.report("seeds_on_next_band", sum(result["band"] != band for result in results))
    common.report("offset_sigma_one_fin_mv", 1e3 * statistics.fmean(result["offset_sigma"] for result in results))
