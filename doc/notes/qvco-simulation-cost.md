# QVCO: transient cost of poly resistors and varactors

## What failed

The first full QVCO (60 varactor fingers, 48 `res_xhigh_po` bias resistors, 52 MOSFETs) ran at
about 40 ms per time point, several times the whole loop's budget.

## Cause

Profiling the transient load time with classes of devices removed gave roughly, per device and
Newton iteration: 34 us for a `cap_var_lvt` finger, 23 us for a `res_xhigh_po`, and 6 us for a
BSIM4 MOSFET. Both kit models are behavioural (voltage-dependent charge and resistance), while
`res_high_po` is two linear model resistors and costs nothing measurable.

## Fix

Bias feeds whose value only has to be large (varactor groups, bank and trim plates, coupling
gates, stand-in loads) use `res_high_po`. The varactors are five fingers per tank side. The bank
switches take their gate from vdd and their plates from the band bit, so the bank needs no
inverters. The QVCO with its stand-in loads now runs at about 0.3 s per ns of simulated time at tt.

With the bias block, the four buffers, the divider and the divide-by-16 in place of the
stand-ins, one run of bench `vco` (48 AC sweeps and 64 transients) took 21 minutes at tt,
125 C on the 2 nH design. On the 4 nH design, with three varactor fingers a side instead of
five, a run took 16.5 to 17.5 minutes at ss, 22 to 24 minutes at tt and 24.5 to 27.5 minutes
at ff, with other jobs sharing the machine. The bench's limit was raised from 40 to 60 minutes
for that reason.
