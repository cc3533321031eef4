"""Benches loop and wholeloop: the Octaphase loop at N = 16, started in a defined state.

loop (CI) is the two-run substitute: the settling run with the oscillator and dividers behavioural, fitted to
the oscillator bench at this corner, then ten reference cycles of the whole core on transistors, started in
lock. wholeloop runs the whole core on transistors from the preset until it holds lock.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import threading

import common
import osc
from calibration import N, RATIO, TREF, VHI, VLO, VMID, calibrate

LEVEL_SHARE = 0.5         # crossings at half the supply

HOLD = 24e-9              # cp_en low, preset closed, mux on vmid
FIRST_REF = 8e-9          # the divider has run for two cycles before the first reference edge
REF_RISE = 20e-12         # the reference's rise and fall
START_ERROR = -100e-12    # fb ahead of ref when cp_en rises, so the detector sees dn pulses from any start
# One length at every corner: a band 1% off 4 GHz leaves a 600 ns overdamped tail, and at ss a 400 ns run
# made first and then again at 700 ns put two of the bench's longest runs in a row
SETTLE_BEHAVIOURAL = (700e-9,)
# The settling run's reltol, and the one it is run again at where its step collapses: at 5e-4 the step
# collapsed at ff and -40 C where an fb edge met a detector reset (124.7 ns), and at 1e-4 that deck ran through
# for about a third more processor time, so only a run that stops pays for it.
SETTLE_RELTOL = (5e-4, 1e-4)
SETTLE_MINUTES = 60       # the ss run takes about 20 minutes of one core, and a loaded machine must not time it out
SETTLED_MARGIN = 10       # cycles after settling, besides the LOCK_CYCLES that the lock error is taken over
SETTLE_WHOLE = 700e-9        # as the settling run: a band 1% off 4 GHz leaves a 600 ns overdamped tail
LOCK_CYCLES = 20
SETTLED_PS = 5.0          # settling ends when the error stays this close to its final mean

HOLD_IN_LOCK = 16e-9      # transistor run: pump off while the ring and divider start
WARM_CYCLES = 3           # pump running in lock before the phase step, past its start-up charge
START_CYCLES = 2          # comparisons after cp_en rises whose filter charge is the pump's start-up charge
STEP_SHIFT = 25e-12       # the reference is delayed this much at the step, so fb leads by as much more
CYCLES_AFTER_STEP = 10    # the specification's substitute: ten reference cycles on transistors after the step
LOCKED_CYCLES = 10        # the last cycles of the transistor run, which must hold lock for spur and power
LOCK_BAND = 5e-12         # in lock: every error of the window within this of the window's mean
CORRECTION_THRESHOLD = 5e-12
FIT_WINDOW = (8e-9, 24e-9)  # open transistor run: core frequency against the fitted oscillator
BIAS_LIMIT = 10e-3        # biases before cp_en rises, against their operating point
BIAS_NODES = {"vbp": "xcontrol.xpump.vbp", "bp": "xcontrol.xmux.bp", "vpreset": "xcontrol.vpreset",
              "vctrl": "xcontrol.vctrl", "mid": "xcontrol.xfilter.mid"}
BIAS_LEAD = 0.2e-9        # biases are read this long before the cp_en step
CORE_NODES = {"iref": "iref", "vtune": "xcore.vtune"}   # control-path nodes outside xcontrol, as named in the core
STATE_RELEASE = 3e-9      # the control path is held at its operating point until then

IN_LOCK_MINUTES = 100     # the transistor run, on a machine that CI's other benches load
HINT_TRIM = 7             # a trim whose control points solve at ss, the first guess for one that fails
WHOLE_MINUTES = 300       # the whole loop's 700 ns closed run takes two hours or more of one core
STEP_TRANSISTOR = 5e-12   # 50 steps a ring cycle
STEP_BEHAVIOURAL = 10e-12

FILTER_MIDDLE = "xcontrol.xfilter.mid"


def clock_iref_load():
    """The converter's iref input, which the control path's decks load with a copy of the converter's own iref
    diode, read from its cell, since the clock path is not in them."""
    for line in (common.ROOT / "circuits" / "converter.sp").read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0] == "Nref":
            return [" ".join(["Nclockload", "irefclock", "irefclock", "0", "0", *fields[5:]])]
    raise common.BenchError("converter.sp has no Nref diode")


# The converter's iref input, loaded with the converter's own diode
CLOCK_IREF_LOAD = clock_iref_load()


def filter_capacitors():
    """C1 and C2 of the loop filter in farads at cscale = 1, read from its cell."""
    text = (common.ROOT / "circuits" / "loop_filter.sp").read_text()
    found = dict(re.findall(r"(?m)^(C[12]) \S+ \S+ \{([0-9.]+)p\*cscale\}", text))
    if set(found) != {"C1", "C2"}:
        raise common.BenchError("circuits/loop_filter.sp holds no C1 and C2 of the form {Np*cscale}")
    return float(found["C1"]) * 1e-12, float(found["C2"]) * 1e-12


def charge_lines(corner, prefix):
    """The filter's charge, C1 v(mid) + C2 v(vctrl), as a vector: its change over a cycle is the pump's net charge,
    free of the ripple that the proportional path puts on vctrl."""
    first, second = filter_capacitors()
    scale = corner["cscale"]
    return [f"let filter_charge = {first * scale:.6e}*v({prefix}{FILTER_MIDDLE}) + "
            f"{second * scale:.6e}*v({prefix}xcontrol.vctrl)"]


# Each block's supply current, through a 0 V source from vdd, for the power table
SUPPLY_GROUPS = {
    "pll_clock": (("xconverter", "converter"), ("nband", "complements"), ("nrange", "complements"),
                  ("xring", "ring"), ("xd2s", "d2s"), ("xbuffer", "buffers"), ("ndummy", "buffers"),
                  ("xdiv2", "divider"), ("xcounter", "divider")),
    "pll_core": (("xcontrol", "control"), ("xclock", "")),   # the clock path splits its own supply
}
SUPPLY_BLOCKS = {group: "xcore.xclock." for _, group in SUPPLY_GROUPS["pll_clock"]}
SUPPLY_BLOCKS.update(control="xcore.", lanes="")   # where each block's supply source sits in the deck
SUPPLY_PROBES = {group: f"i(v.{path}vsupply_{group})" if path else f"i(vsupply_{group})"
                 for group, path in SUPPLY_BLOCKS.items()}
SUPPLY_NODES = [f"{path}vdd_{group}" for group, path in SUPPLY_BLOCKS.items()]


def split_supplies(cell):
    """A copy of a level above in the bench's folder, the same circuit but with each group of the cell's instances on
    a supply node of its own, fed from vdd through a 0 V source vsupply_GROUP whose current reads as the supply's
    does. Other cells in the file are copied as they are."""
    joined = []
    for line in (common.ROOT / "circuits" / f"{cell}.sp").read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    groups = SUPPLY_GROUPS[cell]
    used = set()
    lines = []
    inside = False
    for line in joined:
        words = line.split("$")[0].split()
        name = words[0].lower() if words else ""
        if name == ".subckt":
            inside = words[1] == cell
        if name.startswith(".ends") and inside:
            lines += [f"vsupply_{group} vdd_{group} vdd 0" for group in sorted(used)]
            inside = False
        if not inside or not words or name[0] not in "xn":
            lines.append(line)
            continue
        group = next((group for prefix, group in groups if name.startswith(prefix)), None)
        nodes = slice(1, len(words) - 1) if name[0] == "x" else slice(1, 5)
        if "vdd" not in words[nodes]:
            lines.append(line)
            continue
        if group is None:
            raise common.BenchError(f"{cell}.sp: {words[0]} is on vdd but in no supply group of the power table")
        if not group:
            lines.append(line)
            continue
        used.add(group)
        words[nodes] = [f"vdd_{group}" if word == "vdd" else word for word in words[nodes]]
        lines.append(" ".join(words))
    # written under a name of this thread's own and then renamed, since a run may be reading the last copy
    path = common.workdir() / f"{cell}_supplies.sp"
    partial = path.with_name(f"{path.name}.{threading.get_ident()}")
    partial.write_text(f"* {cell} with its blocks on supplies of their own, written from circuits/{cell}.sp by the "
                       "loop bench\n" + "\n".join(lines) + "\n")
    os.replace(partial, path)
    return path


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


def reference_source(ref_delay, step, stop, vdd):
    """The reference as REF_RISE edges every TREF from ref_delay; step = (time, shift) delays every edge from
    that time on by shift, a phase step."""
    rise = f"{REF_RISE * 1e12:.0f}p"
    if step is None:
        return f"vref refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} {rise} {rise} {TREF / 2 - REF_RISE:.6e} {TREF:.6e})"
    points = [(0.0, 0.0)]
    edge = ref_delay
    while edge < stop:
        start = edge + (step[1] if edge >= step[0] else 0.0)
        points += [(start, 0.0), (start + REF_RISE, vdd), (start + TREF / 2, vdd), (start + TREF / 2 + REF_RISE, 0.0)]
        edge += TREF
    return "vref refsource 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def bench_head(title, ref_delay, step=None, stop=None, vdd=None, split=False):
    """Supplies, the reference through 50 ohm with 20 ps edges, and iref = 20 uA / rscale with 1 Mohm. split
    includes the levels above with each block on a supply of its own."""
    levels = [f".include {split_supplies(cell)}\n" if split else common.include(cell)
              for cell in ("pll_clock", "pll_core")]
    return [common.deck_head(title), common.include("ring"), *levels,
            f".include {common.ROOT / 'benches' / 'drivers.sp'}",
            "vdd vdd 0 {vdd}", "vdrive vdrive 0 {vdd}",
            reference_source(ref_delay, step, stop, vdd), "rref refsource ref 50",
            "iref iref 0 {20u/rscale}", "rirefshunt iref 0 1meg"]


def run_lines(stop, step, probes, measures=(), tight=False, reltol=SETTLE_RELTOL[0]):
    """Every run starts from the .ic set of its deck (uic), which holds the supplies and the control path's
    operating point, because the whole core's operating point does not converge and the control path's own
    does not at ff either, with the detector and the behavioural oscillator attached."""
    # The settling run's time step collapsed at some detector resets at the default tolerances, so it runs
    # tighter, and with gear, since at ss and -40 C trap at those tolerances crawled at femtosecond steps from
    # the preset's release on. The transistor runs keep the defaults, which cost a third of the time.
    # Fifteen digits keep the time column increasing where the step still collapses (at ss and -40 C the
    # settling run's steps came 1e-17 s apart, which ten digits wrote as equal times).
    # abstol is 10 pA, a quarter of the pump's smallest leakage (37 pA at ss and -40 C): with the default 1 pA
    # Newton took 7.3 iterations a time point at -40 C against 3.2 at 25 C, and the run cost three times as much.
    # reltol is 5e-4, and a run whose step collapses is run again at SETTLE_RELTOL's second value (settling_run).
    options = f" method=gear reltol={reltol:g} chgtol=1e-16 abstol=1e-11" if tight else " method=trap"
    return [f".options{options}", f".tran {step:.3e} {stop:.6e} 0 {step:.3e} uic", ".control",
            "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "run", *measures,
            f"wrdata loop.txt {' '.join(probes)}",
            ".endc", ".end"]


def core_lines(split=False):
    """The whole core with four lane samplers on every phase; the 5 fF route is inside phase_buffer. split puts the
    samplers on a supply of their own."""
    phases = " ".join(f"ph{k}" for k in range(8))
    lanes = "vdd_lanes" if split else "vdd"
    lines = [f"xcore ref iref {phases} fb div2 band0 band1 band2 band3 range0 range1 range2 trim0 trim1 trim2 trim3 "
             "trim4 ratio0 ratio1 sel0 sel1 cp_en preset vdd 0 pll_core", "cdiv2load div2 0 2f"]
    if split:
        lines.append("vsupply_lanes vdd_lanes vdd 0")
    for k in range(8):
        lines += [f"xlane{k}_{lane} ph{k} {lanes} 0 sampler_load" for lane in range(4)]
    return lines


def preset_start(corner, code, band, trim, pump_on):
    """R7 start: preset closed and vmid on the mux until HOLD, then the pump takes over."""
    static = bits("band", band, 4) + bits("range", code, osc.RANGE_BITS) + bits("trim", trim, 5) + \
        bits("ratio", RATIO, 2)
    stepped = {"cp_en": (0, 1 if pump_on else 0), "preset": (1, 0), "sel0": (0, 0), "sel1": (1, 0)}
    return drive(corner, static, stepped, HOLD)


def behavioural_deck(corner, code, band, trim, fit, state, ref_delay, pump_on, stop, reltol):
    lines = bench_head("Octaphase loop, settling run with the oscillator and dividers behavioural", ref_delay)
    lines.append(f".include {common.ROOT / 'benches' / 'behavioural' / 'oscillator.sp'}")
    lines += preset_start(corner, code, band, trim, pump_on)
    lines += ["xcontrol ref fb iref trim0 trim1 trim2 trim3 trim4 sel0 sel1 cp_en preset vtune irefclock vdd 0 "
              "pll_control", "cvtuneload vtune 0 {5f*cscale*wire}", *CLOCK_IREF_LOAD,
              f"xoscillator vtune fb vdd 0 behavioural_oscillator fmid={fit['fmid']:.6e} slope={fit['slope']:.6e} "
              f"curve={fit['curve']:.6e} vmid={VMID} n={N} flock={N / TREF:.6e}",
              f".ic v(vdd)={corner['vdd']} v(vdrive)={corner['vdd']} v(xoscillator.deviation)=0"]
    lines += [f".ic v({node})={value:.6f}" for node, value in sorted(state.items())]
    measures = bias_measures("", HOLD - BIAS_LEAD) + [
        f"meas tran vctrl_end avg v(xcontrol.vctrl) from={stop - TREF:.6e} to={stop:.6e}",
        "echo vctrl_end = $&vctrl_end"]
    lines += run_lines(stop, STEP_BEHAVIOURAL, ["v(ref)", "v(fb)", "v(xcontrol.vctrl)"], measures, tight=True,
                       reltol=reltol)
    return "\n".join(lines) + "\n"


def start_state(corner, state):
    """A complete and consistent start for a cold transistor core: supplies, the control path at its operating
    point, and a kick on the ring."""
    vdd = corner["vdd"]
    # irefclock is the converter's input, which converter_hold sets
    state = {node: value for node, value in state.items() if node != "irefclock"}
    lines = [f".ic v(vdd)={vdd} v(vdrive)={vdd} v(xcore.xclock.r0)=0 v(xcore.xclock.r4)={vdd}"]
    for node, value in sorted(state.items()):
        lines.append(f".ic v({CORE_NODES.get(node, 'xcore.' + node)})={value:.6f}")

    # Under uic the BSIM-CMG devices take their starting charges from 0 V, not from the .ic values, so every
    # node that only device capacitance holds jumps at the first step. The pump's open stack nodes then refill
    # from vctrl and take 15 fC out of the filter. Ideal switches hold each node of the state until
    # STATE_RELEASE, so the run starts from the operating point itself.
    lines += [f"vstate_release state_release 0 pwl(0 1 {STATE_RELEASE:.4e} 1 {STATE_RELEASE + 10e-12:.4e} 0)",
              ".model state_hold sw vt=0.5 vh=0 ron=10 roff=1e15"]
    for index, (node, value) in enumerate(sorted(state.items())):
        lines += [f"vhold{index} hold{index} 0 {value:.6f}",
                  f"shold{index} hold{index} {CORE_NODES.get(node, 'xcore.' + node)} state_release 0 state_hold"]
    return lines


def whole_deck(corner, code, band, trim, state, converter, ref_delay, pump_on, stop):
    lines = bench_head("Octaphase loop, whole core on transistors from the preset", ref_delay)
    lines += preset_start(corner, code, band, trim, pump_on)
    lines += core_lines()
    lines += start_state(corner, state)
    lines += osc.converter_hold(converter, "xcore.xclock.", "converter", "xcore.irefclock")
    lines += run_lines(stop, STEP_TRANSISTOR, ["v(ref)", "v(fb)", "v(ph0)", "v(xcore.xcontrol.vctrl)", "i(vdd)"],
                       bias_measures("xcore.", HOLD - BIAS_LEAD))
    return "\n".join(lines) + "\n"


def control_state(corner, trim, static, filter_voltages, name, nodeset=None):
    """Every node of the control path at its operating point with the given control bits, for the transistor
    runs, which start from it because the whole core's operating point does not converge.

    filter_voltages holds vctrl and the filter's middle node while the point is solved; None leaves them free.
    Whether a point converges depends on the solver's first guess, and no one guess serves every corner and
    trim. At ss and -40 C a trim with the pump's 8-unit leg on (8 and 10) found no point where trim 7 did, and
    trim 7's solution as the first guess then solved it; the preset at trim 13 found none from the enabled
    pump's solution or from trim 7's, and solved with no guess. So a point that fails is solved again with no
    guess, and then from HINT_TRIM's solution."""
    try:
        return solved_state(corner, trim, static, filter_voltages, name, nodeset)
    except common.BenchError as error:
        print(f"{name} at trim {trim}: {error}", file=sys.stderr, flush=True)
    if nodeset:
        try:
            return solved_state(corner, trim, static, filter_voltages, f"{name}_unguessed", None)
        except common.BenchError as error:
            print(f"{name} at trim {trim} with no first guess: {error}", file=sys.stderr, flush=True)
    if trim == HINT_TRIM:
        raise common.BenchError(f"the control path's operating point {name} did not converge at trim {trim}")
    print(f"{name} at trim {trim} solved from trim {HINT_TRIM}'s", file=sys.stderr, flush=True)
    hint = control_state(corner, HINT_TRIM, static, filter_voltages, f"{name}_trim{HINT_TRIM}", nodeset)
    return solved_state(corner, trim, static, filter_voltages, name, {**(nodeset or {}), **hint})


def solved_state(corner, trim, static, filter_voltages, name, nodeset):
    """One solve of control_state's point, with nodeset as the solver's first guess."""
    lines = bench_head(f"Octaphase loop, control path operating point, {name}", 1e-6)
    lines += drive(corner, bits("trim", trim, 5) + static, {}, 0)
    lines += ["vfb fb 0 0",
              "xcontrol ref fb iref trim0 trim1 trim2 trim3 trim4 sel0 sel1 cp_en preset vtune irefclock vdd 0 "
              "pll_control", "cvtuneload vtune 0 {5f*cscale*wire}", *CLOCK_IREF_LOAD]
    if filter_voltages:
        vctrl, middle = filter_voltages
        lines.append(f".ic v(xcontrol.vctrl)={vctrl:.6f} v({FILTER_MIDDLE})={middle:.6f}")
    for node, value in sorted((nodeset or {}).items()):
        lines.append(f".nodeset v({node})={value:.6f}")
    lines += [".options method=trap reltol=5e-4 chgtol=1e-16", ".tran 1p 2p", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {name}.txt all", ".endc", ".end"]
    common.ngspice("\n".join(lines) + "\n", name)
    rows = (common.workdir() / f"{name}.txt").read_text().splitlines()
    state = {node: float(value) for node, value in zip(rows[0].split(), rows[1].split())
             if (node.startswith("xcontrol.") or node in CORE_NODES or node == "irefclock") and "#" not in node}
    missing = [node for node in ("xcontrol.vctrl", *BIAS_NODES.values()) if node not in state]
    if missing:
        raise common.BenchError(f"the control path's operating point {name} wrote no {', '.join(missing)}")
    return state


def preset_bits(pump=0):
    return [("cp_en", pump), ("preset", 1), ("sel0", 0), ("sel1", 1)]


def preset_state(corner, trim):
    """The control path with the preset closed and the pump held off. With every pump switch open its stack
    nodes hang on leakage, and at -40 C the solver finds no operating point from scratch, so it starts from the
    solution with the pump enabled, whose switches are open as well but whose nodes are easier to reach."""
    hint = control_state(corner, trim, preset_bits(1), None, "state_preset_hint")
    return control_state(corner, trim, preset_bits(), None, "state_preset", nodeset=hint)


def locked_state(corner, trim, point, preset, name):
    """The control path in lock with the pump held off and vctrl and the filter's middle node at point. The
    converter's iref input comes from the preset's solution as the solver's first guess, without which the point
    does not converge at ss and -40 C."""
    return control_state(corner, trim, locked_bits(), (point, point), name, nodeset={"irefclock": preset["irefclock"]})


def locked_bits():
    return [("cp_en", 0), ("preset", 0), ("sel0", 0), ("sel1", 0)]


def bias_measures(prefix, at):
    """Deck lines that print each bias just before cp_en rises."""
    lines = []
    for short, node in BIAS_NODES.items():
        lines += [f"meas tran bias_{short} find v({prefix}{node}) at={at:.6e}", f"echo bias_{short} = $&bias_{short}"]
    return lines


def check_biases(log, state, run):
    """The largest departure of a bias from its operating point before cp_en rose, in volts; over the limit
    fails."""
    found = common.values(log)
    errors = {}
    for short, node in BIAS_NODES.items():
        if f"bias_{short}" not in found:
            raise common.BenchError(f"run {run} printed no value of {node} before cp_en rose")
        errors[short] = abs(found[f"bias_{short}"] - state[node])
    worst = max(errors, key=errors.get)
    if errors[worst] > BIAS_LIMIT:
        raise common.BenchError(f"in run {run} {BIAS_NODES[worst]} was {errors[worst] * 1e3:.1f} mV from its operating "
                                f"point when cp_en rose, so the run did not start settled")
    return errors[worst]


def in_lock_deck(corner, code, band, trim, state, converter, ref_delay, pump_on, stop, step=None):
    """The whole core started in lock; step = (time, shift) delays the reference from that time on, and a shift of
    0 gives the same source without the step."""
    lines = bench_head("Octaphase loop, whole core on transistors started in lock", ref_delay, step, stop,
                       corner["vdd"], split=True)
    static = bits("band", band, 4) + bits("range", code, osc.RANGE_BITS) + bits("trim", trim, 5) + \
        bits("ratio", RATIO, 2) + [("preset", 0), ("sel0", 0), ("sel1", 0)]
    lines += drive(corner, static, {"cp_en": (0, 1 if pump_on else 0)}, HOLD_IN_LOCK)
    lines += core_lines(split=True)
    lines += start_state(corner, state)
    # Under uic a node without an .ic starts at 0 V, and so would every capacitor to a block's own supply
    lines.append(".ic " + " ".join(f"v({node})={corner['vdd']}" for node in SUPPLY_NODES))
    lines += osc.converter_hold(converter, "xcore.xclock.", "converter", "xcore.irefclock")
    lines += run_lines(stop, STEP_TRANSISTOR,
                       ["v(ref)", "v(fb)", "v(ph0)", "v(xcore.xcontrol.vctrl)", f"v(xcore.{FILTER_MIDDLE})",
                        "filter_charge", "i(vdd)", *SUPPLY_PROBES.values()],
                       bias_measures("xcore.", HOLD_IN_LOCK - BIAS_LEAD) + charge_lines(corner, "xcore."))
    return "\n".join(lines) + "\n"


# Runs

def fb_edge_after(path, name, time, level):
    """First rising fb edge after time, from an open-loop run's waveform."""
    text = common.measure("crossings", path, "--signal", "v(fb)", "--level", level, "--edge", "rise")
    edges = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("crossing")]
    later = [edge for edge in edges if edge > time]
    if not later:
        raise common.BenchError(f"open-loop run {name} shows no fb edge after {time * 1e9:.1f} ns")
    return later[0]


def reference_delay(fb_edge, error):
    """Delay of the reference source that puts a ref edge at fb_edge - error, no earlier than FIRST_REF. A ref
    edge is where the reference crosses half the supply, as the detector and the error measurement see it, half
    way up its REF_RISE edge: aligning the edge's start there read every error about 10 ps more negative."""
    edge = fb_edge - error
    return FIRST_REF + (edge - REF_RISE / 2 - FIRST_REF) % TREF, edge


def open_run(make_deck, name, hold, error, level):
    """The deck with the pump off, in its own folder, up to two cycles after hold, to find the fb edge after hold.
    Returns its waveform, the reference delay that puts a ref edge error before that fb edge, and that edge."""
    common.ngspice(make_deck(FIRST_REF, False, hold + 2 * TREF, None), f"{name}_open", 60, name)
    opened = common.workdir() / f"{name}_open.txt"
    (common.workdir() / name / "loop.txt").replace(opened)
    fb_edge = fb_edge_after(opened, f"{name}_open", hold + TREF / 2, level)
    delay, ref_edge = reference_delay(fb_edge, error)
    return opened, delay, ref_edge


def open_then_closed(make_deck, name, hold, error, stop, level, minutes=60):
    """An open run finds the fb edge after hold; the closed run is the same deck with the pump on. Both run in
    their own folder, so other runs can go alongside. Returns the waveforms of both runs, the reference edge at
    which cp_en's first comparison falls, and the closed run's log."""
    opened, delay, ref_edge = open_run(make_deck, name, hold, error, level)
    log = common.ngspice(make_deck(delay, True, stop(ref_edge) if callable(stop) else stop, ref_edge), name, minutes,
                         name)
    closed = common.workdir() / f"{name}.txt"
    (common.workdir() / name / "loop.txt").replace(closed)
    return opened, closed, ref_edge, log


def error_table(path, level):
    table = common.measure("phase-error", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", level, "--table")
    return [tuple(map(float, line.split())) for line in table.splitlines() if line.strip()]


def settled_after(path, hold, ref_edge, level):
    """The phase-error figures at ref_edge and over the last cycles, the error table, and the time after hold from
    which the error stays within SETTLED_PS of its final mean."""
    figures = common.values(common.measure("phase-error", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", level,
                                           "--last", LOCK_CYCLES, "--at", ref_edge))
    rows = error_table(path, level)
    final = figures["mean_error_ps"]
    late = [t for t, error in rows if t > hold and abs(error * 1e12 - final) > SETTLED_PS]
    return figures, rows, (max(late) if late else hold) - hold


def settling(path, hold, ref_edge, level):
    """The error at the first comparison with the pump on, the lock error over the last cycles and the settling
    time. The lock error is returned, not printed, because it stands only where the transistor run agrees."""
    figures, rows, settle = settled_after(path, hold, ref_edge, level)
    common.report("start_error_ps", figures["error_at_ps"])
    common.report("mean_error_ps", figures["mean_error_ps"])
    common.report("settle_ns", settle * 1e9)
    return figures, rows


def report_calibration(code, band, trim, difference, fit):
    common.report("range", code)
    common.report("band", band)
    common.report("trim", trim)
    common.report("gain_count", difference)
    common.report("band_vmid_ghz", fit["fmid"] / 1e9, 6)
    common.report("kv_fit_ghz_per_v", fit["slope"] / 1e9)


def core_frequency(path, level, window=FIT_WINDOW):
    """The transistor core's frequency with the pump off, over a window of a run: FIT_WINDOW of an open run, or
    the hold of a run in lock."""
    return common.values(common.measure("frequency", path, "--signal", "v(ph0)", "--level", level,
                                        "--from", window[0], "--to", window[1]))["frequency_hz"]


def fitted_frequency(fit, vtune):
    offset = vtune - VMID
    return fit["fmid"] + fit["slope"] * offset + fit["curve"] * offset * offset


def locked_window(rows, start, cycles):
    """The last cycles of an error table after start, if every error lies within LOCK_BAND of their mean."""
    after = [(t, error) for t, error in rows if t >= start]
    if len(after) < cycles:
        return None
    window = after[-cycles:]
    mean = sum(error for _, error in window) / cycles
    if any(abs(error - mean) > LOCK_BAND for _, error in window):
        return None
    return window


def lock_vtune(fit):
    """vtune at which the fitted oscillator runs at N times the reference, the root nearest vmid."""
    target = N / TREF
    a, b, c = fit["curve"], fit["slope"], fit["fmid"] - target
    if abs(a) * (VHI - VLO) < 1e-6 * abs(b):
        return VMID - c / b
    root = math.sqrt(max(b * b - 4 * a * c, 0.0))
    offsets = ((-b + root) / (2 * a), (-b - root) / (2 * a))
    return VMID + min(offsets, key=abs)


def run():
    corner = common.corner()
    level = corner["vdd"] * LEVEL_SHARE
    code, band, trim, difference, fit, points = calibrate()
    report_calibration(code, band, trim, difference, fit)

    # The settling run (oscillator and dividers behavioural) and the transistor runs go at once. The transistor
    # runs start in lock at the fitted oscillator's lock point, with vctrl and the filter's middle node where it
    # runs at 4 GHz and no phase error, and print their own static offset. After WARM_CYCLES with the pump
    # running, the reference steps back by STEP_SHIFT, and the correction and the lock figures come from the
    # response to that step. The first cycles after cp_en rises carry the charge that the pump's idle stack
    # nodes give up, so they are no test of the loop's sign.
    preset = preset_state(corner, trim)
    lock_point = lock_vtune(fit)
    common.report("vctrl_locked_v", lock_point)
    locked = locked_state(corner, trim, lock_point, preset, "state_locked")
    converter = osc.converter_state([lock_point], corner["vdd"], "state_converter", code)[lock_point]

    stopped_minutes = []      # processor minutes of settling runs whose step collapsed, and were run again

    def settling_run():
        for reltol in SETTLE_RELTOL:
            try:
                for length in SETTLE_BEHAVIOURAL:
                    result = open_then_closed(
                        lambda delay, pump, end, _: behavioural_deck(corner, code, band, trim, fit, preset, delay,
                                                                     pump, end, reltol),
                        "settling", HOLD, START_ERROR, HOLD + length, level, SETTLE_MINUTES)
                    _, _, settle = settled_after(result[1], HOLD, result[2], level)
                    if settle + (LOCK_CYCLES + SETTLED_MARGIN) * TREF <= length:
                        break
                return result, reltol
            except common.BenchError as error:
                if "Timestep too small" not in str(error) or reltol == SETTLE_RELTOL[-1]:
                    raise
                stopped_minutes.append(sum(common.RUN_MINUTES.get((str(common.workdir() / "settling"), name), 0.0)
                                           for name in ("settling_open", "settling")))

    def step_edge(first):
        return first + WARM_CYCLES * TREF

    def in_lock_stop(first):
        return step_edge(first) + (CYCLES_AFTER_STEP + 0.5) * TREF

    # the model's parameters for the phase step, measured at this band while the transistor runs go on; the
    # ring's curve is the calibration's own three points
    parameters = common.workdir() / "step_params.txt"
    import model
    background = concurrent.futures.ThreadPoolExecutor(max_workers=2)
    measured = background.submit(model.step_parameters, corner, code, band, trim,
                                 {vtune: points[(code, band, vtune)] for vtune in (VLO, VMID, VHI)}, parameters)
    settled = background.submit(settling_run)

    # The core's own frequency with the pump off, at the fit's lock point: the fit's residual there, over Kv,
    # moves the start, so the transistor ring starts at N times the reference. The fb edge of that start comes
    # from the open run's own edge, and the run with the step and the run without it start together from the
    # same state; their difference is the transistors' step response.
    folder = common.workdir()
    target = N / TREF
    fitted, _, fit_edge = open_run(lambda delay, pump, end, _: in_lock_deck(corner, code, band, trim, locked,
                                                                            converter, delay, pump, end),
                                   "fit", HOLD_IN_LOCK, 0.0, level)
    core = core_frequency(fitted, level)
    expected = fitted_frequency(fit, locked["vtune"])
    common.report("core_open_ghz", core / 1e9, 6)
    common.report("fit_offset_pct", 100 * (core - expected) / expected)
    common.report("fit_error_pct", 100 * abs(core - expected) / expected)
    kv = fit["slope"] + 2 * fit["curve"] * (locked["vtune"] - VMID)
    start_point = lock_point - (core - target) / kv
    common.report("vctrl_start_v", start_point)
    locked = locked_state(corner, trim, start_point, preset, "state_start")
    converter = osc.converter_state([locked["vtune"]], corner["vdd"], "state_converter_start", code)[locked["vtune"]]
    # The ring's phase from its start grows with its frequency, so at N times the reference the fb edge that the
    # open run showed at fit_edge comes core / target as late. In CI's run of 5590e8f, where a second open run
    # from the moved start found it, this put the edge within 0.4, 3.2 and 0.1 ps of that run's (tt, ss, ff);
    # at ss the moved start still ran 0.02% fast. The in-lock runs print the error at that edge
    # (in_lock_start_error_ps).
    delay, ref_edge = reference_delay(fit_edge * core / target, 0.0)

    stop = in_lock_stop(ref_edge)
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for name, shift in (("in_lock", STEP_SHIFT), ("in_lock_flat", 0.0)):
            text = in_lock_deck(corner, code, band, trim, locked, converter, delay, True, stop,
                                (step_edge(ref_edge) - TREF / 2, shift))
            runs[name] = pool.submit(common.ngspice, text, name, IN_LOCK_MINUTES, name)
        logs = {name: future.result() for name, future in runs.items()}
    paths = {}
    bias_errors = []
    for name in runs:
        paths[name] = folder / f"{name}.txt"
        (folder / name / "loop.txt").replace(paths[name])
        bias_errors.append(check_biases(logs[name], locked, name))
    path, flat = paths["in_lock"], paths["in_lock_flat"]
    stepped = step_edge(ref_edge) + STEP_SHIFT
    common.report("transistor_core_minutes", sum(common.run_minutes(name, folder) for name, folder in (
        ("fit_open", "fit"), ("in_lock", "in_lock"), ("in_lock_flat", "in_lock_flat"))), 3)
    common.report("start_offset_pct", 100 * (core_frequency(flat, level, (FIT_WINDOW[0], HOLD_IN_LOCK)) - target) /
                  target)

    # the settling run's figures
    (_, settling_path, settling_edge, settling_log), settling_reltol = settled.result()
    common.report("settling_reltol", settling_reltol)
    common.report("settling_core_minutes", common.run_minutes("settling_open", "settling") +
                  common.run_minutes("settling", "settling") + sum(stopped_minutes), 3)
    bias_errors.append(check_biases(settling_log, preset, "settling"))
    common.report("bias_error_mv", max(bias_errors) * 1e3)
    lock, _ = settling(settling_path, HOLD, settling_edge, level)
    ends = common.values(settling_log)
    if "vctrl_end" not in ends:
        raise common.BenchError("the settling run printed no final filter voltage")
    common.report("vctrl_settled_v", ends["vctrl_end"])

    counts = common.values(common.measure("count", path, "--clock", "v(ph0)", "--divided", "v(fb)", "--level", level,
                                          "--from", HOLD_IN_LOCK, "--to", stop))
    common.report("divide_count_min", counts["count_min"])
    common.report("divide_count_max", counts["count_max"])
    # judged on the step response, the stepped run against the unstepped one, so that a static offset past the
    # threshold does not make the loop's overshoot past it read as a wrong correction
    corrections = common.values(common.measure("correction", path, "--flat", flat, "--ref", "v(ref)", "--fb", "v(fb)",
                                               "--control", "filter_charge", "--level", level, "--threshold",
                                               CORRECTION_THRESHOLD, "--from", stepped - 1.5 * TREF, "--to", stop))
    common.report("corrections_judged", corrections["judged"])
    common.report("corrections_wrong", corrections["wrong"])
    response = common.values(common.measure("phase-error", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", level,
                                            "--last", LOCKED_CYCLES, "--at", ref_edge))
    common.report("in_lock_start_error_ps", response["error_at_ps"])
    after = common.values(common.measure("phase-error", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", level,
                                         "--last", LOCKED_CYCLES, "--at", stepped))
    common.report("step_error_ps", after["error_at_ps"])
    common.report("in_lock_error_ps", after["lock_error_ps"])
    unstepped = common.values(common.measure("phase-error", flat, "--ref", "v(ref)", "--fb", "v(fb)", "--level", level,
                                             "--last", LOCKED_CYCLES, "--at", stepped - STEP_SHIFT))
    common.report("static_offset_ps", unstepped["mean_error_ps"])
    common.report("static_spread_ps", unstepped["lock_error_ps"])
    flat_rows = error_table(flat, level)
    last = [error for _, error in flat_rows[-LOCKED_CYCLES:]]
    common.report("static_drift_ps", (last[-1] - last[0]) * 1e12)

    # the filter charge of the first START_CYCLES comparisons after cp_en rises, started in lock, and the errors
    # over the warm cycles before the step
    start = value_at(flat, "filter_charge", ref_edge - TREF / 2)
    common.report("start_charge_fc", 1e15 * (value_at(flat, "filter_charge", ref_edge + (START_CYCLES - 0.5) * TREF) -
                                            start))
    warm = [error for time, error in flat_rows if ref_edge - TREF / 4 < time < step_edge(ref_edge) - TREF / 4]
    common.report("warm_error_min_ps", min(warm) * 1e12)
    common.report("warm_error_max_ps", max(warm) * 1e12)

    # the loop model's response to the same step, against the transistors'
    measured.result()
    background.shutdown()
    agreement(parameters, path, flat, code, band, trim, stepped, after["error_at_ps"], unstepped["error_at_ps"], stop,
              level)

    # Figures that stand only on a transistor run that counts right, corrects right and holds lock. Where it
    # does not, they are left out with the reason, so their rows fail and stand in signoff/pending.
    if counts["count_min"] != N or counts["count_max"] != N:
        common.withhold("lock_error_ps, spur_dbc, power_mw",
                        f"the transistor core counted {counts['count_min']:.0f} to {counts['count_max']:.0f} ring "
                        f"cycles in an fb period, not {N}")
        return
    if corrections["wrong"] > 0:
        common.withhold("lock_error_ps, spur_dbc, power_mw",
                        f"the transistor core corrected the wrong way in {corrections['wrong']:.0f} of "
                        f"{corrections['judged']:.0f} cycles after the step")
        return
    common.report("lock_error_ps", lock["lock_error_ps"])

    # spur and power from the run without the step, whose last cycles are in lock and not a recovery
    window = locked_window(flat_rows, ref_edge, LOCKED_CYCLES)
    if window is None:
        common.withhold("spur_dbc, power_mw",
                        f"the transistor core without the step did not hold every error of its last {LOCKED_CYCLES} "
                        f"cycles within {LOCK_BAND * 1e12:.0f} ps of their mean")
        return
    report_clock(flat, corner, window[0][0], stop, level, blocks=True)


def value_at(path, signal, time):
    """A waveform's value at a time, by linear interpolation."""
    rows = path.read_text().split("\n")
    column = rows[0].split().index(signal)
    previous = None
    for row in rows[1:]:
        if not row.strip():
            continue
        fields = [float(field) for field in row.split()]
        if fields[0] >= time:
            if previous is None:
                return fields[column]
            share = (time - previous[0]) / (fields[0] - previous[0])
            return previous[column] + share * (fields[column] - previous[column])
        previous = fields
    raise common.BenchError(f"{path.name} ends before {time * 1e9:.2f} ns")


def agreement(parameters, path, flat, code, band, trim, stepped, error_ps, flat_error_ps, stop, level):
    """The transistors' step response, the stepped run's error less the unstepped run's cycle by cycle, against the
    model's, made the same way from the filter voltages and both errors at the step. Prints the rms difference of
    the two responses over the rms of the transistors'."""
    program = common.ROOT / "model" / "build" / "octaphase_model"
    if not program.exists():
        raise common.BenchError(f"{program} is missing; build it with make model")
    before = stepped - 0.3e-9
    vctrl = value_at(path, "v(xcore.xcontrol.vctrl)", before)
    middle = value_at(path, f"v(xcore.{FILTER_MIDDLE})", before)
    start = stepped - STEP_SHIFT - TREF / 2
    stepped_rows = [(t, error) for t, error in error_table(path, level) if start <= t <= stop]
    flat_rows = [(t, error) for t, error in error_table(flat, level) if start <= t <= stop]
    rows = [(t, error - unstepped) for (t, error), (_, unstepped) in zip(stepped_rows, flat_rows)]
    table = common.workdir() / "step_transistor.txt"
    table.write_text("".join(f"{t:.9e} {error:.6e}\n" for t, error in rows))
    done = subprocess.run([str(program), "step", str(parameters), "--band", str(band), "--range", str(code),
                           "--trim", str(trim),
                           "--ratio", str(RATIO), "--vctrl", f"{vctrl:.6f}", "--mid", f"{middle:.6f}",
                           "--error", f"{error_ps:.4f}", "--baseline", f"{flat_error_ps:.4f}", "--table", str(table),
                           "--out", str(common.workdir() / "step_model.txt")],
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=common.workdir())
    figures = common.values(done.stdout)
    if done.returncode != 0 or "agreement_pct" not in figures:
        raise common.BenchError(f"octaphase_model step failed: {done.stderr.strip() or 'no agreement figure'}")
    common.report("agreement_pct", figures["agreement_pct"])
    common.report("agreement_cycles", figures.get("cycles", len(rows)))
    common.report("response_first_ps", rows[0][1] * 1e12)


def report_clock(path, corner, start, stop, level, blocks=False):
    """Spur and supply power of the transistor core, from start to stop; blocks adds the power of each block from
    its own supply, which the in-lock runs give."""
    window = ["--from", start, "--to", stop]
    spur = common.values(common.measure("spur", path, "--signal", "v(ph0)", "--level", level, "--fref", 1 / TREF,
                                        *window))
    power = common.values(common.measure("power", path, "--signal", "i(vdd)", "--vdd", corner["vdd"], *window))
    frequency = common.values(common.measure("frequency", path, "--signal", "v(ph0)", "--level", level, *window))
    common.report("spur_dbc", spur["spur_dbc"])
    common.report("power_mw", power["power_mw"])
    common.report("fout_ghz", frequency["frequency_hz"] / 1e9, 6)
    if not blocks:
        return
    total = 0.0
    for group, probe in SUPPLY_PROBES.items():
        share = common.values(common.measure("power", path, "--signal", probe, "--vdd", corner["vdd"], *window))
        common.report(f"power_{group}_mw", share["power_mw"])
        total += share["power_mw"]
    # the blocks' supplies carry every current of vdd, so their sum must be the whole
    if abs(total - power["power_mw"]) > 1e-3 * abs(power["power_mw"]):
        raise common.BenchError(f"the blocks' supplies add up to {total:.4f} mW, not the core's {power['power_mw']:.4f}")


def run_whole():
    corner = common.corner()
    level = corner["vdd"] * LEVEL_SHARE
    code, band, trim, difference, fit, _ = calibrate()
    report_calibration(code, band, trim, difference, fit)

    stop = HOLD + SETTLE_WHOLE
    preset = preset_state(corner, trim)
    converter = osc.converter_state([VMID], corner["vdd"], "state_converter", code)[VMID]
    _, path, ref_edge, log = open_then_closed(
        lambda delay, pump, end, _: whole_deck(corner, code, band, trim, preset, converter, delay, pump, end), "whole",
        HOLD,
        START_ERROR, stop, level, WHOLE_MINUTES)
    common.report("bias_error_mv", check_biases(log, preset, "whole") * 1e3)
    lock, rows = settling(path, HOLD, ref_edge, level)
    window = locked_window(rows, ref_edge, LOCK_CYCLES)
    if window is None:
        raise common.BenchError(f"the whole loop did not hold every error of its last {LOCK_CYCLES} cycles within "
                                f"{LOCK_BAND * 1e12:.0f} ps of their mean (lock error {lock['lock_error_ps']:.1f} ps)")
    common.report("lock_error_ps", lock["lock_error_ps"])
    report_clock(path, corner, window[0][0], stop, level)
