# Model and transistors disagree on a small step at ss_hot

The model's agreement (`model_agreement`, at most 20 %) is taken at ss_hot, ss_cold and ff_cold
against the ten reference cycles of the whole loop on transistors. Those cycles start from the
settling run's vtune and static error plus a 30 ps step on the side of the static error. The
model is the phase-domain loop with every block behavioural, started from the same step and the
same free-running frequency. Each edge-error sequence is taken about its own static error and
scaled by its first value, and the figure is the largest difference over the eleven edges.

## Attempt 1 (loop bench at ss_hot, `signoff sim`)

| figure | value |
|---|---|
| transistor cycles, first error | −33.5 ps (static −8.8 ps, so a step of −24.7 ps) |
| transistor cycles, correction after ten cycles | 10.5 % of the first error |
| model, first error | −24.9 ps |
| agree_pct | 28.7 % |

The transistor loop removes the step more slowly than the model. The settling run at the same
corner, with the pump, detector, filter and bias on transistors, shows it too: it removes 27 % of
an 800 ps step in ten cycles, where the linear model with the fitted 35.5 MHz/V and the nominal
filter and pump removes 41 %. Only the oscillator of the model is fitted at the corner. At ss the
kit's `res_xhigh_po` and MIM raise R1 and C1 (to about 19 kΩ and 40.9 pF at ss_cold), and the pump
current vmid/R falls with R. With R1 and R3 1.36 times, the capacitors 1.14 times and the pump
current 0.7 times, the linear model's ten-cycle share falls from 41 % to 34 %, so this accounts for
part of the difference but not all of it.

Next: fit the pump's up and down currents at the settled vtune and the filter's R and C at the
corner from block runs, and give them to the pump and filter stand-ins; then look at the
detector and pump's gain for errors of tens of picoseconds at ss_hot, where the transistor loop
is slowest.

## ff_cold (loop bench, `signoff sim`)

The same bench met the row at ff_cold with 13.3 %. The transistor cycles started at −47.5 ps
against a static error of −21.0 ps and ended at −25.7 ps, so they removed 83 % of the step. The
model removed 96 % of its −26.8 ps step in the same ten cycles.
