# Loop model

The loop model runs the Verilated `octaphase_ctrl` inside an event-driven model of the analog loop. Reference edges, ring edges (counted through the /2 and the /7, /8 or /9 counter), PFD edges and the PFD's reset are the events. Between two events every current is constant, so the filter and the converter pole are solved in closed form rather than stepped. Only the ring's phase is integrated numerically, by Simpson's rule over steps of at most 100 ps, and each ring edge is placed where that phase reaches a whole cycle.

The filter is written in its total charge q = C1·vmid + C2·vctrl and the voltage u = vctrl − vmid across R, which decouple:

```
dq/dt = I − (q − Ct·vpreset)/τp          (the second term only while preset is closed)
du/dt = I/C2 − u/τ2 − u/τp               τ2 = R·C1·C2/Ct, Ct = C1 + C2
```

The converter output follows the mux through one pole, and the ring's frequency is f(vtune, band, range). The band tables are measured at one range code and read through a monotone piecewise cubic, extended linearly beyond its ends. At any other range we scale them by the ratio of band 8's frequencies at vmid, so at range r the ring runs at f_band(vtune) × `ring_range_f_hz`[r] / `ring_range_f_hz`[`ring_range`]. The controller's band and range outputs pick the curve and the scale. The PFD is tri-state: up rises with the reference, down with the feedback (each `pfd_delay_s` late), and both reset `pfd_min_pulse_s` after the second one rises. The pump gives the trim code's up or down current while its half is on and that half's leakage while it is off. Each filter node is clamped to the supply, which stands in for the pump running out of headroom.

## Parameters

One text file per corner, written by the model bench, holds one `name = value` per line, lists separated by commas and `#` starting a comment (see `tests/cases/model/logic_parameters.txt`, which is a made-up input, not a measurement). The ring is described by these keys:

| Key | Value |
|---|---|
| `ring_vtune_v` | vtune points of the band tables, ascending |
| `ring_f_hz_band0` to `ring_f_hz_band15` | frequency at each vtune point, measured at range `ring_range` |
| `ring_range` | the range code of the band tables, an integer from 0 to 7 |
| `ring_range_f_hz` | band 8 with vtune at vmid at range codes 0 to 7, eight positive values that ascend |

For example, `ring_range = 1` with `ring_range_f_hz = 3.98e9, 4.30e9, 4.64e9, 5.02e9, 5.42e9, 5.85e9, 6.32e9, 6.82e9` runs the ring at range 0 at 1/1.08 of its tables and at range 7 at 1.59 times them.

The pump's currents `pump_up_a_codeK` and `pump_dn_a_codeK` are the currents held on, as the model bench measures them. In lock the detector's pulses last 50 to 80 ps, and there the pump gives a different current: the pulse ends before the legs' bias gates and stack nodes have settled from their switches' kick, so at ff trim 23 gives 0.70 of its held current, at tt trim 13 0.93 and at ss trim 7 1.09. The pulse currents of separate codes do not add up to those of their sum, so the loop bench measures the pulse current at the trim that it runs (fb 25 ps late and then early, the charge that each half gains over 25 ps) and scales every code's held current by that trim's ratio before the `step` run. Its ring curve holds the chosen band at the calibration's three points and at two more 25 mV either side of vmid, because at ss the curve bends between vlo and vmid and three points put Kv at the lock point 15% high.

Every key is required. A missing, repeated or unknown key, a line without `=`, a value that is not a number, a band table of the wrong length, or range keys that break the rules above stop the program with a message and exit status 1.

## Commands

```
make -C model            # build/octaphase_model, build/octaphase_logic_bench, build/test_model
make -C model test       # known-answer tests
```

| Command | Figures |
|---|---|
| `octaphase_model analyse PARAMS` | per rate (`_N14`, `_N16`, `_N18`): `band`, `range`, `trim`, `gain_count`, `vtune_v`, `kv_ghz_per_v`, `icp_ua`, `gain_spread`, `bw_mhz`, `pm_deg`, `damping`; then `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg`, `gain_spread_min`, `gain_spread_max` |
| `octaphase_model lock PARAMS` | `lock_time_us` (worst), `lock_time_reset_us`, `lock_time_rate_change_us`, the worst case as `lock_worst_n`, `lock_worst_from_n` (0 after reset release), `lock_worst_band`, `lock_worst_range`, `lock_worst_phase`, and `lock_cases` |
| `octaphase_model step PARAMS --band B --range C --trim T --ratio R --vctrl V --mid V --error PS [--baseline PS] --table FILE [--out FILE]` | `agreement_pct`, `cycles` |
| `octaphase_model jitter PARAMS noise_SOURCE.txt...` | `jitter_ps` and `jitter_ps_SOURCE` per file |
| `octaphase_model phase-noise PARAMS noise_SOURCE.txt...` | a table of L(f) in dBc/Hz, total and per file, 10 kHz to 125 MHz |
| `octaphase_model margin --icp A --kv HZ_PER_V --n N --r OHM --c1 F --c2 F --pole HZ --tref S` | `bw_mhz`, `pm_deg`, `damping` |
| `octaphase_logic_bench PARAMS LOW_SUPPLY_PARAMS` | one `case NAME pass\|FAIL reason` line per case, then `failures` and `cases` |

`analyse` calibrates from reset release at each rate with the RTL and reads the open loop at the locked point, L(s) = Icp/(2π) · Z(s) · 2π·Kv/s · 1/N · 1/(1 + s/ωp) · e^(−s·Tref/2). Kv is the slope of the chosen band's curve at the chosen range and the locked vtune, and Icp the mean of the up and down currents at the chosen trim. The damping is R·C1/2 · sqrt(Icp·Kv/(N·Ct)), and the gain spread is Icp·Kv/N over the plan's 30 µA × 3 GHz/V / 16.

`lock` starts from reset release at every preset band, preset range and rate with three reference phases, and changes rate both ways between every pair of rates with auto_relock set. Each lock time therefore includes the controller's 200 ns bias wait and its range search. The lock time is the later of the lock flag's last rise and the first comparison after which the PFD error stays within ±5 ps of the mean of the last 20. A reference edge is compared only once its nearest feedback edge is known, so a run that stops on a reference edge with fb due just after it leaves that edge out. A case that does not lock within 20 µs fails the command.

`margin` reads the same open loop at one point from figures measured on the blocks. It runs no ring and holds no band, so it takes no range.

`step` runs the loop closed at the given band, range, trim and filter voltages, with the controller bypassed, so that the first comparison sees the given error (fb minus ref in ps, positive when fb is late). The table is `measure phase-error --table` output from that comparison on. The model's sequence is written as `t_ref error` rows to `--out`, by default the table's name with `.model` added.

`jitter` calibrates at N = 16 and shapes each spectrum by the closed loop's transfer from its injection point to the output phase, then integrates it from 10 kHz to 125 MHz on a log grid with log-log interpolation. A file that does not cover that band fails. The spectra are taken as one-sided.

| Injection | Transfer to the output phase |
|---|---|
| `vctrl_current` | Z · Hc · 2πKv/s / (1 + L) |
| `vtune_voltage` | Hc · 2πKv/s / (1 + L) |
| `ring_phase` | 1 / (1 + L) |
| `output_phase` | 1 |
| `reference_phase` | N · L / (1 + L) |

## Logic bench

The bench closes the RTL's loops around the model. Each calibration check below means a range the search must keep (the smallest code whose band 8 at vmid counts the band target and N/8 more, in integer division, or range 7, either side when within one count), the band nearest the target at vmid within 1% at that range, D within ±2 of the table's, trim + 1 = round(C·N/D) and the band register reading back band and range.

| Cases | Checks |
|---|---|
| start at each rate from every preset band and preset range (384) | lock within 4 µs, one pump start, no cal_fail or lol, the calibration checks |
| rate change with auto_relock, six changes × eight phases | one calibration after the write, lock within 4 µs, no lol, the calibration checks |
| band 15 at range 7 too slow with vhi, band 0 at range 0 too fast with vlo, D below 16, trim above 31, trim below 0 (C = 1) | cal_fail set once and held, pump off, vmid selected; the C = 1 case then locks after C = 36 and a recalibrate |
| loss of lock (the ring jumps to 0.6 of its frequency) | lol set once; with auto_relock one calibration and relock within 4 µs, without it lol held until clear_lol |
| drift of ±8% over 10 µs after lock, at each rate | no lol, lock held, no recalibration |
| targets just past band 0 at range 0 (N = 14) and band 15 at range 7 (N = 18) at vmid | the edge band is kept and locks |
| range search at each rate, with band 8 at vmid 3% short of the range target at range 7, 5% short at range 6, and 3% past and 3% short at range 0 | ranges 7, 7, 0 and 1 kept, the range output through the trials of the search and no others (4 6 7, or 4 2 1 0), lock within 4 µs, the calibration checks |
| band 15 short with vhi (compressed bands, N = 18, the ring dropping to 0.85 of its speed between the range and band searches), band 0 past the target with vlo (range 4 at twice range 3, N = 16) | ranges 3 4 2 3 4 and 3 4 2 3 4 3 from reset, so the search runs once more a range up or down, then locks within 4 µs |
| a target between two ranges (compressed bands, ranges 1.6 apart) | the search steps down once, keeps band 15 rather than step back up, and the watchdog sets cal_fail after its retry |
| manual mode with the codes the search would find, and with codes 1.9 times too fast | codes taken from the registers 50 cycles after the command; the first locks, the second ends in cal_fail after one retry |
| a bias starting 20% low or high and settling with a 60 ns time constant after reset release, with band 8 at range 4 1.5% either side of the range target | the settled ring's range and band, one pump start, lock within 4 µs |
| no lock (pump broken, or the mux's vctrl input open), and a pump that is mended when the retry starts | one recalibration 2 µs (500 cycles) after the pump starts; cal_fail 2 µs after the second start, held with the pump off on vmid, then a lock after a recalibrate; the mended case locks on its retry without cal_fail |
| drift of 6% up or down over 10 µs at N = 18 and 0.665 V, from a landing 2.5% fast or slow at vmid | no lol, lock held, no recalibration, vtune within 0.15 V to vdd − 0.15 V throughout |

The bench exits with 0 once every case has run, because `failures` is the figure that the sign-off run judges, and with 1 only for a bad parameter file. In the logic bench run it reads `tests/cases/model/logic_parameters.txt` and, for the low-supply drift, `tests/cases/model/logic_parameters_low_supply.txt` (also made up, with vdd 0.665 V and Kv 3.15 GHz/V at 4.5 GHz). A drift case fails if that file's vdd is not 0.665 V. Passing cases that have a figure worth seeing print it after `pass` (the vtune span in the drift cases, for example). Verilator is two-state, so unknown outputs are left to the Icarus reset test.

## Run on the made-up parameter file

| Figure | Value |
|---|---|
| bandwidth, N = 14 / 16 / 18 | 8.46 / 8.71 / 8.31 MHz |
| phase margin, least | 65.8° |
| damping, least | 1.25 |
| gain spread | 0.943 to 0.991 |
| worst lock time (reset release at N = 18) | 1.82 µs |
| logic bench | 473 cases, 0 failures |

The search keeps range 0 at every rate here, which takes all four of its trials, so the range search costs 320 ns of the lock time and the bias wait 200 ns. `analyse` takes under 0.1 s, `lock` about 8.5 s (1170 cases) and the logic bench about 4.5 s on one core.
