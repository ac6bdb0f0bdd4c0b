# Divide-by-2 latch width at ff, -40 C

The first latch pairs were W = 6 um at L = 0.15 um (as nf = 2 and as nf = 3). At ff, -40 C every
transient aborted in BSIM4 parameter checking of those devices (`nshort_model.16`, u0 and Pclm
negative), while tt and both ss corners ran. A scan of the block's device sizes at the three
corners found no other failing size. The latches now use W = 4 (track) and W = 10 (hold), which
fall in other bins, and every corner runs. Keep total widths of 5 to 7 um at L = 0.15 um out of
this block.
