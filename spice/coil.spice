* wolquad tank coil, 4 nH differential pi model
.subckt coil a b ct
* Ideal L, R, C because the kit has no inductor. Q = 10 at 2.5 GHz (the low end of 10 to 12):
* series loss and the oxide/substrate path together, the same at every corner. The oxide
* capacitance and substrate conductance are taken twice those of a 2 nH coil, for the larger area.

* a half
l_a a ma 2n
r_a ma ct 2.27 $ series loss, set with the substrate path for Q = 10
c_ox_a a sa 120f $ oxide under the a end
r_sub_a sa 0 250 $ substrate spreading

* b half
l_b b mb 2n
r_b mb ct 2.27
c_ox_b b sb 120f
r_sub_b sb 0 250

* centre tap
c_ox_ct ct sct 120f
r_sub_ct sct 0 250
.ends coil
