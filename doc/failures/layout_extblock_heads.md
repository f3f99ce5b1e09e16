# Resistors read as 0.45 um stubs

After EXTBlock was added to Magic's GDS, the extraction found 902 rppd of 0.25 um by 0.45 um instead of 451 of 0.5 um by 32 um (`signoff extract`, 2026-12-25).

Cause: the KLayout step drew EXTBlock around the poly heads only. In Magic's GDS the resistor body is on PolyRes and not on GatPoly, so only the short overlap of heads, salicide block and EXTBlock was read as a resistor.

Fix: EXTBlock covers each head and body with 0.18 um of margin, as the kit's own rppd cell draws it. The blocks of neighbouring strips are closed into one, because separate blocks broke EXTB.b (0.31 um space).
