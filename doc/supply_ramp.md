# Power-up from a supply ramp

Written by `make supply-ramp` (`signoff sim sweeps/supply_ramp.toml supply_ramp --corner tt`), on the extracted leaves,
from build/supply_ramp/spec/supply_ramp/tt/post.log. The supply ramps from 0 V to 1.2 V in 1 us with EN and MODE
tied to it, CNT = 4, the gate-level sequencer; the tone and the table start at 600 ns, the supply's
90% point is at 900 ns, and every time below is counted from there.

```
wake_ns = 510.01
settle_high_ns = 7.69
ready_high_ns = 0.00
gain_db = 14.778
```

The same run judged from 620 ns, with READY's rise inside the table: a wake_ns below the table's
length means READY rose after the gain was within 1 dB of its final value.

```
wake_ns = 789.99
settle_high_ns = 287.66
ready_high_ns = 135.80
gain_db = 14.778
```
