Second review of the plan: cases that held
==========================================

Five cases were raised by reading the plan and the specification (no simulation). Each was checked against
the plan; all five held for the plan as written. What the design does about each, and where it is shown:

1. **Low-mode release at the high-mode gate voltage.** The plan ran all three mirror units while FC = 1, so
   in low mode the gates sat at the high-mode voltage when the switches opened and then settled through Rb
   while READY was already 1. *Fixed:* the mirror runs MODE_Q's units at all times (no all-units boost), so
   VB's target during the hold is the final one for the mode; ``cells/bias_gen.spice`` says so. The gate node
   (Cin + Cgs, about 3.7 pF a side) still slews in tens of nanoseconds at the low-mode unit current. Shown by
   ``wake`` in low mode, whose wake_ns fails when READY comes before the gain is within 1 dB (case 3).

2. **A MODE change late in a hold got no hold of its own.** *Fixed in* ``rtl/lna_seq.sv``: whenever the
   synchronised MODE differs from MODE_Q, during a hold as well as after it, one edge loads MODE_Q, restarts
   the count and keeps FC = 1, READY = 0. The Icarus smoke bench (``make test-rtl``) changes MODE at each
   edge of a hold and after READY. The logic's self-checking bench (a later part) carries the rule: a change
   in every cycle of the hold.

3. **No figure compared READY with the gain.** *Fixed in* ``benches/envelope.py``: for each wake-up at the
   default CNT it takes the last time the gain is more than 1 dB from final, and prints wake_ns as READY's
   time when READY comes at or after it, and as the segment's length (over the limit) when READY comes
   first or never. Its tests (``tests/test_envelope.py``) include an early READY and a missing one.

4. **After a supply ramp with EN high the sequencer was never reset.** *Fixed in* ``rtl/lna_seq.sv``: the
   BIAS_OK synchroniser, the counter and ``done`` are also reset asynchronously while BIAS_OK is low, so FC =
   1 and READY = 0 until the bias is up. The smoke bench starts with EN high and ``done`` forced to 1 while
   BIAS_OK is low. A transient of lna_top from a supply ramp with EN high is not built yet (pending).

5. **READY stays 1 for up to three CLK cycles after a MODE change.** *Stated* in the pin table of
   ``README.md``: READY falls within three CLK cycles of a MODE change; ignore it until then and hold MODE
   until READY has risen again. The smoke bench checks that READY falls within three cycles and that MODE_Q
   never changes while READY = 1; ``wake``'s mode_ns judges READY's new rise against the gain (case 2). The
   datasheet (a later part) carries the same sentence.
