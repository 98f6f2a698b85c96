# Lock measurement

The lock bench hands its waveforms to `model/build/lock_measure`, which prints the four lock figures that signoff judges. The bench writes them with `wrdata` after `set wr_singlescale` and `set wr_vecnames`, and calls the tool as follows.

```
lock_measure lock.data --period-ns 2.5 --vdd 1.8 --ref 'v(xcore.c0)' --fb 'v(xcore.c8)' \
    --out 'v(out2)' --supply 'i(vsupply)' [--cycles 20] [--window 24]
```

It prints, in this order:

```
locked = 1
phase_error_ps = 7.00
duty2_pct = 40.00
power_mw = 3.744
```

## How the figures are taken

Everything is measured over the last `window` periods of the run. An edge is a crossing of vdd/2, interpolated linearly between samples. It is counted only once the signal has gone 10% of vdd past vdd/2, and it is timed at its last pass through vdd/2 before that, so ringing on a clock does not make extra edges.

| Figure | Definition |
| --- | --- |
| phase_error_ps | For each of the last `cycles` rising edges of fb in the window, e = t_fb − t_ref − T, with t_ref the rising edge of ref nearest to t_fb − T. The figure is the absolute value of the mean of e. |
| locked | 1 when phase_error_ps is under 30 ps and the drift is under 2 ps. The drift is the absolute difference between the mean of e over the later half of those cycles and over the earlier half (the middle cycle is left out for an odd count). |
| duty2_pct | Mean of (fall − rise)/(next rise − rise) over every whole out2 cycle that lies inside the window. |
| power_mw | −vdd times the trapezoidal mean of the supply current over the window. ngspice gives a delivering source a negative current, so a negative result means the wrong column or a reversed source and is an error. |

The tool exits with a non-zero status and prints a reason on stderr, and no figure, when the file is missing, empty or cut short, when a row has the wrong number of fields or a field that is not a finite number, when time falls, when a named column is missing, when the run is shorter than the window, when ref or fb has fewer than `cycles` rising edges in the window, and when out2 has fewer than 20 whole cycles there. The last of these is a bench failure, because out2 must be toggling for the duty to mean anything.

## wrdata format

ngspice 45 names each column after the expression it was given, so the header depends on how the bench writes its `wrdata` line. A 10-line deck with a node inside a subcircuit instance and a supply source was run in a scratch folder with `set num_threads=1`, and wrote this header and first row (each name is printed as `" %-15s"`, each value as `"% .8e "`):

```
 time            v(xcore.mid)    v(out)          i(vsupply)      xcore.mid       vsupply#branch 
 0.00000000e+00  0.00000000e+00  0.00000000e+00 -1.80000000e-03  0.00000000e+00 -1.80000000e-03 
```

The line starts with a space and ends with one, and every row ends with a line end. The tool matches a column name without regard to case, and also treats `v(x)` as `x` and `i(v1)` as `v1#branch`, so either spelling can be passed on the command line. Note that `v(xcore.y)` fails with "no such vector" when `y` is a port of the subcircuit, because a port node carries the name of the net it is connected to outside. The taps must be internal nodes of the instance to be written as `xcore.c0`.

Where ngspice cuts its time step below the printed precision, two consecutive rows carry the same time stamp. That is sound output, so the tool accepts equal stamps and rejects only a time that falls. A zero-width segment adds nothing to the power integral, and a crossing between two rows of one stamp is timed at that stamp. The lock deck prints 17 significant digits (`option numdgt=16`), which tells any two distinct double-precision times apart, so a repeat there is a true repeat.

## Tests

`make -C model test` builds the tool and `model/build/test_measure`, which checks the library functions on small in-memory waveforms and then runs the tool on the waveforms in tests/cases/lock_measure. Those files are written by `generate.py` in that folder, and each one says so in a leading `#` line, which the reader skips before the header. The waveforms are piecewise linear, so every crossing falls exactly mid-ramp and each expected figure follows from the edge times.

| Case | Expected |
| --- | --- |
| basic: fb at T + 7 ps with ringing, out2 at 40%, 2 mA plus a 0.2 pC triangle each cycle | locked 1, 7.00 ps, 40.00%, 3.744 mW |
| basic with the other column spellings | the same |
| offset_minus12: fb at T − 12 ps, out2 at 60% with exactly 20 whole cycles | locked 1, 12.00 ps, 60.00%, 3.600 mW |
| offset_minus31: fb at T − 31 ps | locked 0, 31.00 ps |
| drift_early and drift_late: 20 ps then 10 ps, and 10 ps then 20 ps | locked 0, 15.00 ps each |
| out2_19_cycles, fb_stops, ref_stops, supply_reversed, short_run | fail, each with its own reason |
| repeated_time: the basic run with every fb rise printed as two rows of one time stamp, just below and just above vdd/2, and some rows printed twice | the same as basic |
| truncated, garbled_number, garbled_fields, not_finite, time_backwards (a stamp that falls), header_only, an empty file, a missing file, a missing column | fail, each with its own reason |

Every failing case is checked for a non-zero status, no figure line and the expected reason, so a file cannot pass the test by failing for some other cause. The library tests cover the nearest ref edge with the nearer candidate before and after, drift with either half larger, crossings with ringing inside the hysteresis band, duty over whole cycles only, and a trapezoidal mean over uneven samples whose plain sample mean differs.

Deliberate faults were put into the code one at a time to confirm that the tests catch them: the sign of the phase error and of the drift, always taking the earlier or the later ref edge, duty measured from the fall, a factor of 2 in the power integral, the sign of the power, no hysteresis, the first cycles of the window instead of the last, no line-end check, and an out2 limit of 19 or 21 cycles. Each one failed at least one test.

`make -C model test` ends with `70 passed, 0 failed`.

The tool was also run on a real ngspice 45 wrdata file (pulse sources for c0 and c8 inside a subcircuit instance, out2 at 40%, a 1 kΩ load on vsupply, 62.5 ns at T = 2.5 ns with c8 at T + 7 ps). It printed `locked = 1`, `phase_error_ps = 7.00`, `duty2_pct = 40.00` and `power_mw = 3.240`, which is 1.8 V squared over 1 kΩ, with either column spelling. Reading a 400 000-row file of three columns takes about 0.15 s.

The design failures met on the way are kept in doc/design_notes.md.
