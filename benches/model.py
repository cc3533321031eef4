"""Bench model: the loop model's parameters from block runs at this corner, then the C++ loop model on them."""
import bisect
import concurrent.futures
import math
import re
import subprocess
import sys
import threading
from pathlib import Path

import calibration
import common
import osc
from calibration import TREF, VHI, VLO, VMID

WORKERS = 4               # one ngspice process a worker
N_RATES = (14, 16, 18)
PUMP_CODES = (0, 1, 2, 4, 8, 16)
NOMINAL_TRIM = 14
MODEL = common.ROOT / "model" / "build" / "octaphase_model"
NOISE = common.ROOT / "benches" / "noise.py"

# pump timing in ns: idle from the operating point, then up alone, then dn alone, each averaged in its window
UP_ON, UP_OFF, UP_WINDOW = 8, 20, (14, 19.9)
DN_ON, DN_WINDOW = 22, (28, 33.9)
PUMP_STOP = 34

# pump through the detector: fb late, then early, by PULSE_ERROR every cycle, charge of each half over the last
# PULSE_MEASURED cycles
PULSE_ERROR = 25e-12
PULSE_CYCLES = 5
PULSE_MEASURED = 2

# mux: preset from PRESET_AT, sel on vmid, then vlo and vhi
PRESET_AT = 2e-9
PRESET_END = 105e-9
TAP_TIMES = {"vmid": 105e-9, "vlo": 125e-9, "vhi": 145e-9}
PRESET_SETTLED = 1e-3     # vctrl against the filter's middle node at the end of the preset

# pfd: ref and fb together every cycle, the last cycles measured
PFD_CYCLES = 4
PFD_FIRST_EDGE = 1e-9
PFD_MEASURED = 2

# converter: a small vtune step with the ring running, fitted on the converter's outputs
POLE_STEP = 0.03
POLE_STEP_AT = 2.5e-9
POLE_EDGE = 10e-12
POLE_STOP = 4.5e-9
POLE_FIT = (0.15, 0.85)   # part of the response that the exponential is fitted on
POLE_LEAST_MV = 1.0
FAST_MARGIN = 2.0         # a node too fast to fit is set aside only this far above the other node's pole


class Parameters(dict):
    """model_params.txt in the making: values in order, and comment lines."""

    def __init__(self):
        super().__init__()
        self.comments = []

    def write(self, path):
        lines = ["# Octaphase loop model parameters, SI units"] + [f"# {text}" for text in self.comments]
        for name, value in self.items():
            values = value if isinstance(value, (list, tuple)) else [value]
            lines.append(f"{name} = " + ", ".join(f"{number:.7g}" for number in values))
        path.write_text("\n".join(lines) + "\n")


# Netlist reading

def subcircuit(name):
    """Lines of one cell in the corner's netlist, continuations joined."""
    lines = []
    inside = False
    for raw in Path(common.env("SIGNOFF_NETLIST")).read_text().splitlines():
        line = raw.strip()
        if not inside:
            inside = bool(re.match(rf"\.subckt\s+{name}\s", line, re.I))
            if inside:
                lines.append(line)
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
        if line.lower().startswith(".ends"):
            return lines
    raise common.BenchError(f"cell {name} is not in {common.env('SIGNOFF_NETLIST')}")


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def element_value(text, corner):
    """A value such as {10k*rscale}: numbers with SPICE suffixes and the corner's params, multiplied."""
    product = 1.0
    for factor in text.strip("{}").split("*"):
        factor = factor.strip().lower()
        if factor in ("rscale", "cscale", "wire"):
            product *= corner[factor]
            continue
        match = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", factor)
        if not match:
            raise common.BenchError(f"cannot read the element value {text}")
        product *= float(match[1]) * SUFFIXES.get(match[2], 1.0)
    return product


def filter_values(corner):
    """R, C1 and C2 of loop_filter: R from vctrl to the middle node, C1 there to ground, C2 on vctrl."""
    elements = [line.split() for line in subcircuit("loop_filter")[1:] if line[:1].lower() in ("r", "c")]
    capacitors = [fields for fields in elements if fields[0][0].lower() == "c" and not fields[0].lower().startswith("cw_")]
    resistors = [fields for fields in elements if fields[0][0].lower() == "r"]
    if len(resistors) != 1 or len(capacitors) != 2:
        raise common.BenchError("loop_filter does not hold one resistor and two capacitors besides its wire loads")
    resistor = resistors[0]
    middle = resistor[2] if resistor[1] == "vctrl" else resistor[1]
    by_node = {fields[1]: element_value(fields[3], corner) for fields in capacitors}
    if set(by_node) != {middle, "vctrl"}:
        raise common.BenchError("loop_filter's capacitors are not on vctrl and the resistor's far node")
    return element_value(resistor[3], corner), by_node[middle], by_node["vctrl"]


def split_pump():
    """charge_pump with the drains of its up half on a port of their own (vctrl_up), so a 0 V source between
    vctrl_up and vctrl reads the up half's current. The circuit is unchanged."""
    lines = subcircuit("charge_pump")
    out = [lines[0].split()[0] + " charge_pump_split " + " ".join(lines[0].split()[2:]).replace(" vctrl ",
                                                                                                 " vctrl vctrl_up ")]
    moved = 0
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0][0].lower() == "n" and len(fields) > 5 and fields[5].lower().startswith("pmos"):
            for terminal in (1, 3):
                if fields[terminal] == "vctrl":
                    fields[terminal] = "vctrl_up"
                    moved += 1
            line = " ".join(fields)
        out.append(line)
    if "vctrl_up" not in out[0] or moved < 6:
        raise common.BenchError(f"charge_pump has {moved} up devices on vctrl, fewer than its six legs")
    return out


# Deck pieces

def supplies_and_iref(used=("irefpump",)):
    """Supplies and iref through the core's bias split. The copies that the deck's blocks leave unused run into
    ground, as in the oscillator benches, since the converter's floating 1024-fin copy left the pump deck without
    an operating point at ss."""
    copies = " ".join(copy if copy in used else "0" for copy in ("irefpump", "irefmux", "irefclock"))
    return [f".include {common.ROOT / 'benches' / 'drivers.sp'}", *osc.bias_split(),
            "vdd vdd 0 {vdd}", "vdrive vdrive 0 {vdd}",
            "iref iref 0 {20u/rscale}", "rirefshunt iref 0 1meg",
            f"xbias iref {copies} vdd 0 bias_split"]


def driven(name, source):
    """A control bit through two kit inverters."""
    return [f"v{name}_set {name}_set 0 {source}", f"x{name}_drive {name}_set {name} vdrive 0 bit_driver"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def step_points(vdd, levels):
    """pwl points for a bit from (time, level) changes with 20 ps edges, starting at level 0 or 1."""
    points = [(0, vdd * levels[0][1])]
    for time, level in levels[1:]:
        points += [(time, points[-1][1]), (time + 20e-12, vdd * level)]
    return points


def control_block(lines):
    return [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end"]


def waveform(path):
    rows = path.read_text().splitlines()
    if not rows:
        raise common.BenchError(f"{path} is empty")
    names = rows[0].split()
    columns = [[] for _ in names]
    for row in rows[1:]:
        fields = row.split()
        if len(fields) == len(names):
            for column, field in zip(columns, fields):
                column.append(float(field))
    return dict(zip(names, columns))


def at(times, values, time):
    index = bisect.bisect_left(times, time)
    if index <= 0 or index >= len(times):
        raise common.BenchError(f"time {time:.3e} s is outside the waveform")
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)


def mean_over(times, values, start, stop, points=200):
    return sum(at(times, values, start + (stop - start) * (k + 0.5) / points) for k in range(points)) / points


def crossings(path, signal, level, edge):
    text = common.measure("crossings", path, "--signal", signal, "--level", level, "--edge", edge)
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("crossing")]


# Control mux and filter: preset from 0 V, then the taps

def measure_mux(corner, filter_rc):
    vdd = corner["vdd"]
    _, c1, c2 = filter_rc
    lines = [common.deck_head(f"Octaphase model bench, preset and taps, {corner['name']}"),
             *supplies_and_iref(("irefmux", "irefclock"))]
    lines += driven("preset", pwl(step_points(vdd, [(0, 0), (PRESET_AT, 1)])))
    lines += driven("sel0", pwl(step_points(vdd, [(0, 0), (110e-9, 1), (150e-9, 0)])))
    lines += driven("sel1", pwl(step_points(vdd, [(0, 1), (110e-9, 0), (130e-9, 1), (150e-9, 0)])))
    lines += ["xmux vctrl sel0 sel1 irefmux vtune vpreset vdd 0 control_mux",
              "xfilter vctrl vpreset preset 0 loop_filter",
              *osc.range_levels(1, vdd),
              "vconverter_en converter_en 0 0",
              "xconverter vtune vcn vcp range0 range1 range2 rangeb0 rangeb1 rangeb2 converter_en irefclock vdd 0 "
              "converter",
              "cvtuneload vtune 0 {5f*cscale*wire}",
              ".ic v(vctrl)=0 v(xfilter.mid)=0", ".tran 10p 160n"]
    lines += control_block(["run", "wrdata mux.txt v(preset) v(vctrl) v(xfilter.mid) v(vpreset) v(vtune)"])
    common.ngspice("\n".join(lines) + "\n", "mux", 10, "mux")
    wave = waveform(common.workdir() / "mux" / "mux.txt")
    times = list(wave.values())[0]

    # time constant of the filter's total charge, from the preset edge to 63% of its final value
    edges = [t for t, before, after in zip(times[1:], wave["v(preset)"], wave["v(preset)"][1:])
             if before < vdd / 2 <= after]
    if not edges:
        raise common.BenchError("the preset bit never rose in the mux run")
    start = edges[0]
    charge = [c1 * middle + c2 * vctrl for middle, vctrl in zip(wave["v(xfilter.mid)"], wave["v(vctrl)"])]
    final = at(times, charge, PRESET_END)
    vctrl_end = at(times, wave["v(vctrl)"], PRESET_END)
    middle_end = at(times, wave["v(xfilter.mid)"], PRESET_END)
    if abs(vctrl_end - middle_end) > PRESET_SETTLED:
        raise common.BenchError(f"the filter had not settled on the preset after {PRESET_END * 1e9:.0f} ns "
                                f"(vctrl {vctrl_end:.4f} V, middle {middle_end:.4f} V)")
    target = (1 - math.exp(-1)) * final
    reached = next((t for t, q in zip(times, charge) if t > start and q >= target), None)
    if reached is None:
        raise common.BenchError("the filter's charge never reached 63% of its final value")

    found = {"preset_tau_s": reached - start, "vpreset_v": final / (c1 + c2)}
    for tap, time in TAP_TIMES.items():
        found[f"{tap}_v"] = mean_over(times, wave["v(vtune)"], time - 2e-9, time)
    return found


# Charge pump: each code up alone and dn alone, then the leakage

def pump_operating_point(corner, vmid, header=None, folder="pump"):
    """The pump deck with vctrl held at vmid, and its operating point at the nominal trim as .nodeset lines, which
    measure_pulses also reads from the folder."""
    vdd = corner["vdd"]
    lines = [common.deck_head(f"Octaphase model bench, charge pump at vmid, {corner['name']}", header),
             *supplies_and_iref(), *split_pump()]
    for bit in range(5):
        lines += driven(f"trim{bit}", "dc 0")
    lines += driven("en", f"dc {vdd}")
    lines += driven("upb", pwl(step_points(vdd, [(0, 1), (UP_ON * 1e-9, 0), (UP_OFF * 1e-9, 1)])))
    lines += driven("dn", pwl(step_points(vdd, [(0, 0), (DN_ON * 1e-9, 1)])))
    # the taps' copy of iref is left open here; it does not load the pump's copy
    lines += ["xpump upb dn trim0 trim1 trim2 trim3 trim4 en irefpump vctrl vctrl_up vdd 0 charge_pump_split",
              "vsplit vctrl_up vctrl 0", f"vctrl vctrl 0 {vmid:.6f}"]

    # Every operating point below starts from the nominal code's, because some codes' own fail at -40 C.
    state = lines + control_block([*trim_alters(vdd, NOMINAL_TRIM), "op", "wrdata pump_state.txt all"])
    common.ngspice("\n".join(state) + "\n", "pump_state", 10, folder)
    rows = (common.workdir() / folder / "pump_state.txt").read_text().splitlines()
    if len(rows) < 2:
        raise common.BenchError("the pump's operating point wrote no node voltages")
    return lines + [f".nodeset v({node})={float(value):.6f}" for node, value in zip(rows[0].split(), rows[1].split())
                    if "#" not in node and node != "time"]


def measure_pump(corner, vmid, codes=PUMP_CODES, header=None, folder="pump"):
    """Up and dn current of each code and of the nominal trim at vmid, and the leakage. header, where given,
    replaces the corner's header file; the runs go in folder."""
    vdd = corner["vdd"]
    lines = pump_operating_point(corner, vmid, header, folder)

    # i(vctrl) is all the pump's current into vctrl, i(vsplit) the up half's
    steps = []
    for code in sorted({*codes, NOMINAL_TRIM}):
        steps += trim_alters(vdd, code)
        steps += [f"tran 1p {PUMP_STOP}n 0 20p",
                  f"meas tran up{code} avg i(vsplit) from={UP_WINDOW[0]}n to={UP_WINDOW[1]}n",
                  f"meas tran upall{code} avg i(vctrl) from={UP_WINDOW[0]}n to={UP_WINDOW[1]}n",
                  f"meas tran dnup{code} avg i(vsplit) from={DN_WINDOW[0]}n to={DN_WINDOW[1]}n",
                  f"meas tran dnall{code} avg i(vctrl) from={DN_WINDOW[0]}n to={DN_WINDOW[1]}n",
                  *(f"echo {name}{code} = $&{name}{code}" for name in ("up", "upall", "dnup", "dnall")),
                  "destroy all"]

    # leakage at the nominal trim from operating points: enabled and idle, then cp_en low
    for state, level in (("on", vdd), ("off", 0)):
        steps += [f"alter ven_set dc={level}", "op", "let leakup = i(vsplit)", "let leakall = i(vctrl)",
                  f"echo leakup_{state} = $&leakup", f"echo leakall_{state} = $&leakall", "destroy all"]
    lines += control_block(steps)
    found = common.values(common.ngspice("\n".join(lines) + "\n", "pump", 10, folder))

    def value(name):
        if name not in found:
            raise common.BenchError(f"the pump run printed no {name}")
        return found[name]

    currents = {}
    for code in sorted({*codes, NOMINAL_TRIM}):
        currents[f"up{code}"] = value(f"up{code}")
        currents[f"dn{code}"] = -(value(f"dnall{code}") - value(f"dnup{code}"))
        for direction in ("up", "dn"):
            if currents[f"{direction}{code}"] <= 0:
                raise common.BenchError(f"the pump's {direction} current at code {code} is not positive")
    for state in ("on", "off"):
        currents[f"leak_up_{state}"] = value(f"leakup_{state}")
        currents[f"leak_dn_{state}"] = value(f"leakall_{state}") - value(f"leakup_{state}")
    return currents


def measure_pulses(corner, vmid, trim, run_name="pump_pulses", header=None, folder="pump"):
    """Up and dn current at one trim code as the loop sees it in lock: the charge that each half gains for
    PULSE_ERROR more of the detector's pulse, over PULSE_ERROR. Runs after measure_pump or pump_operating_point with
    the same header and folder, and starts from that operating point."""
    vdd = corner["vdd"]
    stop = PFD_FIRST_EDGE + PULSE_CYCLES * TREF
    lines = [common.deck_head(f"Octaphase model bench, charge pump through the detector, {corner['name']}", header),
             *supplies_and_iref(), *split_pump(),
             *detector_and_pump(vdd, trim, vmid, f"pulse({clock_pulse(vdd, 0.0)})", split=True),
             f".ic v(xdetector.xu)={vdd} v(xdetector.xd)={vdd} v(xdetector.qbu)={vdd} v(xdetector.qbd)={vdd} "
             "v(xdetector.qu)=0 v(xdetector.qd)=0"]

    # The nominal code's operating point as the solver's first guess, as for the currents held on; the drivers of
    # upb and dn are not in this deck, where the detector drives them.
    rows = (common.workdir() / folder / "pump_state.txt").read_text().splitlines()
    guesses = [f".nodeset v({node})={float(value):.6f}" for node, value in zip(rows[0].split(), rows[1].split())
               if "#" not in node and node != "time" and not node.startswith(("xupb_drive", "xdn_drive", "upb_set",
                                                                                "dn_set"))]

    window = f"from={stop - PULSE_MEASURED * TREF - TREF / 4:.6e} to={stop - TREF / 4:.6e}"
    steps = []
    for name, error in (("late", PULSE_ERROR), ("early", -PULSE_ERROR)):
        steps += [f"alter @vfb[pulse] = [ {clock_pulse(vdd, error)} ]", f"tran 1p {stop:.4e} 0 2p",
                  f"meas tran up{name} integ i(vsplit) {window}", f"meas tran all{name} integ i(vctrl) {window}",
                  f"echo up{name} = $&up{name}", f"echo all{name} = $&all{name}", "destroy all"]
    # trap at the default tolerances collapsed its step at the first pulse at ff
    tail = [".options method=gear reltol=5e-4 chgtol=1e-16", ".control", *steps, ".endc", ".end"]
    # At tt and -40 C the operating point at trim 12 failed from the nominal code's guess and solved from none,
    # so a run whose operating point fails from the guess runs once more without it; a second failure stands.
    try:
        log = common.ngspice("\n".join(lines + guesses + tail) + "\n", run_name, 10, folder)
    except common.BenchError:
        failed = (common.workdir() / folder / f"{run_name}.log").read_text()
        if "operating point could not be simulated" not in failed:
            raise
        print(f"pump pulses at code {trim}: no operating point from the nominal code's guess; run again without it",
              file=sys.stderr, flush=True)
        log = common.ngspice("\n".join(lines + tail) + "\n", f"{run_name}_unguessed", 10, folder)
    found = common.values(log)
    missing = [name for name in ("uplate", "upearly", "alllate", "allearly") if name not in found]
    if missing:
        raise common.BenchError(f"the pump's pulse run printed no {missing[0]}")

    # fb late widens the up pulse alone, and fb early the dn pulse alone
    widened = PULSE_ERROR * PULSE_MEASURED
    currents = {"up": (found["uplate"] - found["upearly"]) / widened,
                "dn": ((found["alllate"] - found["uplate"]) - (found["allearly"] - found["upearly"])) / widened}
    for direction, current in currents.items():
        if current <= 0:
            raise common.BenchError(f"the pump's {direction} current through the detector at code {trim} is not "
                                    "positive")
    return currents


def detector_and_pump(vdd, trim, vmid, clock, split=False):
    """ref and fb through 50 ohm from one clock source each, and the detector driving the pump at a trim code into
    vctrl held at vmid; split reads the up half through vsplit, with split_pump's cell in the deck."""
    lines = [f"vref refsource 0 {clock}", "rref refsource ref 50", f"vfb fbsource 0 {clock}", "rfb fbsource fb 50"]
    for bit in range(5):
        lines += driven(f"trim{bit}", f"dc {vdd if (trim >> bit) & 1 else 0}")
    lines += driven("en", f"dc {vdd}")
    output = "vctrl vctrl_up vdd 0 charge_pump_split" if split else "vctrl vdd 0 charge_pump"
    lines += ["xdetector ref fb up upb dn dnb vdd 0 pfd",
              f"xpump upb dn trim0 trim1 trim2 trim3 trim4 en irefpump {output}"]
    if split:
        lines.append("vsplit vctrl_up vctrl 0")
    return lines + [f"vctrl vctrl 0 {vmid:.6f}"]


def clock_pulse(vdd, delay):
    return f"0 {vdd} {PFD_FIRST_EDGE + delay:.6e} 20e-12 20e-12 {TREF / 2 - 20e-12:.6e} {TREF:.3e}"


def held_current(pump, direction, trim):
    """The current held on at a trim code, summed from the legs as the model sums them."""
    return pump[f"{direction}0"] + sum(pump[f"{direction}{code}"] - pump[f"{direction}0"] for code in PUMP_CODES[1:]
                                       if trim & code)


def trim_alters(vdd, code):
    return [f"alter vtrim{bit}_set dc={vdd if (code >> bit) & 1 else 0}" for bit in range(5)]


# Detector: ref and fb together, with the pump as its load

def measure_pfd(corner, vmid):
    vdd = corner["vdd"]
    stop = PFD_FIRST_EDGE + PFD_CYCLES * TREF
    clock = f"pulse(0 {{vdd}} {PFD_FIRST_EDGE:.3e} 20p 20p {TREF / 2 - 20e-12:.6e} {TREF:.3e})"
    lines = [common.deck_head(f"Octaphase model bench, detector delay and minimum pulse, {corner['name']}"),
             *supplies_and_iref(), *detector_and_pump(vdd, NOMINAL_TRIM, vmid, clock),
             # The run starts from uic with the flip-flops idle, as the detector's block deck does, because the
             # operating point with the pump attached fails at -40 C.
             f".ic v(vdd)={vdd} v(vdrive)={vdd} v(xdetector.xu)={vdd} v(xdetector.xd)={vdd} "
             f"v(xdetector.qbu)={vdd} v(xdetector.qbd)={vdd} v(xdetector.qu)=0 v(xdetector.qd)=0"]
    lines += control_block([f"tran 1p {stop:.4e} 0 2p uic", "wrdata pfd.txt v(ref) v(fb) v(up) v(dn)"])
    common.ngspice("\n".join(lines) + "\n", "pfd", 10, "pfd")
    path = common.workdir() / "pfd" / "pfd.txt"

    level = vdd / 2
    first = PFD_FIRST_EDGE + (PFD_CYCLES - PFD_MEASURED) * TREF - TREF / 4
    widths, delays = [], []
    for clock_signal, output in (("v(ref)", "v(up)"), ("v(fb)", "v(dn)")):
        edges = [t for t in crossings(path, clock_signal, level, "rise") if t > first]
        rises = crossings(path, output, level, "rise")
        falls = crossings(path, output, level, "fall")
        if len(edges) < PFD_MEASURED:
            raise common.BenchError(f"the detector run shows {len(edges)} {clock_signal} edges to measure")
        for edge in edges:
            rise = next((t for t in rises if t > edge), None)
            fall = next((t for t in falls if rise is not None and t > rise), None)
            if fall is None or rise - edge > TREF / 4:
                raise common.BenchError(f"no {output} pulse follows the {clock_signal} edge at {edge * 1e9:.2f} ns")
            widths.append(fall - rise)
            if output == "v(up)":
                delays.append(rise - edge)
    return {"pfd_min_pulse_s": min(widths), "pfd_delay_s": sum(delays) / len(delays)}


# Converter: a small step of vtune with the ring running on the band of N = 16

def measure_pole(corner, band, code, header=None, name="pole"):
    """The converter's pole in Hz on vcn and vcp, the slower of the two first. header, where given, replaces the
    corner's header file; the runs go in a folder called name."""
    vdd = corner["vdd"]
    state = osc.converter_state([VMID], vdd, name, code, header)[VMID]
    lines = [common.deck_head(f"Octaphase model bench, converter pole with the ring's load, {corner['name']}", header),
             common.include("ring"), common.include("pll_clock")]
    lines += [line for line in osc.bench_cells() if not line.startswith("vtune ")]
    lines += [f"vtune vtune tunestep dc {VMID}", f"vstep tunestep 0 pulse({pole_pulse(0)})",
              f".ic v(vdd)={vdd:.4f} v(vtune)={VMID:.4f} v(xclock.r0)={vdd:.4f} v(xclock.r4)={vdd - 0.3:.4f}",
              *osc.converter_hold(state)]

    # The same run without and with the step. Their difference is the response without the ring's ripple or
    # the converter's own drift, which would otherwise bias a fit of a 2 mV step.
    steps = [f"alter vbit{bit} dc={vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
    steps += [f"alter vrangebit{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(osc.RANGE_BITS)]
    for run, amplitude in (("flat", 0), ("step", POLE_STEP)):
        steps += [f"alter @vstep[pulse] = [ {pole_pulse(amplitude)} ]",
                  f"tran {osc.STEP:.0e} {POLE_STOP:.3e} uic",
                  f"wrdata pole_{run}.txt v(xclock.vcn) v(xclock.vcp)", "destroy all"]
    lines += control_block(steps)
    common.ngspice("\n".join(lines) + "\n", name, 20, name)
    flat = waveform(common.workdir() / name / "pole_flat.txt")
    stepped = waveform(common.workdir() / name / "pole_step.txt")
    # Where the replica holds vcp against its limit (hot, with the controlled loads nearly off) vcp does not
    # follow the step, and vcn alone carries it.
    poles, fast = {}, {}
    for node in ("vcn", "vcp"):
        try:
            pole = single_pole(flat, stepped, f"v(xclock.{node})", node)
        except FastRise as rise:
            fast[node] = rise
            continue
        if pole is not None:
            poles[node] = pole
    if not poles and not fast:
        raise common.BenchError("neither vcn nor vcp moved for the vtune step")

    # At ss with the passives 20% low vcn settles within about 20 ps, too fast to fit, while vcp's pole
    # is fitted. The model keeps the slower pole, so a node whose bound lies well above the fitted one is set
    # aside; on its own, or near the fitted pole, it still stops the bench.
    for node, rise in fast.items():
        if not poles or rise.least_hz < FAST_MARGIN * min(poles.values()):
            raise rise
        print(f"{rise}; the slower pole is kept", file=sys.stderr, flush=True)
    return min(poles.values()), poles


class FastRise(common.BenchError):
    """A step response that reaches 85% of its step too soon for the fit, with the least pole that allows."""

    def __init__(self, node, least_hz):
        super().__init__(f"the step response of {node} rises too fast to fit, with a pole above "
                         f"{least_hz / 1e9:.3g} GHz")
        self.least_hz = least_hz


def pole_pulse(amplitude):
    return f"0 {amplitude} {POLE_STEP_AT:.4e} {POLE_EDGE:.0e} {POLE_EDGE:.0e} 1 2"


def single_pole(flat, stepped, signal, node):
    """Pole in Hz from an exponential fit of the step response on a 1 ps grid, or None where the node moves less
    than POLE_LEAST_MV."""
    flat_times, stepped_times = list(flat.values())[0], list(stepped.values())[0]
    grid = 1e-12
    start = POLE_STEP_AT - 0.2e-9
    centre = [start + k * grid for k in range(int((POLE_STOP - start) / grid) - 1)]
    response = [at(stepped_times, stepped[signal], t) - at(flat_times, flat[signal], t) for t in centre]

    def mean(low, high):
        chosen = [v for t, v in zip(centre, response) if low <= t < high]
        return sum(chosen) / len(chosen)

    before = mean(start, POLE_STEP_AT)
    step = mean(POLE_STOP - 0.5e-9, POLE_STOP) - before
    if abs(step) < POLE_LEAST_MV * 1e-3:
        return None

    # least squares on log(1 - response) over the fitted part of the rise
    points = []
    for t, v in zip(centre, response):
        share = (v - before) / step
        if share > POLE_FIT[1]:
            break
        if t > POLE_STEP_AT and share >= POLE_FIT[0]:
            points.append((t, math.log(1 - share)))
    if len(points) < 10:
        # A single pole driven by the step's ramp is at 85% of its step no sooner than 1.9 time constants after
        # the ramp's middle, so the time from there to that crossing bounds the pole from below.
        crossing = next((t for t, v in zip(centre, response)
                         if t > POLE_STEP_AT and (v - before) / step > POLE_FIT[1]), None)
        if crossing is None:
            raise common.BenchError(f"the step response of {node} has too few samples to fit")
        rise = crossing - POLE_STEP_AT - POLE_EDGE / 2
        raise FastRise(node, math.log(1 / (1 - POLE_FIT[1])) / (2 * math.pi * rise))
    count = len(points)
    mean_t = sum(t for t, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = sum((t - mean_t) * (y - mean_y) for t, y in points) / sum((t - mean_t) ** 2 for t, _ in points)
    if slope >= 0:
        raise common.BenchError(f"the step response of {node} does not decay")
    tau = -1 / slope
    if POLE_STEP_AT + 5 * tau > POLE_STOP - 0.5e-9:
        raise common.BenchError(f"{node}'s time constant {tau * 1e9:.2f} ns is too slow for the run's length")
    return 1 / (2 * math.pi * tau)


# Oscillator table

RING_POINTS = [VLO, VMID, VHI]   # the ring's curve through the gain count's taps and vmid
# The phase-step run adds two points beside vmid, since the loop locks within about 50 mV of it and at ss the
# curve bends between vlo and vmid, where three points put Kv 15% above the ring's slope at the lock point.
NEAR_OFFSET = 0.025


def by_count(vmid_table, n):
    """Bands by how near their count at vmid lands to the search's target at N = n, nearest first."""
    target = calibration.search_target(n)
    return sorted(vmid_table, key=lambda band: (abs(calibration.search_count(vmid_table[band]) - target), band))


def chunks(items, size):
    return [items[k:k + size] for k in range(0, len(items), size)]


def ring_tasks(runs, prefix, size):
    """osc.frequencies calls of at most size runs at one vtune each, so each holds one ngspice at a time."""
    tasks = []
    for vtune in sorted({point for _, point in runs}):
        same = [run for run in runs if run[1] == vtune]
        for index, part in enumerate(chunks(same, size)):
            tasks.append((part, f"{prefix}_{round(vtune * 1000)}_{index}"))
    return tasks


def in_parallel(jobs):
    """Run (processes, callable) jobs in the order given, with at most WORKERS ngspice processes at once.
    The first failure stops what has not started."""
    slots = threading.Semaphore(WORKERS)

    def held(processes, job):
        for _ in range(processes):
            slots.acquire()
        try:
            return job()
        finally:
            for _ in range(processes):
                slots.release()

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(held, processes, job) for processes, job in jobs]
        concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_EXCEPTION)
        for future in futures:
            if future.done() and future.exception():
                for other in futures:
                    other.cancel()
                raise future.exception()
        return [future.result() for future in futures]


def noise_sources(corner, band, frequency, code):
    """The noise bench's files at the band of N = 16, or the reason there are none, which fails the bench once the
    model has run."""
    if not NOISE.exists():
        return f"{NOISE} is missing, so the jitter was not estimated"
    try:
        import noise
        sources = noise.run(corner, band, frequency, code)
    except Exception as error:
        return f"the noise bench failed: {type(error).__name__}: {error}"
    return sources or "the noise bench gave no noise files"


def frequency_job(corner, runs, name, code):
    return lambda: dict(zip(runs, osc.frequencies(runs, name, corner, dead_allowed=True, code=code)))


def write_parameters(path, corner, filter_rc, taps, pump, detector, poles, points, table, ranges, comments):
    """model_params.txt from the block measurements and the ring table."""
    r, c1, c2 = filter_rc
    pole, both = poles
    params = Parameters()
    params.comments += comments + [
        "pump leakage at vmid and trim 14 from operating points with the pump enabled and up and dn off; the up "
        "half is the current of the up legs' drains, read by a 0 V source, the dn half the rest",
        f"with cp_en low the leakage is {pump['leak_up_off']:.4g} A (up) and {pump['leak_dn_off']:.4g} A (dn)",
        "converter pole " + " and ".join(f"{pole:.4g} Hz on {node}" for node, pole in sorted(both.items())) +
        ", the slower is kept" + ("" if len(both) == 2 else "; the other node did not move or rose faster than "
                                 "the fit resolves"),
    ]
    params.update({"vdd_v": corner["vdd"], "temp_c": corner["temp"], "rscale": corner["rscale"],
                   "cscale": corner["cscale"], "tref_s": TREF, "filter_r_ohm": r, "filter_c1_f": c1,
                   "filter_c2_f": c2, "preset_tau_s": taps["preset_tau_s"], "vpreset_v": taps["vpreset_v"],
                   "vlo_v": taps["vlo_v"], "vmid_v": taps["vmid_v"], "vhi_v": taps["vhi_v"]})
    for direction in ("up", "dn"):
        for code in PUMP_CODES:
            params[f"pump_{direction}_a_code{code}"] = pump[f"{direction}{code}"]
    params.update({"pump_leak_up_a": pump["leak_up_on"], "pump_leak_dn_a": pump["leak_dn_on"],
                   "pfd_min_pulse_s": detector["pfd_min_pulse_s"], "pfd_delay_s": detector["pfd_delay_s"],
                   "converter_pole_hz": pole, "ring_vtune_v": points})
    for band in range(osc.BANDS):
        params[f"ring_f_hz_band{band}"] = table[band]
    code, by_range = ranges
    params.update({"ring_range": code, "ring_range_f_hz": by_range})
    params.write(path)


def step_parameters(corner, code, band, trim, curve, path):
    """Parameters for the model's phase-step run at one range, band and trim, which it holds, so only that curve is
    used: the calibration's own points, {vtune: Hz}, and two more beside vmid. Each other band gets that curve times
    1.05 a band and each other range RANGE_STEP a code, so the file is complete; no figure reads them. The pump's currents are those of the
    detector's pulses at the trim: every code's current held on is scaled by that trim's pulse current over its
    held one, so the model's sum of the legs at the trim gives the pulse current."""
    filter_rc = filter_values(corner)

    def control_path():
        taps = measure_mux(corner, filter_rc)
        pump = measure_pump(corner, taps["vmid_v"])
        return taps, pump, measure_pulses(corner, taps["vmid_v"], trim)

    near = [VMID - NEAR_OFFSET, VMID + NEAR_OFFSET]

    def converter_and_ring():
        poles = measure_pole(corner, band, code)
        return poles, {vtune: osc.frequencies([(band, vtune)], f"ring_near_{round(vtune * 1000)}", corner,
                                              code=code)[0] for vtune in near}

    jobs = [(1, control_path), (1, lambda: measure_pfd(corner, VMID)), (1, converter_and_ring)]
    (taps, held, pulses), detector, (poles, beside) = in_parallel(jobs)
    pump = dict(held)
    for direction in ("up", "dn"):
        share = pulses[direction] / held_current(held, direction, trim)
        for other in {*PUMP_CODES, NOMINAL_TRIM}:
            pump[f"{direction}{other}"] = held[f"{direction}{other}"] * share
    points = sorted([*RING_POINTS, *near])
    values = [{**curve, **beside}[vtune] for vtune in points]
    table = {other: [value * 1.05 ** (other - band) for value in values] for other in range(osc.BANDS)}
    middle = table[8][points.index(VMID)]
    ranges = (code, [middle * osc.RANGE_STEP ** (other - code) for other in range(osc.RANGES)])
    comments = [f"corner {corner['name']}, phase-step run at range {code}, band {band}: only that band is measured, "
                f"at the calibration's points and {NEAR_OFFSET * 1e3:.0f} mV either side of vmid; the other bands are "
                f"its curve times 1.05 a band and the other ranges "
                f"{osc.RANGE_STEP} a code, and are not used by that run",
                f"pump at trim {trim} through the detector, from the charge that fb {PULSE_ERROR * 1e12:.0f} ps late or "
                f"early adds to each half: {pulses['up']:.4g} A (up) and {pulses['dn']:.4g} A (dn) against "
                f"{held_current(held, 'up', trim):.4g} A and {held_current(held, 'dn', trim):.4g} A held on; every "
                f"code's current below is its held one times that ratio"]
    write_parameters(path, corner, filter_rc, taps, pump, detector, poles, points, table, ranges, comments)


# Run

def run():
    corner = common.corner()
    folder = common.workdir()
    filter_rc = filter_values(corner)
    top = osc.BANDS - 1
    count = calibration.search_count

    def control_path():
        taps = measure_mux(corner, filter_rc)
        return taps, measure_pump(corner, taps["vmid_v"])

    # The edge points first, with the control path's blocks and band 8 on vmid at every range alongside: band 15
    # at the top range on vhi must reach the target of N = 18 and band 0 at range 0 on vlo must stay under that of
    # N = 14, or the controller's calibration fails at that rate whatever the other bands and ranges do.
    jobs = [(1, control_path), (1, lambda: measure_pfd(corner, VMID)),
            (1, frequency_job(corner, [(top, VHI)], "ring_edge_high", osc.RANGES - 1)),
            (1, frequency_job(corner, [(0, VLO)], "ring_edge_low", 0))]
    jobs += [(1, frequency_job(corner, [(osc.SEARCH_BAND, VMID)], f"ring_range{code}", code))
             for code in range(osc.RANGES)]
    results = in_parallel(jobs)
    (taps, pump), detector = results[0], results[1]
    highest, lowest = results[2][(top, VHI)], results[3][(0, VLO)]
    by_range = [results[4 + code][(osc.SEARCH_BAND, VMID)] for code in range(osc.RANGES)]
    common.report("param_icp_trim14_ua", (pump[f"up{NOMINAL_TRIM}"] + pump[f"dn{NOMINAL_TRIM}"]) / 2 * 1e6)
    common.report("param_pfd_min_pulse_ps", detector["pfd_min_pulse_s"] * 1e12)
    common.report("param_preset_tau_ns", taps["preset_tau_s"] * 1e9)
    if count(highest) < calibration.search_target(max(N_RATES)):
        raise common.BenchError(f"the controller's calibration fails at N = {max(N_RATES)}: band {top} at range "
                                f"{osc.RANGES - 1} on vhi counts {count(highest)}, below the target "
                                f"{calibration.search_target(max(N_RATES))} ({calibration.describe(highest)}), so "
                                f"the model has no locked point to analyse")
    if count(lowest) > calibration.search_target(min(N_RATES)):
        raise common.BenchError(f"the controller's calibration fails at N = {min(N_RATES)}: band 0 at range 0 on "
                                f"vlo counts {count(lowest)}, above the target {calibration.search_target(min(N_RATES))} "
                                f"({calibration.describe(lowest)}), so the model has no locked point to analyse")
    dead = [value for value in by_range if not osc.live(value)]
    if dead:
        raise common.BenchError(f"band {osc.SEARCH_BAND} on vmid has no oscillation at one range: {dead[0]}")

    # the range that the search keeps at N = 16, and every band's vmid there
    code = osc.range_search(lambda other: count(by_range[other]), 16)
    common.report("param_range_n16", code)
    measured = {(osc.SEARCH_BAND, VMID): by_range[code]}
    vmid_runs = [(band, VMID) for band in range(osc.BANDS) if band != osc.SEARCH_BAND]
    for found in in_parallel([(1, frequency_job(corner, runs, name, code))
                              for runs, name in ring_tasks(vmid_runs, "ring_vmid", 4)]):
        measured.update(found)

    # The model needs a live ring at every point it reads.
    dead = [value for value in measured.values() if not osc.live(value)]
    if dead:
        raise common.BenchError(f"{len(dead)} ring points have no oscillation, the first {dead[0]}, so the "
                                f"model's ring table is not complete")
    vmid_table = {band: measured[(band, VMID)] for band in range(osc.BANDS)}

    # The bands that the search can end on at each rate, the nearest count and the runner-up, at vlo and vhi as
    # well. The other bands are measured at vmid only and take the curve of the nearest fully measured band,
    # scaled to their own vmid frequency. The noise runs go at the band of N = 16 alongside.
    landing = {n: by_count(vmid_table, n)[0] for n in N_RATES}
    full = sorted({band for n in N_RATES for band in by_count(vmid_table, n)[:2]})
    runs = sorted({(band, vtune) for band in full for vtune in (VLO, VHI)} - set(measured),
                  key=lambda run: (run[1], run[0]))
    band = landing[16]
    jobs = [(2, lambda: noise_sources(corner, band, vmid_table[band], code)),
            (1, lambda: measure_pole(corner, band, code))]
    jobs += [(1, frequency_job(corner, part, name, code)) for part, name in ring_tasks(runs, "ring", 3)]
    results = in_parallel(jobs)
    sources, (pole, poles) = results[0], results[1]
    for found in results[2:]:
        measured.update(found)

    table = {}
    for other in range(osc.BANDS):
        nearest = min(full, key=lambda fully: (abs(fully - other), fully))
        scale = vmid_table[other] / vmid_table[nearest]
        table[other] = [measured.get((other, vtune), measured[(nearest, vtune)] * scale) for vtune in RING_POINTS]
    scaled = [other for other in range(osc.BANDS) if other not in full]

    # the trims that the model's calibration picks, from a first parameter file on the held currents
    path = folder / "model_params.txt"
    write_parameters(path, corner, filter_rc, taps, pump, detector, (pole, poles), RING_POINTS, table,
                     (code, by_range), [])
    picked = model_trims(path)
    pump, shares = pulse_table(corner, taps["vmid_v"], pump, picked)

    # parameter file
    comments = [
        f"corner {corner['name']}, ring table at range {code}, the range search's choice at N = 16: bands "
        f"{', '.join(map(str, full))} measured at every vtune point",
        f"bands {', '.join(map(str, scaled))} measured at vmid, their other points scaled from the nearest fully "
        f"measured band at their own vmid frequency; band 0 at range 0 on vlo and band {top} at range "
        f"{osc.RANGES - 1} on vhi measured for the edge checks",
        f"band {osc.SEARCH_BAND} measured on vmid at every range; another range's table is this one scaled by "
        f"that band's ratio",
        f"bands nearest 8 N counts at vmid at range {code}: {landing[14]}, {landing[16]} and {landing[18]} at "
        f"N = 14, 16 and 18",
        "pump in lock: every code's held-on current times the mean over trims " +
        " and ".join(str(trim) for trim in shares) + " (the lowest and highest that the calibration picks) of the "
        f"current of both halves through the detector, fb {PULSE_ERROR * 1e12:.0f} ps late or early, over the held "
        "one; by half: " +
        "; ".join(f"trim {trim} {ratios['up']:.4f} (up) and {ratios['dn']:.4f} (dn)" for trim, ratios in shares.items())]
    write_parameters(path, corner, filter_rc, taps, pump, detector, (pole, poles), RING_POINTS, table,
                     (code, by_range), comments)

    # a few of the parameters as figures
    low, high = table[band][RING_POINTS.index(VLO)], table[band][RING_POINTS.index(VHI)]
    summed = sum(pump[f"{direction}{code}"] - pump[f"{direction}0"] for direction in ("up", "dn")
                 for code in PUMP_CODES[1:] if NOMINAL_TRIM & code) / 2 + (pump["up0"] + pump["dn0"]) / 2
    common.report("param_band_n16", band)
    common.report("param_kv_vmid_n16_ghz_per_v", (high - low) / (VHI - VLO) / 1e9)
    common.report("param_icp_trim14_summed_ua", summed * 1e6)
    common.report("param_converter_pole_mhz", pole / 1e6)

    # the loop model on them
    if not MODEL.exists():
        raise common.BenchError(f"{MODEL} is missing, so the loop model did not run; build it with make -C model")
    for command in ("analyse", "lock"):
        run_model(command, path)
    if isinstance(sources, str):
        raise common.BenchError(sources)
    run_model("jitter", path, *sources)
    converter_by_device(path)


def model_trims(path):
    """The trims that the model's calibration picks at N = 14, 16 and 18 from a parameter file."""
    done = subprocess.run([str(MODEL), "analyse", str(path)], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                          cwd=common.workdir())
    figures = common.values(done.stdout)
    names = [f"trim_N{n}" for n in N_RATES]
    if done.returncode != 0 or any(name not in figures for name in names):
        raise common.BenchError(f"octaphase_model analyse gave no trims: {done.stderr.strip() or 'no figures'}")
    return [int(figures[name]) for name in names]


def pulse_table(corner, vmid, held, picked):
    """The pump table as the loop sees it in lock. The currents through the detector are measured at the lowest and
    highest trim that the calibration picks, and every code's held-on current is scaled by the mean ratio of the two
    halves together to their held ones. Returns the table and the ratios by trim.

    One ratio for both halves keeps the held currents' matching. Split by half, the pulse run's figures differ from
    the pump deck's by about 4% at tt, with opposite signs for up and dn, while the sum agrees within 0.3%."""
    trims = sorted({min(picked), max(picked)})
    found = in_parallel([(1, lambda trim=trim: measure_pulses(corner, vmid, trim, f"pump_pulses_trim{trim}"))
                         for trim in trims])
    shares = {trim: {direction: pulses[direction] / held_current(held, direction, trim) for direction in ("up", "dn")}
              for trim, pulses in zip(trims, found)}
    sums = [(pulses["up"] + pulses["dn"]) / (held_current(held, "up", trim) + held_current(held, "dn", trim))
            for trim, pulses in zip(trims, found)]
    scale = sum(sums) / len(sums)
    common.report("param_pulse_scale", scale)
    pump = dict(held)
    for direction in ("up", "dn"):
        for other in {*PUMP_CODES, NOMINAL_TRIM}:
            pump[f"{direction}{other}"] = held[f"{direction}{other}"] * scale
    for trim, ratios in shares.items():
        print(f"pump through the detector at trim {trim}: {ratios['up']:.4f} (up) and {ratios['dn']:.4f} (dn) of the "
              "held-on current", flush=True)
    return pump, shares


def converter_by_device(path):
    """The converter's jitter share split by device, from the loop model on each device's noise at vtune, as a
    table in the bench's folder and the largest ten in the log. The split must add up to the converter's share."""
    import noise
    done = subprocess.run([str(MODEL), "jitter", str(path), *map(str, noise.DEVICE_PATHS)], stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True, cwd=common.workdir())
    shares = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"\s*jitter_ps_(\w+)\s*=\s*(\S+)\s*", line)
        if found:
            shares[found[1]] = float(found[2])
    if done.returncode != 0 or len(shares) != len(noise.DEVICE_PATHS):
        raise common.BenchError(f"octaphase_model jitter by device failed: {done.stderr.strip() or 'no figures'}")
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    (common.workdir() / "converter_jitter_by_device.txt").write_text(
        "# device jitter_ps, the converter's and mux's share of the model's jitter, one device at a time\n" +
        "".join(f"{name} {value:.4f}\n" for name, value in ranked))
    common.report("converter_devices_jitter_ps", math.sqrt(sum(value ** 2 for value in shares.values())))
    print("converter jitter by device: " + ", ".join(f"{name} {value:.2f} ps" for name, value in ranked[:10]),
          flush=True)


def open_loop(icp, kv, n, filter_rc, pole):
    """bw_mhz, pm_deg and damping of the open loop at one locked point, from octaphase_model margin with the filter's
    R, C1 and C2, the converter's pole and half a reference period of delay."""
    if not MODEL.exists():
        raise common.BenchError(f"{MODEL} is missing; build it with make -C model")
    resistance, first, ripple = filter_rc
    options = {"icp": icp, "kv": kv, "n": n, "r": resistance, "c1": first, "c2": ripple, "pole": pole, "tref": TREF}
    words = [word for name, value in options.items() for word in (f"--{name}", f"{value:.7g}")]
    done = subprocess.run([str(MODEL), "margin", *words], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                          cwd=common.workdir())
    figures = common.values(done.stdout)
    if done.returncode != 0 or any(name not in figures for name in ("bw_mhz", "pm_deg", "damping")):
        raise common.BenchError(f"octaphase_model margin failed: {done.stderr.strip() or 'no margin figure'}")
    return figures


def run_model(command, *arguments):
    """One model command; its figures go to stdout as they are."""
    done = subprocess.run([str(MODEL), command, *map(str, arguments)], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True, cwd=common.workdir())
    figures = [line for line in done.stdout.splitlines() if re.fullmatch(r"\s*\w+\s*=\s*\S+\s*", line)]
    if done.returncode != 0 or not figures:
        raise common.BenchError(f"octaphase_model {command} failed: {done.stderr.strip() or 'no figures'}")
    for line in figures:
        print(line, flush=True)
