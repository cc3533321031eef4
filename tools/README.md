# Measurement tools

`measure` takes the edge timing, spacing, duty, spur and power figures out of the waveform files that the benches write with ngspice's `wrdata`, and the range and overlap figures out of the oscillator's band table. Every figure is printed on its own line as `name = value` (`%.9g`, SI units unless the name carries the unit), which is the form that `benches/common.py` reads. It is plain C++17 with no library beyond the standard one.

```
make -C tools          # tools/build/measure
make -C tools test     # tools/build/test_measure, then runs it
```

## Input

Waveform files are written by ngspice with `set wr_singlescale` and `set wr_vecnames`, for example `wrdata out.txt v(ph0) v(ph1) i(vdd)`. The first line names the columns (the time scale, then one vector each) and every following line holds one sample. Time steps need not be uniform. Signals are picked by their column name, compared without regard to case (`--signal 'v(xcore.vtune)'`). Lines starting with `#` are skipped, so a committed test file can say where it came from.

The band table has one row per band, `band f_low f_mid f_high` in Hz, where f_low, f_mid and f_high are the frequencies at the bottom of the vtune window, at vmid and at the top. The first row may be any band, and each row after it must be the next band, so a table of bands 7 and 8 alone reads as one pair. Text after `#` is a comment.

The tool fails with a message on stderr and no figure on stdout when the file is missing or empty, has no header, has a row with the wrong number of fields or a field that is not a number, or has time that does not strictly increase. It also fails on an unknown signal, command or option, and when the window holds fewer edges than the figure needs. The exit status is 1 for a fault in the input and 2 for a fault in the command line.

## Commands

Every waveform command takes `--from T` and `--to T` in seconds to restrict the window. A bound outside the samples fails rather than being clipped, because it usually means that the run stopped early. `--level` is the threshold in volts.

| Command | Options | Figures |
|---|---|---|
| `crossings FILE` | `--signal S --level V [--edge rise\|fall\|both]` | `count`, then one `crossing` per edge (both edges by default) |
| `frequency FILE` | `--signal S --level V` | `period_s`, `frequency_hz`, `cycles` |
| `duty FILE` | `--signal S --level V` | `duty_pct`, `duty_min_pct`, `duty_max_pct`, `cycles` |
| `spacing FILE` | `--signals S0,...,S7 --level V [--ideal SECONDS]` | `spacing_0_ps` to `spacing_7_ps`, `spacing_error_ps`, `period_s`, `duty_min_pct`, `duty_max_pct` |
| `phase-error FILE` | `--ref S --fb S --level V [--last K] [--at T] [--table]` | `edges`, `mean_error_ps`, `lock_error_ps`, and `error_at_ps` with `--at` |
| `count FILE` | `--clock S --divided D --level V [--expect N]` | `periods`, `count_min`, `count_max`: clock rises in each divided period, and with `--expect`, `wrong`, the periods of any other count than N |
| `correction FILE` | `--flat FILE --ref S --fb S --control C --level V --threshold SECONDS` | `judged`, the cycles whose step response is at least the threshold, and `wrong`, those whose control moved the wrong way against the unstepped run (a late fb must raise it) |
| `spur FILE` | `--signal S --level V --fref HZ` | `spur_dbc`, `ref_periods` |
| `power FILE` | `--signal I --vdd V` | `current_a`, `power_w`, `power_mw` |
| `levels FILE` | `--signal S` | `low_v`, `high_v`: the lowest and highest value in the window |
| `bands FILE` | none | `bands`, `fmin_ghz`, `fmax_ghz`, `overlap_pct`, `step_pct`, `span_pct`, `bandA_vmid_ghz` and `bandB_vmid_ghz` for the first band A and the last band B |

## How the figures are taken

An edge is placed by linear interpolation between the two samples on either side of the level, and a sample exactly at the level counts as high. There is no hysteresis, so the level should sit where the edges are clean (mid-rail for the phases).

Frequency is the average over the whole cycles from the first to the last rising edge. Duty is taken per cycle, from a rising edge to the next falling edge over the time to the next rising edge, and the mean, least and largest are printed.

For spacing, each rising edge of phase k is paired with the next rising edge of phase k+1, and phase 7 pairs with phase 0. `spacing_K_ps` is the mean over the cycles, while `spacing_error_ps` is the largest departure of any single spacing from the ideal. The ideal defaults to the mean period of the first phase over eight, and `--ideal 31.25e-12` holds the spacing to the specification's 31.25 ps whatever the measured period. The duty figures here cover every cycle of all eight phases.

For the phase error, each rising reference edge is paired with the nearest rising feedback edge, and the error is the feedback edge minus the reference edge, so a positive error means that the feedback is late. The mean and the lock error (the largest departure from that mean) are taken over the last K errors, 20 by default, and fewer than K edges fails. `--table` prints `t_ref error` rows in seconds instead, for plots and the comparison with the loop model.

The correction is judged on a phase step, from two runs that start from the same state: FILE with the step and `--flat FILE` without it. Each reference cycle's control move is taken between the midpoints around its edge, so the pump pulse lies wholly inside. The cycles of the two runs are paired in order, and every pair of reference edges must lie within a quarter period. The step response of a cycle is the stepped run's error less the unstepped run's, and a cycle is judged when it reaches the threshold. It is wrong when the difference of the two runs' control moves does not have the same sign. A static offset and the unstepped run's own drift are in both runs and cancel, so a loop that overshoots past its offset on the way back is not counted wrong, as it would be if each error were judged against zero.

The reference spur is found from the rising edges of the output. We keep the edges that span the largest whole number of reference periods from the first one, fit a straight line t_n = t0 + n*T by least squares, and take the phase deviation phi_n = 2*pi*(t_n - t0 - n*T)/T. Its single-bin DFT at fref, with the edge times as sample times, gives the modulation index beta, and each narrow-band FM sideband is then 20*log10(beta/2) dBc. Note that the line fit absorbs a little of every tone. Over P reference periods, a tone of index beta_k at k*fref moves beta by at most about 0.6*beta_k/(k*P²). For the tone at fref itself that is 0.05 dB over 10 periods, so windows shorter than 10 reference periods should be avoided.

The levels are taken over the samples inside the window and the two interpolated ends, so a ring node's low level gives its single-ended swing below vdd.

Power is the mean supply current over the window, integrated by trapezoids so that uneven time steps are weighted correctly. ngspice reports the current of a supply as negative while it delivers power, so power_w = -vdd * current_a.

For the bands, the overlap of band b with band b+1 is 100*(f_high(b) - f_low(b+1))/(f_high(b) - f_low(b)), and it counts as 0 where f_mid(b+1) is not above f_mid(b). `overlap_pct` is the least over adjacent pairs and can be negative where bands leave a gap. `step_pct` is the largest 100*(f_mid(b+1)/f_mid(b) - 1), and `span_pct` is the least 100*(f_high - f_low)/f_mid. A table needs at least two bands.

## Tests

`test_measure` runs the built tool as a subprocess on signals with known answers and on broken inputs, and prints `pass NAME` or `FAIL NAME: reason` per case, then the totals. Waveforms with exact edge times (uneven time steps, shifted phases, stepped phase errors, phase-modulated clocks, supply currents) are generated into a temporary folder on every run. Band tables, garbled files and a real ngspice file are kept in `tests/cases/tools/`. The ngspice file is written by `ngspice -b ngspice_pulses.sp` in that folder.
