#!/usr/bin/env python3
"""Noise sources of the loop at one corner, as spectra for the loop model's jitter estimate."""
import concurrent.futures
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402
import osc  # noqa: E402
from calibration import GAIN_CONSTANT, GAIN_CYCLES, N, TREF, VHI, VLO, VMID  # noqa: E402

TARGET = 4e9
FREF = 1 / TREF
BANDS = osc.BANDS
BOLTZMANN = 1.380649e-23

# offset grid of every file
F_LOW, F_HIGH = 1e4, 125e6
GRID = np.append(F_LOW * 10 ** np.arange(0.0, 4.05, 0.1), F_HIGH)
NOISE_SWEEP = "dec 10 1e4 2e8"

# frequency runs
SEARCH_STEP = 5e-12
SEARCH_SETTLE = 1.0e-9
SEARCH_STOP = 2.4e-9
LEAST_CYCLES = 4
CONVERTER_STEP = 0.02
SENSE_STEP = 0.01

# charge kicks
STEPS_PER_CYCLE = 200
KICK_START = 1.0e-9
KICK_CHARGE = 0.15e-15
KICK_WIDTH = 2e-12
OUTPUT_KICKS = 20
TAIL_KICKS = 10
KICK_SPACING = 1.5       # cycles from one kick to the next, so the amplitude settles before the phase is read
UNKICKED_CYCLES = 3.0
DIVIDER_STOP = 7e-9

# pump and filter
PUMP_SHARE_PULSES = 2    # both pump halves conduct for about twice the detector's shortest pulse a cycle
R_FILTER = 10e3
C1_FILTER = 12e-12

# nets whose crossings set an edge, the edge's own net first
BUFFER_CHAIN = ("ph0", "xbuffer0.mid", "c0", "xd2s0.mid")
DIVIDER_CHAIN = ("fb", "xcounter.q3", "dividerclk", "xdiv2.q")

# run folders inside the bench's folder, so only the noise_SOURCE.txt files sit beside other benches' results
RUNS, KICKED, BIAS, EDGES = "noise_runs", "noise_kicked", "noise_bias", "noise_edges"

FIGURES = {}
DEVICE_PATHS = []      # the converter and mux noise at vtune, one file a device
DEVICES = "converter_devices"


# Netlist helpers

def subckt_devices(cell):
    """(name, drain, gate, source) of every FinFET in a cell of the corner's netlist, and its port list."""
    text = re.sub(r"\n\+", " ", Path(common.env("SIGNOFF_NETLIST")).read_text())
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise common.BenchError(f"cell {cell} is not in the netlist")
    ports = match[1].split()
    devices = []
    for line in match[2].splitlines():
        fields = line.split()
        if fields and fields[0][0] in "NnMm":
            devices.append((fields[0].lower(), fields[1], fields[2], fields[3]))
    return ports, devices


def table(path):
    """A wrdata file with vector names as {name: column}."""
    rows = Path(path).read_text().split("\n")
    names = rows[0].split()
    data = np.array([[float(field) for field in row.split()] for row in rows[1:] if row.strip()])
    if data.size == 0:
        raise common.BenchError(f"{path} holds no samples")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(path, signal, level, edge="both", start=None, stop=None):
    args = ["crossings", path, "--signal", signal, "--level", level, "--edge", edge]
    if start is not None:
        args += ["--from", start, "--to", stop]
    text = common.measure(*args)
    return np.array([float(line.split("=")[1]) for line in text.splitlines() if line.startswith("crossing")])


def log_interpolate(frequencies, values, grid=GRID):
    return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(values, 1e-300))))


# Clock path at the ring level: ring, D2S and buffers, with phase 0 carrying its samplers and the divider input

def ring_sources(vdd, band, vcn, vcp):
    lines = ["vsupply vdd 0 {vdd}", f"vvcn vcn 0 {vcn:.6f}", f"vvcp vcp 0 {vcp:.6f}"]
    for bit in range(4):
        on = (band >> bit) & 1
        lines += [f"vband{bit} band{bit} 0 {vdd * on:.4f}", f"vbandb{bit} bandb{bit} 0 {vdd * (1 - on):.4f}"]
    return lines


def ring_circuit():
    bands = "band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3"
    lines = [f"xring r0 r1 r2 r3 r4 r5 r6 r7 vcn vcp {bands} vdd 0 ring"]
    for k in range(8):
        lines += [f"xd2s{k} r{k} r{(k + 4) % 8} c{k} vdd 0 d2s",
                  f"xbuffer{k} c{k} ph{k} vdd 0 phase_buffer"]
    # Only phase 0 carries its lanes and the divider's input, as the other phases' loads sit behind
    # their D2S and do not reach the ring. The counter's clock gates stand as 2 fF on the /2 output.
    lines += [f"xlane{lane} ph0 vdd 0 sampler_load" for lane in range(4)]
    lines += ["xdiv2 ph0 dividerclk div2 vdd 0 tspc_div2", "cdividerclk dividerclk 0 2f", "cdiv2 div2 0 2f"]
    return lines


def ring_head(title):
    return [common.deck_head(title), common.include("ring")]


def ring_start(vdd, vcn, vcp):
    return [f".ic v(vdd)={vdd:.4f} v(vcn)={vcn:.6f} v(vcp)={vcp:.6f} v(r0)={vdd:.4f} v(r4)={vdd - 0.3:.4f}",
            ".options method=trap"]


def ring_frequencies(runs, vdd, name):
    """Frequency of ph0 for each (band, vcn, vcp), one session, each run a short transient from a kick."""
    band, vcn, vcp = runs[0]
    lines = ring_head(f"Octaphase ring frequency runs, {name}") + ring_sources(vdd, band, vcn, vcp)
    lines += ring_circuit() + ring_start(vdd, vcn, vcp)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    files = []
    for index, (band, vcn, vcp) in enumerate(runs):
        for bit in range(4):
            on = (band >> bit) & 1
            lines += [f"alter vband{bit} dc={vdd * on:.4f}", f"alter vbandb{bit} dc={vdd * (1 - on):.4f}"]
        lines += [f"alter vvcn dc={vcn:.6f}", f"alter vvcp dc={vcp:.6f}"]
        files.append(f"{name}_{index}.txt")
        lines += [f"tran {SEARCH_STEP:.0e} {SEARCH_STOP:.3e} uic", f"wrdata {files[-1]} v(ph0)", "destroy all"]
    lines += [".endc", ".end"]
    common.ngspice("\n".join(lines) + "\n", name, 10, RUNS)
    found = []
    for path in files:
        figures = common.values(common.measure("frequency", common.workdir() / RUNS / path, "--signal", "v(ph0)",
                                               "--level", vdd / 2, "--from", SEARCH_SETTLE, "--to", SEARCH_STOP))
        if figures.get("cycles", 0) < LEAST_CYCLES:
            raise common.BenchError(f"run {path} of {name} gave fewer than {LEAST_CYCLES} cycles")
        found.append(figures["frequency_hz"])
    return found


def band_search(vdd, vcn, vcp):
    """The band nearest the target at vmid: from the top bit, then the nearer of b and b + 1."""
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = ring_frequencies([(band, vcn, vcp)], vdd, f"band{band:02d}")[0]
        return measured[band]

    band = 0
    for bit in (3, 2, 1, 0):
        if frequency(band | (1 << bit)) <= TARGET:
            band |= 1 << bit
    if band < BANDS - 1 and abs(frequency(band + 1) - TARGET) < abs(frequency(band) - TARGET):
        band += 1
    return band, frequency(band)


# Charge kicks on the ring

def phase_step(count):
    """Cycles from one kick to the next: at least KICK_SPACING, and count kicks land on count distinct phases."""
    for extra in range(1, count):
        step = KICK_SPACING + extra / count
        if len({round(j * step * count) % count for j in range(count)}) == count:
            return step
    raise common.BenchError(f"no kick spacing puts {count} kicks on distinct phases")


def kick_times(period):
    """(node, time) of every kick. The phases are read afterwards from the unkicked run."""
    kicks = []
    time_now = KICK_START
    for node, count in (("r0", OUTPUT_KICKS), ("xring.xstage0.tail", TAIL_KICKS)):
        step = phase_step(count)
        for _ in range(count):
            kicks.append((node, time_now))
            time_now += step * period
        time_now += period
    return kicks, time_now


def pulse_train(times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def isf_deck(vdd, band, vcn, vcp, period, stop, kicks, name):
    lines = ring_head(f"Octaphase ring impulse sensitivity, {name}") + ring_sources(vdd, band, vcn, vcp)
    lines += ring_circuit()
    for index, node in enumerate(sorted({node for node, _ in kicks})):
        lines.append(f"ikick{index} 0 {node} {pulse_train([t for n, t in kicks if n == node])}")
    step = period / STEPS_PER_CYCLE
    lines += ring_start(vdd, vcn, vcp)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {step:.4e} {stop:.6e} 0 {step:.4e} uic",
              "let vdiff = v(r0) - v(r4)", f"wrdata {name}_diff.txt vdiff v(ph0)"]
    if not kicks:
        lines.append(f"wrdata {name}_all.txt all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def isf(kicked_path, reference_path, kicks, period_guess):
    """Phase shift per unit charge (rad/C) against the phase of one cycle, per kicked node.

    The unkicked run gives the period and the phase origin (the rising zero crossing of r0 - r4); each kick's
    shift is the change of the kicked run's crossing offsets across that kick."""
    reference = crossings(reference_path, "vdiff", 0)
    reference = reference[reference > KICK_START - 0.5 * period_guess]
    if len(reference) < 5:
        raise common.BenchError("the unkicked run has too few crossings after the start-up")
    index = np.arange(len(reference))
    slope, origin = np.polyfit(index, reference, 1)
    period = 2 * slope
    rising = crossings(reference_path, "vdiff", 0, "rise")
    rising = rising[rising > KICK_START - 0.5 * period][0]

    kicked = crossings(kicked_path, "vdiff", 0)
    offsets = kicked - (origin + np.round((kicked - origin) / slope) * slope)
    found = {}
    for number, (node, start) in enumerate(kicks):
        end = kicks[number + 1][1] if number + 1 < len(kicks) else kicked[-1] + 1e-15
        before = offsets[kicked < start]
        after = offsets[(kicked > start + period) & (kicked < end)]
        if len(before) == 0 or len(after) == 0:
            raise common.BenchError(f"kick {number} on {node} has no settled crossing on one side")
        shift = -2 * math.pi * (after[-1] - before[-1]) / period
        phase = ((start + KICK_WIDTH / 2 - rising) / period) % 1.0
        found.setdefault(node, []).append((phase, shift / KICK_CHARGE))
    return period, rising, {node: np.array(sorted(points)) for node, points in found.items()}


def periodic(points, phases):
    """Linear interpolation of (phase, value) points over one period."""
    x = np.concatenate([points[:, 0] - 1, points[:, 0], points[:, 0] + 1])
    y = np.tile(points[:, 1], 3)
    return np.interp(phases % 1.0, x, y)


# Frozen decks: every net held at its value at one instant, for .noise at that bias point

def frozen_deck(title, circuit, state, special, tail_lines):
    """special maps a net to the name of its holding source; the others get numbered holds."""
    lines = [common.deck_head(title), common.include("ring")] + circuit
    for index, (net, value) in enumerate(sorted(state.items())):
        source = special.get(net, f"vhold{index}")
        extra = " ac 1" if source == special.get("__ac__") else ""
        lines.append(f"{source} {net} 0 dc {value:.6f}{extra}")
    lines += [".options sparse", ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames"]
    lines += tail_lines + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_state(columns, instant):
    return {name: float(np.interp(instant, columns["time"], values)) for name, values in columns.items()
            if name != "time" and "#" not in name and "(" not in name and name != "vdiff"}


def ring_bias_noise(columns, rising, period, gains):
    """Short-circuit noise of the devices of stage 0 at phases across one cycle, weighted by the ISF.

    Sources are the drain noise currents (thermal and flicker) of the devices that carry the cell's
    signal current: the input pair, the tail and its band legs, and the diode, controlled and cross-coupled
    loads with their legs. Their drains and sources lie on outp (r0), outn (r4), the tail, vdd or ground.
    The band switches carry no signal current and are left out."""
    ports, devices = subckt_devices("delay_cell")
    pair = [d for d in devices if d[2] in (ports[0], ports[1])]
    tail = pair[0][3]
    nets = {ports[2]: "r0", ports[3]: "r4", tail: "xring.xstage0.tail", ports[-2]: None, ports[-1]: None}
    weights = {"r0": 1, "r4": 2, "xring.xstage0.tail": 4, None: 0}
    sources = [(name, nets[drain], nets[source]) for name, drain, _, source in devices
               if drain in nets and source in nets and weights[nets[drain]] != weights[nets[source]]]

    vectors = [f"onoise_n.xring.xstage0.{name}" for name, _, _ in sources]
    special = {"r0": "vhp", "r4": "vhn", "xring.xstage0.tail": "vht", "__ac__": "vhp"}
    tail_lines = ["ac lin 1 1e9 1e9", "let node_c = abs(imag(i(vhp))) / (2 * pi * 1e9)", "echo node_c = $&node_c",
                  f"noise v(sense) vhp {NOISE_SWEEP} 1", "setplot noise1",
                  "wrdata bias.txt " + " ".join(f"{v} {v}_1overf" for v in vectors)]
    circuit = ring_circuit() + ["hp s1 0 vhp 1", "hn s2 s1 vhn 2", "ht sense s2 vht 4"]

    phases = np.arange(OUTPUT_KICKS) / OUTPUT_KICKS
    white = 0.0
    amplitude = {name: np.zeros(len(GRID)) for name, _, _ in sources}
    capacitance = []
    for k, phase in enumerate(phases):
        state = node_state(columns, rising + phase * period)
        text = frozen_deck(f"Octaphase ring stage 0 frozen at phase {phase:.3f}", circuit, state, special, tail_lines)
        figures = common.values(common.ngspice(text, f"bias{k:02d}", 10, BIAS))
        if "node_c" not in figures:
            raise common.BenchError(f"the frozen deck at phase {phase:.3f} printed no node capacitance")
        capacitance.append(figures["node_c"])
        spectra = table(common.workdir() / BIAS / "bias.txt")
        frequency = spectra["frequency"]
        gain = {None: 0.0, "r0": gains["r0"](phase), "r4": gains["r0"](phase + 0.5),
                "xring.xstage0.tail": gains["xring.xstage0.tail"](phase)}
        for name, drain, source in sources:
            scale = (weights[drain] - weights[source]) ** 2
            total = spectra[f"onoise_n.xring.xstage0.{name}"] / scale
            flicker = spectra[f"onoise_n.xring.xstage0.{name}_1overf"] / scale
            effective = gain[source] - gain[drain]
            white += effective ** 2 * (total[-1] - flicker[-1]) / len(phases)
            amplitude[name] += effective * np.sqrt(log_interpolate(frequency, flicker)) / len(phases)
    flicker_rate = sum(value ** 2 for value in amplitude.values())
    swing = max(columns["r0"]) - min(columns["r0"])
    return white, flicker_rate, float(np.mean(capacitance)) * swing / 2


def edge_jitter(columns, chain, edge_time, period, circuit, name):
    """Per-edge white jitter of a chain of stages, from each stage's noise current at its own crossing.

    A stage's edge moves by the noise charge gathered while its node swings to the crossing, (S_i / 2) * t
    over a window t of half the swing at the crossing's slope, divided by the charging current C * slope."""
    total = 0.0
    for index, net in enumerate(chain):
        wave = columns[net]
        level = (wave.max() + wave.min()) / 2
        swing = wave.max() - wave.min()
        times = columns["time"]
        sign = np.sign(wave - level)
        found = np.nonzero(sign[:-1] != sign[1:])[0]
        slopes = (wave[found + 1] - wave[found]) / (times[found + 1] - times[found])
        instants = times[found] + (level - wave[found]) / slopes
        before = np.nonzero((instants <= edge_time + 1e-13) & (instants > edge_time - period))[0]
        if len(before) == 0:
            raise common.BenchError(f"net {net} does not cross before the edge at {edge_time * 1e9:.3f} ns")
        slope = slopes[before[-1]]
        instant = instants[before[-1]]
        edge_time = instant
        special = {net: "vtarget", "__ac__": "vtarget"}
        tail_lines = ["ac lin 1 1e9 1e9", "let node_c = abs(imag(i(vtarget))) / (2 * pi * 1e9)",
                      "echo node_c = $&node_c", "noise v(sense) vtarget lin 1 1e10 1e10",
                      "setplot noise1", "let current_psd = onoise_spectrum",
                      "echo current_psd = $&current_psd"]
        text = frozen_deck(f"Octaphase {name} stage {net} frozen at its crossing",
                           circuit + ["hsense sense 0 vtarget 1"], node_state(columns, instant), special, tail_lines)
        figures = common.values(common.ngspice(text, f"{name}{index}", 10, EDGES))
        if "node_c" not in figures or "current_psd" not in figures:
            raise common.BenchError(f"the frozen deck of {net} printed no capacitance or noise")
        current = figures["node_c"] * abs(slope)
        window = swing / 2 / abs(slope)
        total += figures["current_psd"] / 2 * window / current ** 2
    return math.sqrt(total)


# Divider and detector on a 4 GHz clock through a phase buffer

def divider_circuit():
    lines = ["rclk clksource clkin 50", "xbuffer clkin ph0 vdd 0 phase_buffer"]
    lines += [f"xlane{lane} ph0 vdd 0 sampler_load" for lane in range(4)]
    lines += ["xdiv2 ph0 dividerclk div2 vdd 0 tspc_div2", "xcounter dividerclk ratio0 ratio1 fb vdd 0 tspc_counter",
              "cdiv2 div2 0 2f", "cfb fb 0 2f",
              "rpfdref pfdsource pfdref 50", "rpfdfb pfdsource pfdfb 50",
              "xpfd pfdref pfdfb up upb dn dnb vdd 0 pfd"]
    return lines


def divider_run(vdd):
    period = 1 / TARGET
    step = period / STEPS_PER_CYCLE
    lines = [common.deck_head("Octaphase divider and detector edges")]
    lines += ["vsupply vdd 0 {vdd}", "vratio0 ratio0 0 {vdd}", "vratio1 ratio1 0 0",
              f"vclk clksource 0 pulse(0 {{vdd}} 0.1n 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
              "vpfd pfdsource 0 pulse(0 {vdd} 1n 20p 20p 2n 4n)"]
    lines += divider_circuit()

    # The operating point of the dynamic divider fails at ff and -40 C, so the run starts cold and the
    # detector's second pulse, at 5 ns, is the one measured.
    lines += [f".ic v(vdd)={vdd:.4f} v(ratio0)={vdd:.4f}", ".options method=trap", ".control", "set wr_singlescale",
              "set wr_vecnames", f"tran {step:.4e} {DIVIDER_STOP:.3e} 0 {step:.4e} uic", "wrdata divider_all.txt all",
              "wrdata divider_edges.txt v(up) v(fb)", ".endc", ".end"]
    common.ngspice("\n".join(lines) + "\n", "divider", 10, RUNS)
    path = common.workdir() / RUNS / "divider_all.txt"
    columns = table(path)
    edges_path = common.workdir() / RUNS / "divider_edges.txt"
    up = crossings(edges_path, "v(up)", vdd / 2, "both", 4.9e-9, DIVIDER_STOP)
    if len(up) < 2:
        raise common.BenchError("the detector gave no up pulse with ref and fb together")
    pulse = up[1] - up[0]
    edges = crossings(edges_path, "v(fb)", vdd / 2, "rise", 1e-9, DIVIDER_STOP)
    if len(edges) == 0:
        raise common.BenchError("the divider gave no rising fb edge")
    jitter = edge_jitter(columns, DIVIDER_CHAIN, edges[-1], 1 / TARGET, divider_circuit(), "divider")
    return pulse, jitter


# .noise of the pump, and of the mux and converter

def pump_noise(vdd, trim):
    """Output current noise with both halves on, white and flicker apart.

    The bias split of the control path is left out. Its noise reaches both halves alike and cancels while
    both conduct."""
    lines = [common.deck_head("Octaphase pump output noise with both halves on")]
    lines += ["vsupply vdd 0 {vdd}", "iref vdd iref {20u/rscale}", "riref vdd iref 1meg noisy=0",
              "vupb upb 0 0", "vdn dn 0 {vdd}", "ven en 0 {vdd}",
              f"vhold vctrl 0 {VMID} ac 1", "hsense sense 0 vhold 1"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * ((trim >> bit) & 1):.4f}" for bit in range(5)]
    lines.append("xpump upb dn trim0 trim1 trim2 trim3 trim4 en iref vctrl vdd 0 charge_pump")
    _, devices = subckt_devices("charge_pump")
    flicker = " + ".join(f"onoise_n.xpump.{name}_1overf" for name, _, _, _ in devices)
    lines += [".options sparse", ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
              f"noise v(sense) vhold {NOISE_SWEEP} 1", "setplot noise1", f"let flicker = {flicker}",
              "wrdata pump_noise.txt onoise_spectrum flicker", ".endc", ".end"]
    common.ngspice("\n".join(lines) + "\n", "pump", 10, RUNS)
    spectra = table(common.workdir() / RUNS / "pump_noise.txt")
    total = log_interpolate(spectra["frequency"], spectra["onoise_spectrum"])
    flicker = log_interpolate(spectra["frequency"], spectra["flicker"])
    return total - flicker, flicker


def converter_noise(vdd, weight_vcn, weight_vcp, kv, code):
    """Noise of the mux and converter as a voltage at vtune, in all and by device. In lock the mux passes vctrl,
    so vctrl is held at vmid by an ideal source and the taps stay off the path."""
    sources = noisy_devices("converter", "xconverter") + noisy_devices("control_mux", "xmux")
    lines = [common.deck_head("Octaphase mux and converter noise referred to vtune")]
    lines += ["vsupply vdd 0 {vdd}", "iref vdd iref {20u/rscale}", "riref vdd iref 1meg noisy=0",
              "vsel0 sel0 0 0", "vsel1 sel1 0 0", f"vhold vctrl 0 {VMID} ac 1",
              "xmux vctrl sel0 sel1 iref vtune vpreset vdd 0 control_mux",
              f"iclock vdd irefclock {{{osc.clock_iref():g}/rscale}}", "riclock vdd irefclock 1meg noisy=0",
              *osc.range_levels(code, vdd),
              "vcpen cp_en 0 {vdd}",
              "xconverter vtune vcn vcp range0 range1 range2 rangeb0 rangeb1 rangeb2 cp_en irefclock vdd 0 converter",
              # ideal weighting in the bench: the ring's frequency noise over Kv
              f"bsum sum 0 v = ({weight_vcn:.6e} * v(vcn) + {weight_vcp:.6e} * v(vcp)) / {kv:.6e}",
              ".options sparse", ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
              f"noise v(sum) vhold {NOISE_SWEEP} 1", "setplot noise1", "wrdata converter_noise.txt onoise_spectrum",
              "wrdata converter_devices.txt " + " ".join(vector for vector, _ in sources), ".endc", ".end"]
    common.ngspice("\n".join(lines) + "\n", "vtune", 10, RUNS)
    spectra = table(common.workdir() / RUNS / "converter_noise.txt")
    total = log_interpolate(spectra["frequency"], spectra["onoise_spectrum"])
    by_device = table(common.workdir() / RUNS / "converter_devices.txt")
    missing = [vector for vector, _ in sources if vector not in by_device]
    if missing:
        raise common.BenchError(f"the converter's noise run wrote no spectrum for {', '.join(missing)}")
    devices = {name: log_interpolate(by_device["frequency"], np.maximum(by_device[vector], 1e-40))
               for vector, name in sources}
    # ngspice's device spectra add up to the output's, so a device left out shows here
    summed = sum(devices.values())
    if np.max(np.abs(summed / total - 1)) > 0.01:
        raise common.BenchError("the converter's device spectra do not add up to its output noise")
    return total, devices


def noisy_devices(cell, instance):
    """(ngspice noise vector, name) of every FinFET and resistor of a cell under its instance name."""
    _, finfets = subckt_devices(cell)
    text = re.sub(r"\n\+", " ", Path(common.env("SIGNOFF_NETLIST")).read_text())
    body = re.search(rf"^\.subckt\s+{cell}\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)[1]
    resistors = [line.split()[0].lower() for line in body.splitlines() if line[:1] in ("R", "r")]
    prefix = "" if cell == "converter" else "mux_"
    return ([(f"onoise_n.{instance}.{name}", prefix + name) for name, _, _, _ in finfets] +
            [(f"onoise_r.{instance}.{name}", prefix + name) for name in resistors])


# Files

def write(name, kind, psd, folder=None):
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise common.BenchError(f"the {name} spectrum has values that are not finite and positive")
    path = (folder or common.workdir()) / f"noise_{name}.txt"
    path.write_text(f"# injection = {kind}\n" + "".join(f"{f:.6e} {s:.6e}\n" for f, s in zip(GRID, psd)))
    return path


def run(corner, band=None, frequency=None, code=0):
    """Noise files at the given band, range code and frequency at vmid, or at the band that a search of the ring
    alone finds nearest 4 GHz at that range."""
    started = time.monotonic()
    vdd = corner["vdd"]
    kelvin = corner["temp"] + 273.15

    # converter at vmid and either side
    vtunes = (VMID - CONVERTER_STEP, VMID, VMID + CONVERTER_STEP)
    state = osc.converter_state(vtunes, vdd, "jitter", code)
    vcn, vcp, _ = state[VMID]
    vcn_slope = (state[vtunes[2]][0] - state[vtunes[0]][0]) / (2 * CONVERTER_STEP)
    vcp_slope = (state[vtunes[2]][1] - state[vtunes[0]][1]) / (2 * CONVERTER_STEP)

    if band is None:
        band, frequency = band_search(vdd, vcn, vcp)
    period = 1 / frequency
    kicks, stop = kick_times(period)
    unkicked_stop = KICK_START + UNKICKED_CYCLES * period

    # the kicked run takes the second core while the rest runs here
    (common.workdir() / RUNS).mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        kicked = pool.submit(common.ngspice, isf_deck(vdd, band, vcn, vcp, period, stop, kicks, "kicked"),
                             "kicked", 30, KICKED)

        common.ngspice(isf_deck(vdd, band, vcn, vcp, period, unkicked_stop, [], "unkicked"), "unkicked", 10, RUNS)

        # ring frequency against vcn and vcp, and Kv through the converter
        base, high_vcn, high_vcp = ring_frequencies(
            [(band, vcn, vcp), (band, vcn + SENSE_STEP, vcp), (band, vcn, vcp + SENSE_STEP)], vdd, "sense")
        weight_vcn = (high_vcn - base) / SENSE_STEP
        weight_vcp = (high_vcp - base) / SENSE_STEP
        kv = weight_vcn * vcn_slope + weight_vcp * vcp_slope
        if kv <= 0:
            raise common.BenchError(f"Kv through the converter is {kv:.3e} Hz/V, not positive")
        # trim as the calibration sets it, from the div2 count difference between vlo and vhi
        gain_count = kv * (VHI - VLO) * GAIN_CYCLES / FREF / 2
        trim = min(31, max(0, round(GAIN_CONSTANT * N / gain_count) - 1))

        pulse, divider_jitter = divider_run(vdd)
        pump_white, pump_flicker = pump_noise(vdd, trim)
        converter, converter_devices = converter_noise(vdd, weight_vcn, weight_vcp, kv, code)
        kicked.result()

    folder = common.workdir()
    columns = table(folder / RUNS / "unkicked_all.txt")
    ring_period, rising, points = isf(folder / KICKED / "kicked_diff.txt", folder / RUNS / "unkicked_diff.txt",
                                      kicks, period)
    if len(points.get("r0", [])) < 20:
        raise common.BenchError("fewer than 20 kicks on r0 were measured")
    gains = {node: (lambda phase, p=p: periodic(p, np.asarray(phase))) for node, p in points.items()}
    white, flicker_rate, qmax = ring_bias_noise(columns, rising, ring_period, gains)

    # Stage 0 stands for all four stages, which see the same cycle shifted. The file holds the single-sided
    # S_phi, twice the L(f) of Hajimiri and Lee, and is referred to 4 GHz at constant fractional frequency noise.
    stages = 4
    omega = 2 * math.pi * GRID
    ring = stages * (white + flicker_rate) / omega ** 2 * (TARGET * ring_period) ** 2
    ring_white = stages * white / omega ** 2 * (TARGET * ring_period) ** 2

    # buffer chain of phase 0 at its rising edge
    ph0_edges = [t for t in crossings(folder / RUNS / "unkicked_diff.txt", "v(ph0)", vdd / 2, "rise") if t > rising]
    if not ph0_edges:
        raise common.BenchError("ph0 has no rising edge in the unkicked run")
    buffer_jitter = edge_jitter(columns, BUFFER_CHAIN, ph0_edges[0], ring_period, ring_circuit(), "buffers")

    share = PUMP_SHARE_PULSES * pulse * FREF
    resistor = 4 * BOLTZMANN * kelvin * R_FILTER * corner["rscale"] / np.abs(
        R_FILTER * corner["rscale"] + 1 / (2j * math.pi * GRID * C1_FILTER * corner["cscale"])) ** 2

    # white edge jitter as a phase spectrum sampled once an edge, flat to half the edge rate
    divider = np.full(len(GRID), 2 * (2 * math.pi * FREF * divider_jitter) ** 2 / FREF)
    buffers = np.full(len(GRID), 2 * (2 * math.pi * TARGET * buffer_jitter) ** 2 / TARGET)

    # gated white noise keeps the share of its power, a gated slow noise the square of the share
    paths = [write("ring", "ring_phase", ring),
             write("pump", "vctrl_current", share * pump_white + share ** 2 * pump_flicker),
             write("resistor", "vctrl_current", resistor),
             write("converter", "vtune_voltage", converter),
             write("divider", "reference_phase", divider),
             write("buffers", "output_phase", buffers)]

    (folder / DEVICES).mkdir(exist_ok=True)
    DEVICE_PATHS.clear()
    DEVICE_PATHS.extend(write(f"{name}", "vtune_voltage", psd, folder / DEVICES)
                        for name, psd in sorted(converter_devices.items()))

    gamma = points["r0"][:, 1] * qmax
    FIGURES.clear()
    FIGURES.update({
        "band": band, "ring_ghz": 1 / ring_period / 1e9, "kv_ghz_per_v": kv / 1e9, "trim": trim,
        "gamma_rms_r0": float(np.sqrt(np.mean(gamma ** 2))), "qmax_fc": qmax * 1e15,
        "ring_l_1mhz_dbc": 10 * math.log10(float(np.interp(1e6, GRID, ring)) / 2),
        "ring_l_10mhz_dbc": 10 * math.log10(float(np.interp(1e7, GRID, ring)) / 2),
        "ring_white_share_1mhz_pct": 100 * float(np.interp(1e6, GRID, ring_white) / np.interp(1e6, GRID, ring)),
        "pfd_pulse_ps": pulse * 1e12, "divider_edge_jitter_fs": divider_jitter * 1e15,
        "buffer_edge_jitter_fs": buffer_jitter * 1e15, "run_seconds": time.monotonic() - started})
    return paths


# Rough check with a linear loop, the loop model does the real integration

def rough_jitter(paths, icp=30e-6, kv=3e9, resistance=10e3, c1=12e-12, c2=0.25e-12):
    s = 2j * math.pi * GRID
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    vco = 2 * math.pi * kv / s
    open_loop = icp / (2 * math.pi) * impedance * vco / N
    error = np.abs(1 / (1 + open_loop)) ** 2
    transfer = {"ring_phase": error, "vctrl_current": np.abs(impedance * vco) ** 2 * error,
                "vtune_voltage": np.abs(vco) ** 2 * error,
                "reference_phase": np.abs(N * open_loop / (1 + open_loop)) ** 2, "output_phase": np.ones(len(GRID))}
    shares = {}
    for path in paths:
        rows = path.read_text().splitlines()
        kind = rows[0].split("=")[1].strip()
        psd = np.array([float(row.split()[1]) for row in rows[1:]])
        phase = psd * transfer[kind]
        variance = float(np.sum((phase[1:] + phase[:-1]) / 2 * np.diff(GRID)))
        shares[path.stem.removeprefix("noise_")] = math.sqrt(variance) / (2 * math.pi * TARGET)
    return shares


def main():
    try:
        paths = run(common.corner())
    except common.BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print("note: phase noise and jitter are estimates from .noise and charge kicks, with BSIM-CMG's default "
          "flicker coefficients")
    for name, value in FIGURES.items():
        common.report(name, value)
    shares = rough_jitter(paths)
    for name, value in shares.items():
        common.report(f"rough_jitter_{name}_ps", value * 1e12)
    common.report("rough_jitter_total_ps", math.sqrt(sum(v ** 2 for v in shares.values())) * 1e12)
    print("wrote " + ", ".join(path.name for path in paths))


if __name__ == "__main__":
    main()
