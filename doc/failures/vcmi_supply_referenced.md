# VCMI referred to the supply

The first input stage took VCMI from a replica unit finger hung from VDD with its own pseudo-resistor, as planned. On its own bench at the fast corner (85 C) the high-pass corner read 17 Hz and the input noise 43 uVrms, and at the slow corner the operating point did not converge.

Cause: the replica placed the input gates a full source-gate drop below the tail, far above the drains. Gate-drain tunnelling grows steeply with VGD, so the gates drew several times the gate current of the plan, and the pseudo-resistors carried it with a large drop, deep in exponential conduction.

Fix: VCMI now comes from one tail source unit and its cascode into four RD segments, which repeats the DC level of the drains. The gates sit near their drains at every corner and only the gate-source tunnelling remains.
