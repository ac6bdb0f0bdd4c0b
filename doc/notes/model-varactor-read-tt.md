# Varactor load read as 18.8 pF at tt

Bench `model` at tt gave a phase margin of 21 deg and a bandwidth of 1.25 MHz, because it read
the varactors' load on vtune as 18.8 pF instead of about 0.5 pF. The other corners read 0.29 to
0.64 pF.

The open-loop run that steps vtune by 20 mV had landed on a false operating point: vcp at
3.45 V, the short `res_xhigh_po` of R3 conducting, and 44 mA flowing out of the vtune source
from the start of the run. The step then changed that current by about 0.1 mA, which the bench
took for the varactors' charge. The state comes only under the kit's `ngbehavior=hsa`, which
signoff sets for SKY130: the same deck run without it found the right operating point. A
`.nodeset` of vcp and the filter's inner node at vtune did not move it (the rerun read 44 mA
again).

The open-loop runs now hold vcp and the filter's inner node at vtune with `.ic` for the
operating point, and the fit fails when vtune draws more than 100 uA before the step, so a
false state can no longer pass as a capacitance. The loop bench's own tuning runs use the same
netlist with vtune forced, so the false state would not move their frequencies, and the
closed-loop run starts from `.ic` on the same nodes.
