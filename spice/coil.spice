* wolquad tank coil, 2 nH differential pi model
.subckt coil a b ct
* Ideal L, R, C because the kit has no inductor. Q = 10 at 2.5 GHz (the low end of 10 to 12):
* series loss and the oxide/substrate path together, the same at every corner.

* a half
l_a a ma 1n
r_a ma ct 1.46 $ series loss, set with the substrate path for Q = 10
c_ox_a a sa 60f $ oxide under the a end
r_sub_a sa 0 500 $ substrate spreading

* b half
l_b b mb 1n
r_b mb ct 1.46
c_ox_b b sb 60f
r_sub_b sb 0 500

* centre tap
c_ox_ct ct sct 60f
r_sub_ct sct 0 500
.ends coil
