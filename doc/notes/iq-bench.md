# Bench iq: the trim search from short transistor runs

The logic's trim search takes 96 reference cycles, far too long for one transistor run, so bench
`iq` (`benches/iq.py`) reads the sensor's decision at each code that the search visits from a
run of 12 ns and takes the search's result from the logic's own rule over those decisions
(`wolquad/trim.py`). The rule is checked against `rtl/wolquad_ctrl.sv` in Icarus by
`tests/test_trim_search.py`, over 805 decision tables (both directions, all ones, all zeros, the
end at 31, both dither outcomes and 400 random tables), and it gave the logic's code in every one.

## The circuit

Every run has the QVCO with the extracted array, the bias block, the divide-by-2 with its dummy,
the four buffers each into 100 fF, and `iqsense` strobed by a reference edge through 50 Ω with
50 ps edges. The divide-by-16 is left out, as in bench `vco`. The band is 13 at both slow corners.
The readings are taken at vtune 0.85 V, the vmid preset that the logic holds during the trim,
where band 13 runs at 2.508 GHz (ss_cold) and 2.512 GHz (ss_hot). The phase is then read at the
chosen code at the lock vtune, 0.734 V at ss_cold and 0.627 V at ss_hot, with the nb filter's
bypass off. Both come from the vco bench's logs in the last CI run (band 13's Kvco line and its
start with Q ahead at 0.85 V).

One sample is one ngspice process in pipe mode. The script parses the circuit once and changes
only sources between runs (trim bits, vtune, the start currents), so the mismatch is the same in
every run of a sample. Each run prints the buffers' duty-loop nodes and nb from its operating
point (and each ctl at the release), and the script stops if they differ from the first run's by more than 1 µV. They were equal in
every run of every sample, and they differ between seeds by several mV.

## One reading

A run releases the tanks at their settled swing (the start of bench `vco`), I first and Q after the
lag expected at that code. The expected lag comes from the codes already run in the sample. The
phase is read from 6 to 10 ns, and the reference edge strobes the comparator at 10 ns. The filter
nodes are started in the operating point by bench currents into `sa` and `sb`, which drop to zero
at 100 ps. The filter's time constant is about 41 ns at ss_cold (read from the runs), so it can't
settle within a run and has to start where it would have settled.

The buffers' duty trim (ctl, 0.46 pF) needs some 45 ns to settle from its DC level, and while it
settles the outputs' duty and delay drift, and with them the NAND averages that the filter
integrates. The sample's first run is therefore 50 ns long at code 16, with the strobe at 48 ns,
and it gives each buffer's settled ctl as its mean over the last 4 ns. Every later run charges
each ctl to that level by a bench current pulse into ctl in the 100 ps before the release (zero
in the operating point, where the trim loop holds ctl, and zero once released). The pulse is
found by a secant through the sample's earlier starts, as for the filter. A run fails if any ctl
moves by more than 20 mV from its level at the release before the strobe. Started there, ctl
still moves by up to 17 mV, because x sits at the chain's trip point until the release. Without
the start it moved by 30 to 50 mV. The cause and the first readings are in "iq: the buffers'
duty trim settles through every short run".

The settled level isn't known before the run. The script predicts it from the codes already run,
and after the run it compares the filter's level at the strobe with its settled value, which is
the level plus the time constant times its drift over the last ten cycles. The comparator is
monotonic in sb − sa and the filter relaxes monotonically, so a decision still holds if the
settled value lies on the side that the decision took. Otherwise, and whenever the settled value
is more than 0.1 mV (about 0.01°) away on the other side, the code is run again with the start
corrected by the miss, at most six times. With the new buffer the first code at ss_cold needs
five or more runs, because the operating point puts the filter nodes far from the wanted start
(the NAND outputs hold them at about 230 kΩ near 1 V and 100 kΩ near 1.8 V), and the others
need one or two.

## The dither

In the last step the code alternates every reference cycle and the logic takes base + 1 only when
the reading after each of the two codes says that Q lags by more than 90°. With the codes
alternating, the filter sits between the two settled levels A (at base) and B (at base + 1). After
a cycle at base it is at (A + B)/2 + tanh(Tref/2τ)·(A − B)/2, and after a cycle at base + 1 at the
mirror value. The bench takes each reading from a run at that code with the filter at that level
at the strobe, and passes both to the rule. This assumes that a code change reaches the XOR
outputs at once, while the tanks take about 2 ns to settle to the new phase. That makes the
real ripple slightly smaller.

## Limits of the method

- The comparator is strobed once. Each strobe pulls both filter nodes down by about 48 mV
  (ss_cold, the input pair's gate charge), with 0.5 to 2.8 mV between them, and in the
  logic's search the kicks of earlier cycles sit on the filter. They are not in the readings.
- ctl is started at the level of the first run at code 16 and at vtune 0.85 V in every run,
  including the one at the lock vtune. The 20 mV check bounds what that leaves.
- A run whose operating point is false (a buffer output off the rails, or a saved node volts off
  them) fails by name. ngspice finds such points for some samples with this buffer.
- At one seed at ss_cold (sample 7) the first time point failed on the comparator's tail node,
  which floats while the clock is low. A smaller first step and gear integration did not help,
  and a shunt of 1 TΩ on every node (`rshunt`) did, so every run now has it. It moved the
  figures of two other samples by 0.022° and −0.007°, which is about the numerical repeatability
  of a figure.

## Runs

The runs were made with `signoff sim signoff/wolquad.toml iq --corner C -j 3` on commit 5e44894,
on the shared machine while other jobs ran, with the extracted array and the schematics of the
other blocks.

| corner | samples with a figure | runs a sample | wall time a sample (s) | wall time of the 10 (min) | CPU of the 10 (min) |
|---|---|---|---|---|---|
| ss_hot | 10 | 11 to 15 | 111 to 190 | 9.6 | 25.9 |
| ss_cold | 4 | 11 to 15 | 130 to 180 | 5.5 | 12.3 |

The six ss_cold samples without a figure stop at their first run. A run of 12 ns takes 7 to 20 s,
depending mostly on the load, and a whole sample that ran every code of the search took at most
224 s in these runs and the ones before them. The CI time table allows 5 minutes a sample.

The results and the failure at ss_cold are in "iq: buffers stop toggling at ss_cold".

Those runs were made with the old buffer. With the duty trim and the ctl start, the first
runs and their failures are in "iq: the buffers' duty trim settles through every short run".
A sample that ran the whole search took 163 to 195 s at ss_hot and 291 s at ss_cold, where the
50 ns first run alone takes about 60 s.
