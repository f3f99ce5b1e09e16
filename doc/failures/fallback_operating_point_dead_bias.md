# Dead bias in the fallback operating point at slow, -20 C

At the slow corner, -20 C, 1.1 V and 1.2 V, the ac bench read a gain of -92 dB and no upper corner (run `signoff sim signoff/sielu.toml ac --corner slow`, schematic).

Cause: Newton iteration finds no DC point with both input gates floating, and ngspice falls back to a transient operating point that by default ramps the supplies for 10 us. The beta multiplier needs about 50 us to start at that corner (start-up bench, 48 us at slow, -20 C), so the fallback ended with the bias off and every stage dead.

Fix: the ac and noise benches set `optran 1 1 1 1u 1m 0`, so the fallback runs 1 ms, and the bias is live at every corner. The gain rows were then met at all nine slow points (40.66 dB to 40.76 dB high, 28.60 dB to 28.72 dB low, with RD2 at 44 segments). The cmrr bench, which had the same setting at first, is now a transient that holds SETTLE from power-up and needs no fallback.

The optran setting is gone since the ac and noise benches hold the gates at their settled level and no longer take the transient fallback at all (note on the floating gates' operating point).
