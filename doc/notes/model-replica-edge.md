# A long replica delay upsets the model's detector

## What failed

With the ss_hot values of bench `model` (`model_params.json` of
`signoff sim signoff/wolquad.toml model --corner ss_hot`) and a replica of 983 ps, which equals
the divider latency measured there, the cold lock run of `model/lock_runs.py` never raised the
lock flag. After the phase-aligned release the up output rose on every falling edge of the
delayed reference, and vtune ran to 1.7 V. The same run with 768 ps (tt) locked.

## Cause

The model's replica is an RC stage followed by a restoring gate. The gate switches over 0.6 V
of its input, so with a 1.39 ns time constant the delayed reference had a falling edge about
1 ns long. Both latches of the detector's reference flop were then open together, and the
flop took the supply through to up on the falling edge.

## Fix and what is left

The restoring gate now switches over 40 mV, which gives edges of a few tens of ps. The same
ss_hot run then raised the lock flag at 7.69 µs, but the edge error still jumped by 50 to
300 ps at irregular times, 1 to 130 reference cycles apart, and vtune dipped as low as
0.15 V once. At that delay the divider's falling edge comes within about 20 ps of the delayed
reference's falling edge, and we suspect the latch models still pass an edge there. This was
not traced further. It matters only once the detector has a replica near 1 ns, and the real
flops are edge-triggered TSPC stages.

## Delayed source

Once the replica was centred (about 925 ps at ss_hot and 1010 ps at ss_cold), the same fault
made cold lock miss at ss_hot (17.6 µs) and stopped the ss_cold run: after the lock flag rose,
up or dn stayed high for half a reference period about once every 40 cycles. The model's
replica is now a second copy of the reference source, later by the measured replica delay,
with the same 50 Ω and edges. `signoff sim signoff/wolquad.toml model` then gave cold lock in
9.47 and 9.29 µs and relock in 1.41 and 1.22 µs at ss_hot and ss_cold (schematic blocks, the
logic in `d_cosim`), and bench `logic` still passed its 52 cases.
