# Lock window without the ripple glitch

The lock window was planned as XNOR of the divide-by-8 output and the divide-by-16 output. In a
ripple counter the divide-by-16 stage toggles one clock-to-output delay after the divide-by-8
stage (105 ps at tt), so the XNOR has a low pulse of that width just before out rises. That is
the middle of the window, where the reference samples it in lock.

A fifth TSPC toggle stage clocked by the inverted divide-by-8 output gives the same waveform
without the pulse, because it changes only on the falling edges of the divide-by-8 output, which
are a quarter reference period from the out edges. win is high from 3.22 ns before to 3.11 ns
after the rising edge of out at tt.
