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
