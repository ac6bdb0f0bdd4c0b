# Buffer: the duty trim's short filter resistors allowed false operating points

The first cut of the duty trim in `cml2cmos` filtered the output through two 20 kOhm
`res_xhigh_po_0p35` of l = 2.8 um. In bench `iq` at ss, -40 C, an operating point of the
pre-run deck put `xbuf_in.f2` at 4.4e8 V with the output stuck, and six of ten samples stopped
on false operating points in their first run (`doc/notes/iq-duty-trim-start.md`). This is the
same kit effect as in `doc/notes/bias-xhigh-po-false-state.md`: the shorter the resistor, the
lower the voltage at which its voltage coefficient turns the body's resistance negative.

Both resistors are now `res_xhigh_po_1p41` of l = 13.8 um, about 20.4 kOhm as before (16.3 and
16.7 kOhm at l = 11 and 11.3 in an operating point at tt, so 13.8 was taken for 20.4). With them,
`signoff sim signoff/wolquad.toml duty` gave 3 sigma of 0.62 % at ss_cold and 0.76 % at ss_hot
(ten samples each, against 0.59 and 0.75 % with the short resistors). Bench `iq` at ss_cold
with two samples then stopped at its first time point on the reference source's branch, so
whether the false states are gone from bench iq is not known yet.
