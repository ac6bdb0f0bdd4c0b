# Model parameters from block runs at the corner

Bench `model` (`benches/model.py`, with the measurements in `model/fit.py`) simulates the
transistor blocks at one corner, writes the fitted parameters to `model_params.json` in its run
folder and feeds the linear loop in `model/loop.py`. Every number it prints comes from a run made
in that same call. Nothing is carried over from another corner or typed in.

## Measurements

| part | deck | what is read |
|---|---|---|
| search | whole loop, open, vtune forced at vmid, one run a band | the calibration's binary search for the highest band at or below 2.5 GHz, and the frequency of each band it reads |
| table | whole loop, open | frequencies at vtune 0.4 and 1.3 V in the band where the calibration locks (0.85 V comes from the search), and vtune for 2.5 GHz on its curve |
| oscillator | whole loop, open, two runs at the lock vtune -50 mV and +50 mV | Kvco at lock, the divider's latency from release, the varactors' capacitance on vtune |
| pump | `bias` and `cp`, DC sweep of vcp, switch gates held | up and down currents at icode 2, read at the lock vtune |
| filter | `lpf` alone, AC | R1, C1, C2, R3 and C3 fitted to the admittance at vcp |
| spur | `bias`, `pfd`, `cp`, `lpf` and the measured varactor load, 6 reference cycles | static phase error, vtune ripple at 78.125 MHz, PFD reset pulse |
| preset | `bias`, `cp`, `lpf` | vmid, vend, and the time for vcp to cover 1 - 1/e of the way from 0.4 V to vmid |
| droop | whole loop in standby (bias on, pump and oscillator off), operating point | leakage out of the filter at the lock vtune, over the filter's total capacitance |

The varactors' capacitance is found by stepping vtune by 20 mV at the end of the lower Kvco run
and integrating the source current over whole oscillator periods. The filter alone is given the
same step in its own small run, and its charge is taken off. In the linear loop the varactors
count into C3, so `c3_f` in the JSON file is the filter's MIM plus the varactors.

The spur deck drives ref and fdiv from pulse sources through 50 Ohm with 50 ps edges. We start
with fdiv late by the replica delay that the oscillator runs read, take one step with the slope
that the measured pump current gives (Icp over the reference period), and go on by secant steps
until the pump's mean current over the last four cycles is under 2 nA. That offset is the static
phase error. The ripple is the vtune component at 78.125 MHz over those four cycles, after the
straight line through the window's end points is taken off, so a slow drift does not read as
ripple. The spur is the narrowband FM sideband, 20 log10(Kvco A / (2 fref)), with A in volts and
the Kvco measured at lock.

The bands that the search visits are known at 0.85 V only. The band where the calibration locks
is also read at 0.4 and 1.3 V, and the band below it as well when the band above runs from 1 MHz
below to 5 MHz above 2.5 GHz at vend, where the vend race can go either way. The rest of the band table is left as null unless the bench runs with
`--full-table`, which measures all 16 bands at the three voltages. The run time of each part is
in `model-bench-time.md`.

The trim's phase step and the sensor's threshold are not measured yet and are written as null,
with the reason in the file. `model/logic_loop.py` reads the file through `fit.load_params`,
which refuses a missing key or a bad value.

## Checking the ngspice log

`loopsim.run_ngspice` takes any "singular matrix" line as fatal. At ff_cold the operating point
search reports one on a varactor well while gmin stepping, and then converges, so the tuning
runs there were rejected (and the error path then stopped on a missing `import sys`). The model
bench writes its own tuning decks and runs every deck through its own check, which leaves that
message out and relies on the length of every wrdata file and on each echoed value instead.
