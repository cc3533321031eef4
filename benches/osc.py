"""Bench osc: the ring with its converter and real loads, every band at both ends of the vtune window and at vmid."""
import common

VMID = 0.35
MARGIN = 0.15            # the vtune window is MARGIN to vdd - MARGIN
KV_OFFSET = 0.02         # Kv from runs this far either side of vmid
TARGET = 4e9             # the band nearest this at vmid gives Kv
BANDS = 16
STEP = 5e-12
STOP = 1.6e-9
SETTLE = 0.8e-9          # start-up, left out of the frequency
SIGNAL = "v(clk0)"


def bench_cells():
    """Supply, band drivers, converter, ring and the phase chains, as deck lines."""
    lines = ["vsupply vdd 0 {vdd}", f"vtune vtune 0 {VMID}"]

    # band bits through two kit inverters each, so they reach the ring with real edges
    lines += [".subckt band_driver a yb y vdd vss",
              "N1 yb a vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07",
              "N2 yb a vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07",
              "N3 y yb vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07",
              "N4 y yb vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07",
              ".ends"]
    for bit in range(4):
        lines.append(f"vbit{bit} bit{bit} 0 0")
        lines.append(f"xbit{bit} bit{bit} bandb{bit} band{bit} vdd 0 band_driver")

    phases = " ".join(f"ph{k}" for k in range(8))
    bands = " ".join(f"band{k}" for k in range(4)) + " " + " ".join(f"bandb{k}" for k in range(4))
    lines.append("xconverter vtune vcn vcp vdd 0 converter")
    lines.append(f"xring {phases} vcn vcp {bands} vdd 0 ring")

    # phase k is taken from stage k mod 4, its complement on the other input
    for k in range(8):
        lines.append(f"xd2s{k} ph{k} ph{(k + 4) % 8} d2s{k} vdd 0 d2s")
        lines.append(f"xbuffer{k} d2s{k} clk{k} vdd 0 phase_buffer")
        for lane in range(4):
            lines.append(f"xlane{k}_{lane} clk{k} vdd 0 sampler_load")
    return lines


def deck(runs, vdd, name):
    """One session that steps through (band, vtune) runs and writes each run's clk0 to its own file."""
    lines = [common.deck_head(f"Octaphase oscillator bench, {name}"), common.include("ring")]
    lines += bench_cells()

    # Start-up from a kick on the first stage. The operating point is skipped (uic) because, with the kick
    # held, it fails to converge in some bands at ff.
    lines += [f".ic v(ph0)={vdd:.4f} v(ph4)={vdd - 0.3:.4f}", ".options method=trap", ".control", "set wr_singlescale",
              "set wr_vecnames"]
    files = []
    for index, (band, vtune) in enumerate(runs):
        lines.append(f"alter vtune dc={vtune:.4f}")
        for bit in range(4):
            lines.append(f"alter vbit{bit} dc={vdd if (band >> bit) & 1 else 0}")
        files.append(f"{name}_{index:02d}.txt")
        lines += [f"tran {STEP:.0e} {STOP:.3e} uic", f"wrdata {files[-1]} {SIGNAL}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", files


def frequencies(runs, name, corner=None):
    """Frequency in Hz of each (band, vtune) run, after the start-up."""
    corner = corner or common.corner()
    text, files = deck(runs, corner["vdd"], name)

    # a waveform left from an earlier run must never stand in for a run that failed
    folder = common.workdir()
    for old in folder.glob(f"{name}_*.txt"):
        old.unlink()
    common.ngspice(text, name)
    found = []
    for (band, vtune), file in zip(runs, files):
        path = folder / file
        if not path.exists():
            raise common.BenchError(f"run {name} wrote no waveform for band {band} at vtune {vtune:.3f} V")
        figures = common.values(common.measure("frequency", path, "--signal", SIGNAL, "--level", corner["vdd"] / 2,
                                               "--from", SETTLE, "--to", STOP))
        if "frequency_hz" not in figures:
            raise common.BenchError(f"no frequency for band {band} at vtune {vtune:.3f} V in {path}")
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
