# Transistor loop run takes longer than 30 minutes

The whole loop on transistors at tt (bench `loop`) needs about 160,000 time points for
1.6 us at a 10 ps step, and each point costs about 14 ms (3.8 Newton iterations over about 450
MOSFETs, 100 poly resistors and the varactors). The settling run alone took 49 minutes in
development on a loaded machine, against the 30 minutes that CI aims at.

A profile of a 24 ns open-loop run showed the QVCO and bias at about a quarter of the cost and
the pump (97 MOSFETs), the dividers, the four buffers and the idle sensor at the rest. A 20 ps
step made the run 1.5 times faster but moved the oscillator by 0.36 %, so the step stays at
10 ps.

Not fixed yet. The loop bench runs the whole transistor loop at tt only, with a 90 minute
limit, and the other corners wait for the two-run form (a behavioural settling run and ten
reference cycles on transistors). Fewer devices in the pump and the sensor, and a smaller
starting step with a shorter run, are the next things to try.

The first CI run simulated 2.2 us and was stopped by the bench's 90 minute limit, with the band
search taking 8.5 minutes before it. The run now stops at 1.6 us (the development run had settled
to 3.2 ps of spread there), starts from a smaller step and a preset vtune refined by one secant
step, and the limit is 115 minutes.

The other corners now use the two-run form, and none of its parts simulates the carrier for
long. At ss_hot (run of the loop bench with `signoff sim`) the open-loop lock point took 319 s,
the 3 µs settling run with the phase-domain oscillator and divider and transistor bias, detector,
pump and filter took 407 s (162 k time points at a 20 ps step), the two release runs on
transistors took 141 s and 177 s, the ten transistor cycles 455 s and the behavioural model 6 s,
about 25 minutes in all.
