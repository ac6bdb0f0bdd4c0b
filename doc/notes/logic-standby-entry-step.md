# Standby entry stepped C1 by 4.6 mV

The first standby sequence stopped the oscillator, raised div_rst and dropped close_request on
the same reference edge, so the pump stayed on until the falling edge half a period later. The
divider output, held high by its reset from about 0.1 ns after the edge, reached the detector
some 0.57 ns before the locked divider edge would have. The detector read that as an early
divider edge and gave a down pulse of 0.57 ns at 300 µA, which is 171 fC on the 37 pF of C1 and
C2. In the logic bench's case `standby_short` (development run in the behavioural loop at its
typical values) vtune fell 4.6 mV across the standby, about half of what a 2 µs relock is
budgeted to absorb from droop.

The sequencer now passes through a parking state. The pump and detector stop on the falling
edge first, and the oscillator, the divider reset and the preset follow on the next rising
edge. The same case then moved vtune by −0.2 mV over 2 µs of standby, which is the model's
droop of 100 V/s.
