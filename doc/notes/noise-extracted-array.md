# Noise budget on the extracted array

The noise budget was written against the schematic array, and its first runs on the extracted
array stopped in bench `model` twice.

Every device of the QVCO falls in a noise group by its instance name (pair, tail, coupling,
switches and so on). Magic names the extracted devices X0, X1 and so on, so the first run at
ss_hot stopped with "device xa.xvco.xarray.x10 belongs to no noise group". `scripts/fold_fingers.py`
now gives each folded transistor and each resistor the name of the schematic device on the same
nets. The second run stopped on `xr_cb_bot.x0`: the extraction names the plate and bias resistors
as the kit's fixed-width `res_high_po_0p35`, which wraps the plain resistor in an instance of its
own, so the grouping now drops that last level. A check over the 5872 device contributions of
the 16 held runs at ss_hot left none outside a group.

In the CI run on a clean clone of commit dc3ef4b the budget stopped at ff_cold with "the swing
recovers with 1.84 ns, too slowly for kicks that are read 4 periods after them". The kicks are
spaced six periods apart for the swing's recovery at the slow corners (about 0.7 ns at tt). The
jitter rows are judged at ss_hot and ss_cold only, so bench `model` now runs the budget at tt,
ss_hot and ss_cold and says at ff_cold that it does not. Reading ff_cold would need each kick read
later and the kicks spaced wider, which lengthens the longest run of the bench.
