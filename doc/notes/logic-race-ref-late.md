# The band race ends on ref_late

Each race releases the dividers and asks whether the 64th divider edge after the first one
comes before the 64th edge of the logic's reference count. The logic used to count the plain
reference, while the first divider edge came one reference period plus the release path's delay
after the release. The race's threshold therefore sat above 2.5 GHz by that delay over 64
periods (819.2 ns): about 2 MHz at tt and 3 MHz at ss_hot, where bench `model` measured a
latency of 1031 ps. With vend a fraction of the supply (0.4275 V at 1.71 V), the vend race
could keep a band that runs up to 3 MHz above 2.5 GHz at vend, and the loop then locked below
0.4 V (`The band race stays biased by the divider's latency`).

The logic now has a `ref_late` input, the detector's replica of the release path. The race's
end is a flop clocked by `ref_late`. Its request is set on a rising clock edge, crosses on the
falling edge and is taken on the next `ref_late` edge, so the setup is half a period whatever
the replica's delay. The first divider edge meets a `ref_late` edge when the oscillator runs at
exactly 2.5 GHz, and so the threshold carries only the replica's error against the real
release path, not the whole latency. A replica that is off by 100 ps moves the threshold by
0.3 MHz. In an Icarus run with an ideal divider and the replica equal to the retiming delay
plus the latency, the vend race kept a band at 2.49998 GHz and dropped one at 2.50002 GHz.

| race step | edge (release at R) |
|---|---|
| launch of div_rst | falling edge before R |
| first divider edge | near ref_late edge R + 1 |
| end request set | rising edge R + 64 |
| end taken (ref_done) | ref_late edge R + 65 |
| verdict read | rising edge R + 68 |

The verdict is read on the same edge as before, so no race is longer.

## Slide at the corners

Bench `logic` slides each corner's band table over one band step, in 1 MHz steps, at that
corner's divider latency, replica, vmid and vend from bench `model`. The values are in the
case file `tests/cases/logic_slide_corners.toml`, with the run that made each one. Its vend
still follows the supply (0.4275 V at ss_hot and ss_cold), and its replica was measured
without the retiming flop at its head, so the bench adds the typical retiming delay of 150 ps.

A slide case runs the first and last shift and every shift within 2 MHz of a shift where the
band that the calibration should end on changes. Between two such changes the loop locks in one
band at a vtune that falls steadily as the table moves up, so the shifts next to each change
bound all the others, and the 2 MHz covers the race threshold's own error.

Every slide point locked inside 0.4 to 1.3 V (`signoff sim signoff/wolquad.toml logic --corner
tt`, behavioural loop with the logic in `d_cosim`). The lowest vtune at each corner came from
the last shift before the vend race gives the band up:

| corner | vend (V) | shifts run (MHz) | band kept, lowest vtune | band below, highest vtune |
|---|---|---|---|---|
| tt | 0.4500 | 0, 9 to 12, 27 | 9 at +11 MHz, 0.444 V | 8 at +12 MHz, 0.838 V |
| ss_hot | 0.4275 | 0, 3 to 6, 32 | 13 at +4 MHz, 0.435 V | 12 at +5 MHz, 0.993 V |
| ss_cold | 0.4276 | 0, 14 to 17, 32 | 13 at +16 MHz, 0.426 V | 12 at +17 MHz, 0.801 V |
| ff_cold | 0.4725 | 0, 3 to 6, 24 | 4 at +4 MHz, 0.484 V | 3 at +5 MHz, 0.904 V |

At ss_cold the kept band locked 1.6 mV below vend. With these values the replica runs 61 ps
short of the retiming delay plus the latency, which puts the race's threshold about 0.2 MHz
above 2.5 GHz, so a band that passes 2.5 GHz at vend by less than that is kept. At 0.4 V it
still runs 2.4 MHz below 2.5 GHz.

## Failures met

- An Icarus check with an ideal divider first dropped a band at 2.4999 GHz at vend. The
  testbench's 1 ps time precision rounded each half period of its divider down by 0.26 ps,
  which is 33 ps over the race. With 1 fs precision the threshold sat within 20 kHz of
  2.5 GHz. This was the testbench's fault, not the logic's.
- Bench `model` at ss_hot reached signoff's 45-minute limit in its relock run on a loaded
  machine, after it had written the values used here. The ss_cold and ff_cold values come
  from a copy of bench `model` that stopped after the oscillator's measurement, because the
  full runs would not have ended in time. The case file says so for each corner.
