# The multiplier starts itself on every supply ramp

The start-up bench was meant to ramp the supply slowly enough that a multiplier without its start-up circuit stays off. With the injector disabled (XMSI gate on VSS) the multiplier still reached its live point at tt, -20 C from ramps of 10 ns, 1 us, 100 us, 10 ms and 1 s (throwaway runs of the startup deck, schematic, 2026-12-25). On the 1 s ramp the bias follows the supply from about 0.3 V on, so it does not start from displacement current but quasi-statically.

Cause: in weak inversion the zero-current state has a loop gain of K = 8, because R drops nothing at zero current and the 8x side then carries eight times the 1x side's current. Any leakage into the loop grows, and the kit's models give the loop enough leakage while the supply rises. The zero-current state is still a DC solution, which the first build's fallback operating point found.

Fix: the startup bench keeps the slow ramp (10 ms, settling counted from its end) and adds a third start, from the dead state at full supply: the 1x gates are held at the supply for the operating point by `.ic` and released at 0 s. With the injector the bias reaches 2 % of its live point in 14.6 us at tt, 85 C. Without it the drop across R is still 0.19 mV of 55 mV after 400 us at tt, -20 C, so the row startup fails there. The planted fault `tests/faults/startup_injector_off.patch` is that case.
