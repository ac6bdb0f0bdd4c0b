# The pump is enabled 16 cycles before the detector

The pump's source legs take over 100 ns after `en` to reach their bias (`The pump pulls vtune
down for about 70 ns after cp_en`), and `cp_en` used to rise with the detector's start. The
logic now raises `cp_en` 16 reference cycles (205 ns) before `pfd_rst` falls, at every close. In
those cycles `pfd_rst` is high, so up and dn stay low and the pump only settles its bias.

| close | where the 16 cycles come from | cost |
|---|---|---|
| cold start and rerun, trim searched | the trim's last 16 cycles, in which the code dithers | none |
| wake from standby | the cores' 16 restart cycles | none |
| trim forced, or the search ending on code 31 | a wait in the close state | 15 cycles (192 ns) |

A counter of cycles since the pump's request sets the launch, so every path gives exactly 16
cycles. The pump is turned off on the falling edge at each recalibration and at standby entry,
as before. The behavioural pump in the logic's model turns on at once, so the model runs show
the sequence but not the transient it avoids.

In bench `logic` (`signoff sim signoff/wolquad.toml logic --corner tt`, behavioural loop) every
close of the 25 cases gave cp_en 16 cycles ahead with up and dn low, cold start still locked in
8.37 µs and relock in 1.09 µs. With band and trim forced the lock flag rose at 1.89 µs.
