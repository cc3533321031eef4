"""Bench osc: the clock path with its real loads, every band at both ends of the vtune window and at vmid, at the
range that the controller's range search picks."""
import concurrent.futures
import math
import os
import re
import sys
import threading

import common

VMID = 0.35
MARGIN = 0.15            # the vtune window is MARGIN to vdd - MARGIN
KV_OFFSET = 0.02         # Kv from runs this far either side of vmid
TARGET = 4e9             # the band nearest this at vmid gives Kv
BANDS = 16
RATIO = 1                # divider code of /8, so the divider runs as in the loop at N = 16
N = 16
TREF = 4e-9
SEARCH_CYCLES = 16       # reference cycles a band trial counts
RANGES = 8
RANGE_BITS = 3
RANGE_STEP = 1.08          # the converter's nominal current step from one range code to the next
SEARCH_BAND = 8          # the range search counts band 8 on vmid
IREF = 20e-6             # iref is 20 uA / rscale, from a source with 1 MOhm in parallel
DRIFT_TEMPS = (-40, 25, 85)
CONVERTER_NODES = ("amp", "amid", "atail", "replica", "rtail", "vref", "vrefraw", "vswing", "vswingraw", "swingc",
                   "vcas", "vcasm", "cp_enb", "tuned", "dummy", "sa", "sb", "pbias", "ig", "fixraw", "fix")
DRIFT_SUPPLIES = (0.665, 0.70, 0.735)
STEP = 5e-12
# The ring's start-up from the kick and the converter's settling, left out of every window. Once the hold opens
# (HOLD_RELEASE), vcp settles from the converter's own operating point to its level in the running clock path, up
# to 2.8 mV away, with a time constant of about 0.3 ns. At ff with passives +20% (range 4, the edges bench in the
# clean-clone CI run of 4a31ace) a straight-line fit of vcp moved 1.1 mV from 1.0 ns over the cycles at which a
# frequency-only run halts, against the 1 mV of CONVERTER_DRIFT, and 0.55 mV from 1.2 ns.
SETTLE = 1.2e-9
STOP = 4.2e-9            # twelve cycles at 4 GHz after SETTLE, five down to 1.7 GHz
LEAST_CYCLES = 5
RISES_AFTER_SETTLE = LEAST_CYCLES + 2   # a run that gives a frequency alone halts at this many ph0 rises, a
                                        # cycle more than it needs, so a rise on its last sample still leaves five
CONVERTER_DRIFT = 1e-3   # vcn and vcp must move less than this over the window
HOLD_RELEASE = 0.3e-9    # vcn and vcp are held at their operating point until then
SIGNAL = "v(ph0)"
CONTROLS = ("v(xclock.vcn)", "v(xclock.vcp)")
RING_NODE = "v(xclock.r0)"
TAIL_NODE = "v(xclock.xring.xstage0.tail)"
PROBES = (SIGNAL, *CONTROLS, RING_NODE, TAIL_NODE)
SWING_TARGET = 0.345     # the replica holds the ring's low level this far below vdd
SWING_LEAST = 0.8 * SWING_TARGET
WORKERS = 4
SESSION_RUNS = 6         # runs in one ngspice session, so a vtune's sixteen bands spread over the workers

# A ring with too few cycles in the window is rerun with a window sized for 1.2 times LEAST_CYCLES at the rate
# that it showed after a start of two of its cycles, or LONG_STOP where it showed under two cycles; one still
# short of LEAST_CYCLES there is dead.
# Those runs keep the 5 ps step, because at ss and -40 C the bit drivers' nodes stopped the solver (time step
# too small) with steps of 20 ps and more, and with 10 ps on band 0 at range 0 on vlo.
LONG_STOP = 24e-9        # five cycles down to about 0.23 GHz

# Where a bench judges the divider, it is held in the count state just before fb rises (q0 to q4 = 1 0 1 1 0 at
# ratio 1, the /2 with q high), so its first fb edge comes within a ring cycle of the release and a complete fb
# period fits soon after. Started from 0 V, the counter first runs through states outside its count cycle and
# gives its first full period only after about 32 ring cycles. Each run then goes on past its stop, in the same
# session, until fb has risen twice after the release, or to DIVIDE_REACH times its window for N + 2 cycles at
# LEAST_CYCLES in the window.
# The divider's hold opens only while ph0 is well inside a low half-cycle, at HOLD_RELEASE or after it, and the
# phases tell where that is: ph1, ph2 and ph3 fall an eighth, a quarter and three eighths of a cycle after ph0.
# While ph0 is high the /2's output stage pulls q against its hold switch, so a release at a fixed time just
# before ph0 fell left a runt on the counter's clock, and at ff the counter then left its count cycle for the one
# fb period judged.
DIVIDER_STATE = {"xdiv2.q": 1, "xcounter.q0": 1, "xcounter.q1": 0, "xcounter.q2": 1, "xcounter.q3": 1,
                 "xcounter.q4": 0}
DIVIDE_REACH = (N + 2) / LEAST_CYCLES
RELEASE_SEARCHES = 4     # ph2 crossings waited for before the release falls back on ph0 alone


class Dead:
    """A point whose ring gave too few cycles even in the longer window."""

    def __init__(self, band, vtune, cycles, window):
        self.band, self.vtune, self.cycles, self.window = band, vtune, cycles, window

    def __str__(self):
        return (f"band {self.band} at vtune {self.vtune:.3f} V gave {self.cycles:.0f} cycles in "
                f"{self.window * 1e9:.1f} ns, fewer than {LEAST_CYCLES}")


class Divide:
    """The fb periods judged on the ring over the points of one bench, with the points that held no complete
    period."""

    def __init__(self):
        self.periods = 0
        self.wrong = 0
        self.points = 0
        self.short = []
        self.lock = threading.Lock()

    def add(self, band, vtune, code, figures):
        with self.lock:
            self.points += 1
            if figures is None:
                self.short.append(f"band {band} at vtune {vtune:.3f} V and range {code}")
                return
            self.periods += figures["periods"]
            self.wrong += figures["wrong"]
        if figures["wrong"]:
            print(f"divide error: band {band} at vtune {vtune:.3f} V and range {code} gave fb periods of "
                  f"{figures['count_min']:.0f} to {figures['count_max']:.0f} ring cycles, not {N}", file=sys.stderr,
                  flush=True)

    def report(self):
        common.report("divide_periods", self.periods)
        if self.short:
            common.withhold("divide_errors", f"{len(self.short)} of {self.points} points held no complete fb "
                            f"period, the first {self.short[0]}")
        else:
            common.report("divide_errors", self.wrong)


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
    for bit in range(RANGE_BITS):
        lines += [f"vrangebit{bit} range_set{bit} 0 0", f"xrange{bit} range_set{bit} range{bit} vdd 0 bit_driver"]
    lines += ["vcpen cp_en_set 0 {vdd}", "xcpen cp_en_set cp_en vdd 0 bit_driver"]
    lines += iref_source("iref")

    phases = " ".join(f"ph{k}" for k in range(8))
    lines.append(f"xclock vtune iref {phases} fb div2 band0 band1 band2 band3 range0 range1 range2 ratio0 ratio1 "
                 f"cp_en vdd 0 pll_clock")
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


def clock_iref():
    """The converter's input current at rscale 1: IREF times the bias split's ratio of its converter copy's fins
    to its diode's, for the decks that feed the converter from an ideal source."""
    fins = {}
    for line in bias_split()[1:-1]:
        fields = line.split()
        found = re.search(r"nfin=(\d+)", line)
        if found:
            fins[fields[0].lower()] = int(found.group(1))
    if "nbias" not in fins or "nclockbias" not in fins:
        raise common.BenchError("pll_core.sp's bias split has no Nbias or Nclockbias with a fin count")
    return IREF * fins["nclockbias"] / fins["nbias"]


def iref_source(node):
    """iref into the clock path through the core's own bias split, read from pll_core.sp: the reference's
    20 uA / rscale with 1 MOhm in parallel, and the split's converter copy on node. The pump's and the mux's
    copies run into ground, which leaves the split's diode as it is in the core."""
    return [*bias_split(), f"iiref irefsource 0 {{{IREF:g}/rscale}}", "riref irefsource 0 1meg",
            f"xirefsplit irefsource 0 0 {node} vdd 0 bias_split"]


def range_levels(code, vdd, prefix="range"):
    """The range bits and their complements as ideal levels, for the converter alone."""
    lines = []
    for bit in range(RANGE_BITS):
        high = (code >> bit) & 1
        lines += [f"v{prefix}{bit} {prefix}{bit} 0 {vdd if high else 0}",
                  f"v{prefix}b{bit} {prefix}b{bit} 0 {0 if high else vdd}"]
    return lines


def converter_state(vtunes, vdd, name, code=0, header=None):
    """vcn, vcp and the inner nodes of the converter alone at each vtune and a range code, so the clock path
    starts with them settled: {vtune: (vcn, vcp, {inner node: V})}."""
    lines = [common.deck_head(f"Octaphase converter operating points, {name}", header), "vsupply vdd 0 {vdd}",
             f"vtune vtune 0 {VMID}", *iref_source("iref"), *range_levels(code, vdd), "vcpen cp_en 0 {vdd}",
             "xconverter vtune vcn vcp range0 range1 range2 rangeb0 rangeb1 rangeb2 cp_en iref vdd 0 converter",
             ".control"]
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


def deck(runs, vdd, vtune, state, name, code=0, header=None, divider=False, halt=True):
    """One session at one vtune and range code that steps through (band, settle, stop, step) runs and writes each
    run's waveform to its own file. divider holds the divider's start state and runs each run on to two fb
    edges; otherwise a run halts at RISES_AFTER_SETTLE rises of ph0 where halt is set, and runs to its stop where
    not."""
    lines = [common.deck_head(f"Octaphase oscillator bench, {name}", header), common.include("ring"),
             common.include("pll_clock")]
    lines += bench_cells()

    # Start-up from a kick on the first stage. The whole clock path's operating point is skipped (uic) because,
    # with the kick held, it fails to converge in some bands at ff. The BSIM-CMG devices ignore .ic for their own
    # charges, so ideal switches hold vcn and vcp at the converter's operating point until HOLD_RELEASE.
    lines += [f".ic v(vdd)={vdd:.4f} v(vtune)={vtune:.4f} v(xclock.r0)={vdd:.4f} v(xclock.r4)={vdd - 0.3:.4f}",
              *converter_hold(state)]
    if divider:
        lines += hold({f"xclock.{node}": vdd * high for node, high in DIVIDER_STATE.items()}, "d", scripted=True)
    setting = [f"alter vtune dc={vtune:.4f}"]
    setting += [f"alter vrangebit{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(RANGE_BITS)]
    lines += [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames"]
    files = []
    probes = PROBES + ("v(fb)",) if divider else PROBES
    for index, (band, settle, stop, step) in enumerate(runs):
        # A run halted by stop stays pending, and the next run's stop at its window's end would then be refused
        # as a breakpoint in the past, so each run starts from a reset circuit with its settings made again.
        lines += (["reset"] if index else []) + setting
        for bit in range(4):
            lines.append(f"alter vbit{bit} dc={vdd if (band >> bit) & 1 else 0}")
        files.append(f"{name}_{index:02d}.txt")
        if divider:
            lines += run_to_fb_edges(step, settle, stop, vdd / 2)
        elif halt:
            lines += run_to_ring_rises(step, settle, stop, vdd / 2)
        else:
            lines.append(f"tran {step:.3e} {stop:.4e} uic")
        lines += [f"wrdata {files[-1]} {' '.join(probes)}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", files


def run_to_ring_rises(step, settle, stop, level):
    """A transient that halts once ph0 has risen RISES_AFTER_SETTLE times after settle, or at stop where it has
    not. The halts are on ph0's own crossings, which set no breakpoint, so every sample up to the last is as a run
    to stop would have it."""
    count = [*ring_rise_count(settle, level),
             "let ringnow = ringhigh[samples-1]",
             "let ended = time[samples-1]"]
    return [f"stop when v(ph0) > {level:.4f}",
            f"tran {step:.3e} {stop:.4e} uic",
            *count,
            f"while (ringrises lt {RISES_AFTER_SETTLE - 0.5}) and (ended lt {stop * (1 - 1e-6):.6e})",
            "  delete all",
            "  if ringnow gt 0.5",
            f"    stop when v(ph0) < {level:.4f}",
            "    resume",
            "    delete all",
            "  end",
            f"  stop when v(ph0) > {level:.4f}",
            "  resume",
            *(f"  {line}" for line in count),
            "end",
            "delete all"]


def ring_rise_count(settle, level):
    """Control lines that count ph0's rises after settle in ringrises, from the samples with vector sums, since a
    failed meas prints an error that voids the run."""
    return ["let samples = length(time)",
            f"let ringhigh = v(ph0) gt {level:.4f}",
            "let ringrise = ringhigh[1,samples-1] gt ringhigh[0,samples-2]",
            f"let ringinside = ringrise and (time[1,samples-1] ge {settle:.4e})",
            "let ringrises = mean(ringinside) * length(ringinside)"]


def last_time(path):
    """The time of a waveform file's last sample, where a run that halted early ends."""
    with open(path, "rb") as file:
        file.seek(0, os.SEEK_END)
        file.seek(max(0, file.tell() - 4096))
        rows = [row for row in file.read().decode().split("\n") if row.strip()]
    try:
        return float(rows[-1].split()[0])
    except (IndexError, ValueError):
        raise common.BenchError(f"{path} ends in no sample") from None


def run_to_fb_edges(step, settle, stop, level):
    """A transient that releases the divider on a ph0 low half-cycle, halts at stop and then, where the ring gave
    LEAST_CYCLES rises in its window, resumes until fb has risen twice after HOLD_RELEASE. The halt at stop leaves
    every sample up to stop as a run that ends there would have them."""
    reach = settle + (stop - settle) * DIVIDE_REACH
    # stop is set from the first step too, so the window's end is a breakpoint of the whole run
    return ["alter vd_release dc=1",
            f"stop when time > {HOLD_RELEASE:.4e}",
            f"stop when time > {stop:.4e}",
            f"tran {step:.3e} {max(stop, reach):.4e} uic",
            *divider_release(stop, level),
            *ring_rise_count(settle, level),
            f"let fbhigh = v(fb) gt {level:.4f}",
            "let fbrise = fbhigh[1,samples-1] gt fbhigh[0,samples-2]",
            f"let fbinside = fbrise and (time[1,samples-1] ge {HOLD_RELEASE:.4e})",
            "let fbrises = mean(fbinside) * length(fbinside)",
            f"if ringrises lt {LEAST_CYCLES - 0.5}",
            "  let fbrises = 2",
            "end",
            "let fbnow = fbhigh[samples-1]",
            "while fbrises lt 1.5",
            "  delete all",
            "  if fbnow gt 0.5",
            f"    stop when v(fb) < {level:.4f}",
            "    resume",
            "  end",
            "  delete all",
            f"  stop when v(fb) > {level:.4f}",
            "  resume",
            "  let fbrises = fbrises + 1",
            "  let fbnow = 1",
            "end",
            "delete all"]


def divider_release(stop, level):
    """From a transient halted at HOLD_RELEASE, opens the divider's hold switches at once where ph0 is in the
    middle half of a low half-cycle (ph1 low, ph3 high), and otherwise at the next fall of ph2, the middle of ph0's
    next low half-cycle, then runs on to stop. Where ph0's low half is too short for that (near 11 GHz its duty
    falls to about 20%), the release comes at ph0's next fall below a quarter of vdd, where the /2's clocked
    pull-down is off. The halts that look for the release are on voltages, since a halt on time also sets a
    breakpoint that moves the solver's time grid and with it every interpolated crossing. A ring that gives
    neither before stop leaves the divider held, so its point shows no fb period."""
    inside = ["let samples = length(time)",
              f"let inside = (v(ph0) lt {level:.4f}) and (v(ph1) lt {level:.4f}) and (v(ph3) gt {level:.4f})",
              "let found = inside[samples-1]"]
    return [*inside,
            f"let phase2 = v(ph2) gt {level:.4f}",
            "let searches = 0",
            f"while (found lt 0.5) and (time[samples-1] lt {stop:.4e}) and (searches lt {RELEASE_SEARCHES})",
            "  delete all",
            "  if phase2[samples-1] gt 0.5",
            f"    stop when v(ph2) < {level:.4f}",
            "  else",
            f"    stop when v(ph2) > {level:.4f}",
            "  end",
            f"  stop when time > {stop:.4e}",
            "  resume",
            "  let searches = searches + 1",
            *(f"  {line}" for line in inside),
            f"  let phase2 = v(ph2) gt {level:.4f}",
            "end",
            "delete all",
            f"if (found lt 0.5) and (time[length(time)-1] lt {stop:.4e})",
            "  let samples = length(time)",
            f"  let phase0 = v(ph0) gt {level:.4f}",
            "  if phase0[samples-1] lt 0.5",
            f"    stop when v(ph0) > {level:.4f}",
            f"    stop when time > {stop:.4e}",
            "    resume",
            "    delete all",
            "  end",
            f"  if time[length(time)-1] lt {stop:.4e}",
            f"    stop when v(ph0) < {level / 2:.4f}",
            f"    stop when time > {stop:.4e}",
            "    resume",
            "    delete all",
            "    let samples = length(time)",
            f"    let deep = (v(ph0) lt {level / 2:.4f}) and (time lt {stop:.4e})",
            "    let found = deep[samples-1]",
            "  end",
            "end",
            "if found gt 0.5",
            "  alter vd_release dc=0",
            "end",
            f"if time[length(time)-1] lt {stop:.4e}",
            f"  stop when time > {stop:.4e}",
            "  resume",
            "end",
            "delete all"]


def hold(nodes, tag, scripted=False):
    """.ic values and ideal switches that hold {node: V} until HOLD_RELEASE, or, where scripted, until the control
    script sets v{tag}_release to 0."""
    release = "dc 1" if scripted else f"pwl(0 1 {HOLD_RELEASE:.3e} 1 {HOLD_RELEASE + 10e-12:.3e} 0)"
    lines = [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in nodes.items()),
             f"v{tag}_release {tag}_release 0 {release}",
             f".model {tag}_hold sw vt=0.5 vh=0 ron=10 roff=1e15"]
    for index, (node, value) in enumerate(nodes.items()):
        lines += [f"v{tag}_hold{index} {tag}_hold{index} 0 {value:.6f}",
                  f"s{tag}_hold{index} {tag}_hold{index} {node} {tag}_release 0 {tag}_hold"]
    return lines


def converter_hold(state, prefix="xclock.", tag="c", iref="iref"):
    """.ic values and ideal switches that hold the clock path's vcn, vcp and the converter's inner nodes at their
    operating point until HOLD_RELEASE; the replica's amplifier otherwise takes nanoseconds to recover from
    nodes that start at 0 V. iref names the converter's iref input in the deck, which carries its filter
    capacitor."""
    vcn, vcp, inner = state
    nodes = {f"{prefix}vcn": vcn, f"{prefix}vcp": vcp}
    nodes.update({f"{prefix}xconverter.{node}": value for node, value in inner.items() if node != "iref"})
    nodes[iref] = inner["iref"]
    return hold(nodes, tag)


def converter_drift(path, settle):
    """Largest change of vcn and vcp over the measured window, from a straight-line fit of each, so the ring's
    ripple on them does not count as drift."""
    rows = path.read_text().split("\n")
    names = rows[0].split()
    columns = [names.index(probe) for probe in CONTROLS]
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


def sessions(runs, name, corner, state, code=0, header=None, divider=False, halt=True):
    """Run {vtune: [(band, settle, stop, step)]} as sessions of at most SESSION_RUNS runs at one vtune, at most
    WORKERS at once, each in its own folder, and return {(band, vtune): (path, settle, stop)}."""
    jobs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for group, (vtune, every) in enumerate(sorted(runs.items())):
            for part in range(0, len(every), SESSION_RUNS):
                points = every[part:part + SESSION_RUNS]
                session = f"{name}_v{group}" + (f"_{part // SESSION_RUNS}" if len(every) > SESSION_RUNS else "")
                text, files = deck(points, corner["vdd"], vtune, state[vtune], session, code, header, divider, halt)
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
            # a run that halted before its stop is measured up to its last sample
            found[(band, vtune)] = (path, settle, min(stop, last_time(path)))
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


def ring_levels(path, settle, stop, vdd):
    """The ring's single-ended swing (vdd less the low level of a ring node), the lowest voltage across a cell's
    tail, and the lowest and highest of vcn and vcp over the measured window."""
    window = ("--from", settle, "--to", stop)
    found = {}
    for name, probe in (("ring", RING_NODE), ("tail", TAIL_NODE), ("vcn", CONTROLS[0]), ("vcp", CONTROLS[1])):
        figures = common.values(common.measure("levels", path, "--signal", probe, *window))
        if "low_v" not in figures or "high_v" not in figures:
            raise common.BenchError(f"the levels of {probe} in {path.name} were not printed")
        found[name] = figures
    return {"swing": vdd - found["ring"]["low_v"], "tail": found["tail"]["low_v"],
            "control_low": min(found["vcn"]["low_v"], found["vcp"]["low_v"]),
            "control_high": max(found["vcn"]["high_v"], found["vcp"]["high_v"])}


def divided(path, level):
    """The count of ring cycles in each fb period after HOLD_RELEASE, or None where no period is complete."""
    window = ("--level", level, "--from", HOLD_RELEASE)
    if common.values(common.measure("crossings", path, "--signal", "v(fb)", *window, "--edge", "rise"))["count"] < 2:
        return None
    figures = common.values(common.measure("count", path, "--clock", SIGNAL, "--divided", "v(fb)", *window,
                                           "--expect", N))
    for name in ("periods", "wrong", "count_min", "count_max"):
        if name not in figures:
            raise common.BenchError(f"the divide count of {path.name} gave no {name}")
    return figures


def frequencies(runs, name, corner=None, dead_allowed=False, code=0, header=None, divide=None, levels=None,
                stop=STOP, halt=True):
    """Frequency in Hz of each (band, vtune) run at range code, after the start-up, over LEAST_CYCLES cycles or
    more. A run with too few cycles is rerun once with a longer window; one still short is a Dead point where
    dead_allowed, and fails the bench otherwise. header, where given, replaces the corner's header file, and
    corner then holds the vdd that it sets. divide, a Divide, judges the fb periods of every point. levels, a
    dict, gains the ring_levels of every live point as {(code, band, vtune): figures}. stop ends the first
    window; a point without divide halts at RISES_AFTER_SETTLE rises where halt is set, and runs to stop where
    not."""
    corner = corner or common.corner()
    folder = common.workdir()
    for old in folder.glob(f"{name}_*.txt"):
        old.unlink()
    level = corner["vdd"] / 2
    vtunes = sorted({vtune for _, vtune in runs})
    state = converter_state(vtunes, corner["vdd"], name, code, header)

    first = {vtune: [(band, SETTLE, stop, STEP) for band, point in runs if point == vtune] for vtune in vtunes}
    found = {}
    again = {}
    divider = divide is not None
    for (band, vtune), (path, settle, stop) in sessions(first, name, corner, state, code, header, divider, halt).items():
        cycles, frequency = measured(path, band, vtune, settle, stop, level)
        if cycles >= LEAST_CYCLES:
            found[(band, vtune)] = frequency
            if divider:
                divide.add(band, vtune, code, divided(path, level))
            if levels is not None:
                levels[(code, band, vtune)] = ring_levels(path, settle, stop, corner["vdd"])
            continue
        if cycles >= 2:
            period = 1 / frequency
            settle = max(SETTLE, 2 * period)
            stop = min(LONG_STOP, settle + 1.2 * LEAST_CYCLES * period)
        else:
            settle, stop = 2 * SETTLE, LONG_STOP
        # stop as the deck writes it, so the measured window ends on the last sample
        stop = float(f"{stop:.4e}")
        again.setdefault(vtune, []).append((band, settle, stop, STEP))

    if again:
        for (band, vtune), (path, settle, stop) in sessions(again, f"{name}_long", corner, state, code, header,
                                                            divider, halt).items():
            cycles, frequency = measured(path, band, vtune, settle, stop, level)
            if divider:
                divide.add(band, vtune, code, divided(path, level) if cycles >= LEAST_CYCLES else None)
            if cycles >= LEAST_CYCLES:
                found[(band, vtune)] = frequency
                if levels is not None:
                    levels[(code, band, vtune)] = ring_levels(path, settle, stop, corner["vdd"])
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


def search_count(frequency):
    """div2 edges in one band trial; a dead ring counts none."""
    return math.floor(frequency / 2 * SEARCH_CYCLES * TREF) if live(frequency) else 0


def search_target(n=N):
    return SEARCH_CYCLES * n // 2


def range_target(n=N):
    """The range search keeps the smallest range whose band 8 on vmid counts the band search's target and an
    eighth of N more, about 1.5% above it, which leaves band 8 in the middle of the window that band 0 and band 15
    at vmid allow."""
    return search_target(n) + n // 8


def range_search(count, n=N):
    """The controller's range search on count(code), band 8's count on vmid: a successive approximation from the
    top bit for the largest code that falls short, then the code above it. Code 0 is tried only when every trial
    reached the target, and the top code is kept without a further trial when every trial fell short."""
    code = 0
    for bit in (4, 2, 1):
        if count(code | bit) < range_target(n):
            code |= bit
    if code == RANGES - 1:
        return code
    if code > 0:
        return code + 1
    return 0 if count(0) >= range_target(n) else 1


def pick_range(corner=None, n=N, measured=None, divide=None):
    """The controller's range search on transistor runs, as octaphase_ctrl makes it. measured, {(code, band, vtune):
    Hz}, gains every point run."""
    measured = {} if measured is None else measured

    def count(code):
        key = (code, SEARCH_BAND, VMID)
        if key not in measured:
            measured[key] = frequencies([(SEARCH_BAND, VMID)], f"range{code}", corner, dead_allowed=True, code=code,
                                        divide=divide)[0]
        return search_count(measured[key])

    return range_search(count, n)


def band_search(count, target):
    """The controller's band search: successive approximation from the top bit on count(band), then the nearer
    of b and b + 1 to target."""
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if count(trial) <= target:
            band = trial
    if band < BANDS - 1 and abs(count(band + 1) - target) < abs(count(band) - target):
        band += 1
    return band


def searched_range(corner, divide, trials):
    """The range code that the controller's range search picks at N = 16, printed as a figure. trials,
    {(code, band, vtune): Hz}, gains the search's trials."""
    code = pick_range(corner, measured=trials, divide=divide)
    common.report("range", code)
    return code


def report_trials(trials):
    """Every search trial measured, and the fastest of them as a figure."""
    for (code, band, vtune), value in sorted(trials.items()):
        speed = f"{value / 1e9:.3f} GHz" if live(value) else "dead"
        print(f"search trial: range {code}, band {band} at vtune {vtune:.3f} V, {speed}", file=sys.stderr, flush=True)
    running = [value for value in trials.values() if live(value)]
    if running:
        common.report("search_fastest_ghz", max(running) / 1e9)


def run():
    corner = common.corner()
    vdd = corner["vdd"]
    window = (MARGIN, VMID, vdd - MARGIN)
    divide = Divide()
    trials = {}
    code = searched_range(corner, divide, trials)

    # Every band at the window's ends and at vmid, and beside them every band at vmid one range up for the swing.
    # The divider is judged at the band range's ends, its lowest and highest frequencies, as at the crossings;
    # the other points give a frequency and a swing alone, and halt once they have them.
    runs = [(band, vtune) for band in range(BANDS) for vtune in window]
    ends = [(0, window[0]), (0, VMID), (BANDS - 1, VMID), (BANDS - 1, window[2])]
    inner = [point for point in runs if point not in ends]
    levels = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        edge = pool.submit(frequencies, ends, "osc_ends", corner, True, code, None, divide, levels)
        main = pool.submit(frequencies, inner, "osc_bands", corner, True, code, None, None, levels)
        upper = pool.submit(swing_points, corner, code + 1, None, levels) if code + 1 < RANGES else None
        measured_points = dict(zip(ends, edge.result())) | dict(zip(inner, main.result()))
        above = upper.result() if upper else []
    found = [measured_points[point] for point in runs]
    report_swing(levels, [value for value in found + above if not live(value)])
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

    # the band search's trials, from the bands at vmid
    def count(band):
        trials[(code, band, VMID)] = table[band][1]
        return search_count(table[band][1])

    band_search(count, search_target())
    report_trials(trials)

    candidates = [band for band in table if live(table[band][1])]
    if candidates:
        kv(corner, code, table, candidates)
    else:
        common.withhold("kv_ghz_per_v", "no band oscillates at vmid")
    divide.report()


def swing_points(corner, code, divide, levels):
    """Every band at vmid at one range code, for the ring's swing alone."""
    return frequencies([(band, VMID) for band in range(BANDS)], f"swing_range{code}", corner, dead_allowed=True,
                       code=code, divide=divide, levels=levels)


def report_swing(levels, dead):
    """The lowest single-ended swing of the ring over the points in levels, with the range, band and vtune where it
    sits. Every point must give edges at the phase buffer, so a dead one withholds the figure."""
    if dead:
        common.withhold("swing_min_v", f"{len(dead)} of the swing's points give no edges at the phase buffer, the "
                        f"first {dead[0]}")
        return
    (code, band, vtune), lowest = min(levels.items(), key=lambda item: item[1]["swing"])
    common.report("swing_min_v", lowest["swing"])
    common.report("swing_range", code)
    common.report("swing_band", band)
    common.report("swing_vtune_v", vtune)
    common.report("swing_max_v", max(figures["swing"] for figures in levels.values()))


def kv(corner, code, table, candidates):
    """Kv of the band nearest the target, from two runs either side of vmid. Both run on to STOP, fourteen cycles
    at 4 GHz, and do not halt at six: their frequencies differ by about 3%, so each one's scatter comes about 35
    times larger into Kv."""
    band = min(candidates, key=lambda b: abs(table[b][1] - TARGET))
    low, high = frequencies([(band, VMID - KV_OFFSET), (band, VMID + KV_OFFSET)], "osc_kv", corner, dead_allowed=True,
                            code=code, halt=False)
    common.report("band_4ghz", band)
    common.report("f_4ghz_band_vmid_ghz", table[band][1] / 1e9)
    if live(low) and live(high):
        common.report("kv_ghz_per_v", (high - low) / (2 * KV_OFFSET) / 1e9)
    else:
        common.withhold("kv_ghz_per_v", str(low if not live(low) else high))


def run_edges():
    """The two ends of the band range alone, for the crossings of the corners: band 0 at the bottom of the vtune
    window and at vmid, band 15 at vmid and at the top, at the searched range, with the ring's swing over every band
    at vmid of that range and the next one up. At a corner as it stands, where the osc bench has those points, the
    frequency's drift over temperature and supply instead. The headroom point runs in both."""
    corner = common.corner()
    divide = Divide()
    trials = {}
    code = searched_range(corner, divide, trials)
    report_trials(trials)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        headroom = pool.submit(run_headroom, corner, divide)
        if own_corner(corner):
            run_drift(corner, code, divide)
        else:
            run_crossing(corner, code, divide, swing=not os.environ.get("SIGNOFF_CLKWIRE"))
        headroom.result()
    divide.report()


def run_crossing(corner, code, divide, swing):
    """The band range's ends at a crossing, with every band at vmid of the searched range and the next one up for
    the ring's swing where swing is set. The doubled-wire runs take the ends alone. The divider is judged on the
    ends, the lowest and highest frequencies of the range; the swing's other points halt once they have their
    cycles."""
    top = BANDS - 1
    ends = [(0, MARGIN), (0, VMID), (top, VMID), (top, corner["vdd"] - MARGIN)]
    inner = [(band, VMID) for band in range(1, top)] if swing else []
    levels = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        main = pool.submit(frequencies, ends, "osc_edges", corner, True, code, None, divide, levels)
        middle = pool.submit(frequencies, inner, "osc_inner", corner, True, code, None, None, levels) \
            if inner else None
        upper = pool.submit(swing_points, corner, code + 1, None, levels) if swing and code + 1 < RANGES else None
        found = main.result()
        between = middle.result() if middle else []
        above = upper.result() if upper else []
    if swing:
        at_vmid = {key: value for key, value in levels.items() if key[2] == VMID}
        report_swing(at_vmid, [value for value in found[1:3] + between + above if not live(value)])
    for name, value in zip(("band0_low_ghz", "band0_vmid_ghz", f"band{top}_vmid_ghz", f"band{top}_high_ghz"), found):
        report_point(name, value)


def run_headroom(corner, divide):
    """The largest current that the cell carries: the top range and band 15 at the top of the vtune window. The
    ring must still reach the top of the range there with its swing, its tail and vcn and vcp inside the rails."""
    top = BANDS - 1
    levels = {}
    value = frequencies([(top, corner["vdd"] - MARGIN)], "osc_headroom", corner, True, RANGES - 1, None, divide,
                        levels)[0]
    report_point(f"band{top}_high_top_range_ghz", value)
    if not live(value):
        common.withhold("headroom_swing_v, headroom_tail_v, headroom_rail_margin_v", str(value))
        return
    (figures,) = levels.values()
    common.report("headroom_swing_v", figures["swing"])
    common.report("headroom_tail_v", figures["tail"])
    common.report("headroom_rail_margin_v", min(figures["control_low"], corner["vdd"] - figures["control_high"]))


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


def run_drift(corner, code, divide):
    """Band 8 on vmid at the searched range, held while the temperature runs over DRIFT_TEMPS and, at the corner's
    temperature, while vdd runs over DRIFT_SUPPLIES, at the corner's process and passives."""
    points = sorted({(temp, corner["vdd"]) for temp in DRIFT_TEMPS} |
                    {(corner["temp"], vdd) for vdd in DRIFT_SUPPLIES})
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for index, (temp, vdd) in enumerate(points):
            header = common.header_at(f"drift_header_{index}", temp, vdd)
            setting = dict(corner, temp=temp, vdd=vdd)
            jobs[(temp, vdd)] = pool.submit(frequencies, [(SEARCH_BAND, VMID)], f"drift{index}", setting, True, code,
                                            header, divide)

        found = {point: job.result()[0] for point, job in jobs.items()}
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
    divide = Divide()
    trials = {}
    code = searched_range(corner, divide, trials)
    report_trials(trials)
    runs = [(band, vtune) for band in (7, 8) for vtune in window]
    found = frequencies(runs, "osc_order", corner, dead_allowed=True, code=code, divide=divide)
    report_point("band7_vmid_ghz", found[1])
    report_point("band8_vmid_ghz", found[4])
    divide.report()
    dead = [value for value in found if not live(value)]
    if dead:
        common.withhold("overlap_78_pct", str(dead[0]))
        return
    figures = band_table([found[0:3], found[3:6]], "osc_order", window, first=7)
    if "overlap_pct" not in figures:
        raise common.BenchError("the band table of bands 7 and 8 gave no overlap_pct")
    common.report("overlap_78_pct", figures["overlap_pct"])
