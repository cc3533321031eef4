# Loop model

The loop model runs the Verilated `octaphase_ctrl` inside an event-driven model of the analog loop. Reference edges, ring edges (counted through the /2 and the /7, /8 or /9 counter), PFD edges and the PFD's reset are the events. Between two events every current is constant, so the filter and the converter pole are solved in closed form rather than stepped. Only the ring's phase is integrated numerically, by Simpson's rule over steps of at most 100 ps, and each ring edge is placed where that phase reaches a whole cycle.

The filter is written in its total charge q = C1·vmid + C2·vctrl and the voltage u = vctrl − vmid across R, which decouple:

```
dq/dt = I − (q − Ct·vpreset)/τp          (the second term only while preset is closed)
du/dt = I/C2 − u/τ2 − u/τp               τ2 = R·C1·C2/Ct, Ct = C1 + C2
```

The converter output follows the mux through one pole, and the ring's frequency is f(vtune, band) from the measured table through a monotone piecewise cubic, extended linearly beyond its ends. The PFD is tri-state: up rises with the reference, down with the feedback (each `pfd_delay_s` late), and both reset `pfd_min_pulse_s` after the second one rises. The pump gives the trim code's up or down current while its half is on and that half's leakage while it is off. Each filter node is clamped to the supply, which stands in for the pump running out of headroom.

## Parameters

One text file per corner, written by the model bench, holds one `name = value` per line, lists separated by commas and `#` starting a comment (see `tests/cases/model/logic_parameters.txt`, which is a made-up input, not a measurement). Every key is required. A missing, repeated or unknown key, a line without `=`, a value that is not a number or a band table of the wrong length stops the program with a message and exit status 1.

## Commands

```
make -C model            # build/octaphase_model, build/octaphase_logic_bench, build/test_model
make -C model test       # known-answer tests
```

| Command | Figures |
|---|---|
| `octaphase_model analyse PARAMS` | per rate (`_N14`, `_N16`, `_N18`): `band`, `trim`, `gain_count`, `vtune_v`, `kv_ghz_per_v`, `icp_ua`, `gain_spread`, `bw_mhz`, `pm_deg`, `damping`; then `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg`, `gain_spread_min`, `gain_spread_max` |
| `octaphase_model lock PARAMS` | `lock_time_us` (worst), `lock_time_reset_us`, `lock_time_rate_change_us`, the worst case as `lock_worst_n`, `lock_worst_from_n` (0 after reset release), `lock_worst_band`, `lock_worst_phase`, and `lock_cases` |
| `octaphase_model step PARAMS --band B --trim T --ratio R --vctrl V --mid V --error PS --table FILE [--out FILE]` | `agreement_pct`, `cycles` |
| `octaphase_model jitter PARAMS noise_SOURCE.txt...` | `jitter_ps` and `jitter_ps_SOURCE` per file |
| `octaphase_logic_bench PARAMS` | one `case NAME pass\|FAIL reason` line per case, then `failures` and `cases` |

`analyse` calibrates from reset release at each rate with the RTL and reads the open loop at the locked point, L(s) = Icp/(2π) · Z(s) · 2π·Kv/s · 1/N · 1/(1 + s/ωp) · e^(−s·Tref/2). Kv is the slope of the chosen band's curve at the locked vtune and Icp the mean of the up and down currents at the chosen trim. The damping is R·C1/2 · sqrt(Icp·Kv/(N·Ct)), and the gain spread is Icp·Kv/N over the plan's 30 µA × 3 GHz/V / 16.

`lock` starts from reset release at every preset band and rate with three reference phases, and changes rate both ways between every pair of rates with auto_relock set. The lock time is the later of the lock flag's last rise and the first comparison after which the PFD error stays within ±5 ps of the mean of the last 20. A reference edge is compared only once its nearest feedback edge is known, so a run that stops on a reference edge with fb due just after it leaves that edge out. A case that does not lock within 20 µs fails the command.

`step` runs the loop closed at the given band, trim and filter voltages, with the controller bypassed, so that the first comparison sees the given error (fb minus ref in ps, positive when fb is late). The table is `measure phase-error --table` output from that comparison on. The model's sequence is written as `t_ref error` rows to `--out`, by default the table's name with `.model` added.

`jitter` calibrates at N = 16 and shapes each spectrum by the closed loop's transfer from its injection point to the output phase, then integrates it from 10 kHz to 125 MHz on a log grid with log-log interpolation. A file that does not cover that band fails. The spectra are taken as one-sided.

| Injection | Transfer to the output phase |
|---|---|
| `vctrl_current` | Z · Hc · 2πKv/s / (1 + L) |
| `vtune_voltage` | Hc · 2πKv/s / (1 + L) |
| `ring_phase` | 1 / (1 + L) |
| `output_phase` | 1 |
| `reference_phase` | N · L / (1 + L) |

## Logic bench

The bench closes the RTL's loops around the model and checks:

| Cases | Checks |
|---|---|
| start at each rate from every preset band (48) | lock within 4 µs, no cal_fail or lol, band nearest the target at vmid within 1%, D within ±2 of the table's, trim + 1 = round(C·N/D) |
| rate change with auto_relock, six changes × eight phases | one calibration after the write, lock within 4 µs, no lol, the same calibration checks |
| band 15 too slow with vhi, band 0 too fast with vlo, D below 16, trim above 31, trim below 0 (C = 1) | cal_fail set once and held, pump off, vmid selected; the C = 1 case then locks after C = 36 and a recalibrate |
| loss of lock (the ring jumps to 0.6 of its frequency) | lol set once; with auto_relock one calibration and relock within 4 µs, without it lol held until clear_lol |
| drift of ±8% over 10 µs after lock, at each rate | no lol, lock held, no recalibration |
| targets just past band 0 (N = 14) and band 15 (N = 18) at vmid | the edge band is kept and locks |

The bench exits with 0 once every case has run, because `failures` is the figure that the sign-off run judges, and with 1 only for a bad parameter file. It reads `tests/cases/model/logic_parameters.txt` in the logic bench run. Verilator is two-state, so unknown outputs are left to the Icarus reset test.

## Run on the made-up parameter file

| Figure | Value |
|---|---|
| bandwidth, N = 14 / 16 / 18 | 8.46 / 8.71 / 8.31 MHz |
| phase margin, least | 65.8° |
| damping, least | 1.25 |
| gain spread | 0.943 to 0.991 |
| worst lock time (reset release at N = 18) | 1.36 µs |
| logic bench | 111 cases, 0 failures |

`analyse` takes under 0.1 s, `lock` about 5 s (162 cases) and the logic bench about 4 s on one core.
