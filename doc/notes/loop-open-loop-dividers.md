# Lock point measured with the dividers held in reset

The loop bench finds its lock point (band, preset vtune and the fitted oscillator of the two-run
form) from open-loop transistor runs of the whole loop with vtune forced. Those runs held div_rst
high, so the divide-by-2 sat in its reset state for the whole measurement. Once the dividers run,
their input pairs load the I tank differently and the oscillator is slower.

The first release run at ss_hot showed it. With the detector in reset and vtune preset to the
settling run's 1.0111 V, the output ran at 2.49993 GHz before the dividers were released and at
2.49946 GHz after, while vtune moved by less than 1 mV. Two open-loop points in band 12 then gave
the same shift with the dividers running:

| vtune | dividers in reset | dividers running |
|---|---|---|
| 1.0418 V | 2.501057 GHz | 2.500718 GHz |
| 1.0111 V | 2.500000 GHz (fit) | 2.499648 GHz |

That is about −140 ppm, or 10 mV of vtune at the local slope of 37 MHz/V. The ten transistor
cycles started from such a preset would drift by about 18 ps and fail `lock_ratio` by themselves.

The open-loop runs now release div_rst 2 ns into each run, before the 14 ns that they skip. This
also moves the preset of the whole transistor loop at tt closer to its settled vtune.
