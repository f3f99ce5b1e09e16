# Every net of the core on the substrate

The first extraction of the drawn core matched nothing: signoff reported VDD, VSS, X1P, X1N, VBP and VBPC shorted to the substrate net (`signoff extract signoff/sielu_core.toml sielu_core`, 2026-12-25). A connectivity pass over the metal alone found the same short in Metal2.

Cause: the Metal2 stub of each tie ring was placed 0.3 um inside the ring's lower edge, where it landed on the stub of the device's first source or drain strip. Each tie then joined one terminal to the body net, and through the shared tracks every net ran together.

Fix: the tie ring is joined by a Metal1 bar to a via pad 0.5 um outside the cell, clear of every strip's stub.
