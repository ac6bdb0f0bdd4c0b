# ss_cold bench run stopped in the release run

The loop bench at ss_cold (`signoff sim`, before the transistor cycles counted the I tank) met
lock in its settling run (0.90 ps spread, 799 ps step, static error −11.4 ps, settled vtune
1.0153 V) and then stopped in the first release run with "no rise crossing of 0.855". That run
measured the free-running frequency on the buffered output clk_ip, and its waveforms were lost
when the next corner's run emptied the folder, so it isn't known whether clk_ip or fdiv failed to
toggle. The buffers have their least gain at ss, −40 °C (see the note on the cml2cmos gain there).

The release runs and the transistor cycles now time the oscillator and count the ratio on the I
tank's differential voltage, and a divider that does not toggle after release is reported as
such. The whole ss_cold bench run has not been repeated since.
