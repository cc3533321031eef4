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
STOP = 5.6e-9            # at least ten cycles of the slowest band after SETTLE
LEAST_CYCLES = 10
CONVERTER_DRIFT = 1e-3   # vcn and vcp must move less than this over the window
SIGNAL = "v(ph0)"
PROBES = (SIGNAL, "v(xclock.vcn)", "v(xclock.vcp)")
WORKERS = 4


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
    """One session at one vtune that steps through bands and writes each run's waveform to its own file."""
    lines = [common.deck_head(f"Octaphase oscillator bench, {name}"), common.include("ring"),
             common.include("pll_clock")]
    lines += bench_cells()

    # Start-up from a kick on the first stage, with the supply and converter outputs at their operating
    # values. The whole clock path's operating point is skipped (uic) because, with the kick held, it fails
    # to converge in some bands at ff.
    vcn, vcp = state
    lines += [f".ic v(vdd)={vdd:.4f} v(vtune)={vtune:.4f} v(xclock.vcn)={vcn:.5f} v(xclock.vcp)={vcp:.5f} "
              f"v(xclock.r0)={vdd:.4f} v(xclock.r4)={vdd - 0.3:.4f}",
              ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"alter vtune dc={vtune:.4f}"]
    files = []
    for index, band in enumerate(runs):
        for bit in range(4):
            lines.append(f"alter vbit{bit} dc={vdd if (band >> bit) & 1 else 0}")
        files.append(f"{name}_{index:02d}.txt")
        lines += [f"tran {STEP:.0e} {STOP:.3e} uic", f"wrdata {files[-1]} {' '.join(PROBES)}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", files


def converter_drift(path):
    """Largest change of vcn and vcp between the start and the end of the measured window."""
    rows = path.read_text().split("\n")
    names = rows[0].split()
    columns = [names.index(probe) for probe in PROBES[1:]]
    samples = [[float(field) for field in row.split()] for row in rows[1:] if row.strip()]
    first = next(sample for sample in samples if sample[0] >= SETTLE)
    last = samples[-1]
    return max(abs(last[column] - first[column]) for column in columns)


def frequencies(runs, name, corner=None):
    """Frequency in Hz of each (band, vtune) run, after the start-up, over at least ten cycles."""
    corner = corner or common.corner()
    folder = common.workdir()
    for old in folder.glob(f"{name}_*.txt"):
        old.unlink()
    vtunes = sorted({vtune for _, vtune in runs})
    state = converter_state(vtunes, corner["vdd"], name)

    # one session a vtune, at most WORKERS at once, each in its own folder
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for group, vtune in enumerate(vtunes):
            bands = [band for band, point in runs if point == vtune]
            session = f"{name}_v{group}"
            text, files = deck(bands, corner["vdd"], vtune, state[vtune], session)
            jobs[vtune] = (bands, files, pool.submit(common.ngspice, text, session, 60, session))
        for bands, files, future in jobs.values():
            future.result()

    found = []
    for band, vtune in runs:
        bands, files, _ = jobs[vtune]
        path = folder / f"{name}_v{vtunes.index(vtune)}" / files[bands.index(band)]
        if not path.exists():
            raise common.BenchError(f"run {name} wrote no waveform for band {band} at vtune {vtune:.3f} V")
        drift = converter_drift(path)
        if drift > CONVERTER_DRIFT:
            raise common.BenchError(f"the converter moved {drift * 1e3:.2f} mV during the window of band {band} "
                                    f"at vtune {vtune:.3f} V, so its frequency is not a settled one")
        figures = common.values(common.measure("frequency", path, "--signal", SIGNAL, "--level", corner["vdd"] / 2,
                                               "--from", SETTLE, "--to", STOP))
        if figures.get("cycles", 0) < LEAST_CYCLES:
            raise common.BenchError(f"band {band} at vtune {vtune:.3f} V gave {figures.get('cycles', 0):.0f} cycles "
                                    f"after the start-up, fewer than {LEAST_CYCLES}")
        found.append(figures["frequency_hz"])
    return found


def run():
    corner = common.corner()
    vdd = corner["vdd"]
    window = (MARGIN, VMID, vdd - MARGIN)

    # every band at the window's ends and at vmid
    runs = [(band, vtune) for band in range(BANDS) for vtune in window]
    found = frequencies(runs, "osc_bands", corner)
    table = {band: found[3 * band:3 * band + 3] for band in range(BANDS)}
    path = common.workdir() / "osc_bands.txt"
    path.write_text("# band f_low f_mid f_high (Hz), vtune " + " ".join(f"{v:.3f}" for v in window) + " V\n" +
                    "".join(f"{band} {low:.6e} {middle:.6e} {high:.6e}\n"
                            for band, (low, middle, high) in table.items()))
    figures = common.values(common.measure("bands", path))
    for name in ("fmin_ghz", "fmax_ghz", "overlap_pct", "step_pct", "span_pct", "band0_vmid_ghz",
                 f"band{BANDS - 1}_vmid_ghz"):
        if name not in figures:
            raise common.BenchError(f"the band table gave no {name}")
        common.report(name, figures[name])

    # Kv of the band nearest the target, from two runs either side of vmid
    band = min(table, key=lambda b: abs(table[b][1] - TARGET))
    low, high = frequencies([(band, VMID - KV_OFFSET), (band, VMID + KV_OFFSET)], "osc_kv", corner)
    common.report("kv_ghz_per_v", (high - low) / (2 * KV_OFFSET) / 1e9)
    common.report("band_4ghz", band)
    common.report("f_4ghz_band_vmid_ghz", table[band][1] / 1e9)


def run_edges():
    """The two ends of the band range alone, for the crossings of the corners: band 0 at the bottom of the vtune
    window and at vmid, band 15 at vmid and at the top."""
    corner = common.corner()
    top = BANDS - 1
    runs = [(0, MARGIN), (0, VMID), (top, VMID), (top, corner["vdd"] - MARGIN)]
    low, low_vmid, high_vmid, high = frequencies(runs, "osc_edges", corner)
    common.report("band0_low_ghz", low / 1e9)
    common.report("band0_vmid_ghz", low_vmid / 1e9)
    common.report(f"band{top}_vmid_ghz", high_vmid / 1e9)
    common.report(f"band{top}_high_ghz", high / 1e9)
