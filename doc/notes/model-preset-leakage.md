# A tanh switch weight leaked through the pump preset

The first behavioural loop locked with a static edge error of -61 ps. The pump's preset
switch was weighted by a tanh of vpre with a 0.3 V slope, which is still 0.25 % on with vpre
at 0 V. That left 6 µS from vcp to vmid, about 1.9 µA at the locked vtune of 0.56 V, and the
pump had to make it up with 24 fC a reference cycle, which is 400 µA for 61 ps.

Every logic weight in the pump, gates and latches is now a smoothstep that is exactly 0 or 1
outside its window, so an input at a rail contributes nothing. A real pump leaks too, so the
transistor loop will show a static error of its own, but the stand-in should not add one.
