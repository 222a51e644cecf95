# Design notes: failures met, with cause and fix

Each entry: what failed, where it was seen (the run), its cause, and the fix.

## Bench formulas (R4)

- **Port resistors not at 290 K.** `benches/rfcheck.sp` at ss_hot gave the 3 dB pad an NF of 6.4 dB with the
  port resistors at `temp=16.85`. Cause: ngspice 45 takes a resistor's instance `temp` in its noise as an offset
  from tnom (27 C), so 16.85 gave 43.85 C at every corner (seen with a 100 Ohm load: inoise the same at .temp
  85, 16.85 and -40). Fix: `temp=-10.15` in `benches/ports.spice` (16.85 C at every corner); the known-answer
  rows `ka_pad_nf_db` hold it at each corner, so a change of ngspice shows.
- **Output load counted as device noise.** The same deck then read 6.0 dB. Cause: the output port's two 50 Ohm
  resistors added their own noise at the output; the noise factor takes a noiseless load. Fix: the output port
  is `rfport noisy=0` in the noise runs; the pad reads NF = 3.000 dB and S21 = -3.000 dB at tt, ss_hot and ff_cold.
- **`db()` of an exact match.** A 100 Ohm device gives S11 = 0 exactly and ngspice's `db` stops the run
  ("argument out of range"). Fix: S11 is `db(mag(...) + 1e-12)`, a -240 dB floor.
