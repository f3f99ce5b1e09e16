# The multiplier starts itself on every supply ramp

The start-up bench was meant to ramp the supply slowly enough that a multiplier without its start-up circuit stays off. With the injector disabled (XMSI gate on VSS) the multiplier still reached its live point at tt, -20 C from ramps of 10 ns, 1 us, 100 us, 10 ms and 1 s (throwaway runs of the startup deck, schematic, 2026-12-25). On the 1 s ramp the bias follows the supply from about 0.3 V on, so it does not start from displacement current but quasi-statically.

Cause: in weak inversion the zero-current state has a loop gain of K = 8, because R drops nothing at zero current and the 8x side then carries eight times the 1x side's current. Any leakage into the loop grows, and the kit's models give the loop enough leakage while the supply rises. The zero-current state is still a DC solution, which the first build's fallback operating point found.

A second fault sat in the same runs. A transient with uic starts each node that has a nodeset from its nodeset value, not from 0 V, so the bias nodes began near their live levels. With an initial condition of 0 V on every nodeset node the injector-less multiplier still started, at about 0.35 V of the 1 s ramp and 120 us into the 100 us ramp at tt, -20 C, so the conclusion above stands.

Fix: the startup bench gives every nodeset node an initial condition of 0 V, keeps the slow ramp (10 ms, settling counted from its end) and adds a third start, from the dead state at full supply. For its operating point the pmos gates and sources of the bias are held at the supply and the nmos gates at 0 V, and they are released at 0 s. With the injector the bias reaches 2 % of its live point in 5.1 us at tt, -20 C and 2.2 us at 85 C. Without it the drop across R is 0.24 % of its live value after 400 us at tt, -20 C, which the post reads as 400 us, so the row startup fails there and at slow, -20 C. A start that never reaches the live point reads as the record's length. The planted fault `tests/faults/startup_injector_off.patch` is that case (runs `signoff sim signoff/sielu.toml startup` on the project and on a copy with the patch, 2026-12-25, schematic).
