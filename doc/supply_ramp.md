# Power-up from a supply ramp

Written by `make supply-ramp` (`signoff sim sweeps/supply_ramp.toml supply_ramp --corner tt`), on the extracted leaves,
from build/supply_ramp/spec/supply_ramp/tt/post.log. The supply ramps from 0 V to 1.2 V in 1 us with EN and MODE
tied to it, CNT = 4, the gate-level sequencer; the tone and the table start at 870 ns, the supply's
90% point is at 900 ns, and every time is counted from there.

```
wake_ns = 0.00
settle_high_ns = 0.00
ready_high_ns = 0.00
gain_db = 15.221
```
