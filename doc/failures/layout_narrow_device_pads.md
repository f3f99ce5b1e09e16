# Metal1 rules at the narrow devices

The kit's DRC found Metal1 space and area errors at the 0.15 um wide devices (settle switches and start-up leaker) and at the short gate contacts of the range switches.

Cause: a 0.15 um device has its source and drain strips 0.145 um from both gate contact bars, so a via1 pad centred on a strip comes within 0.18 um of a bar. The unused lower gate contact of a small device, and a pad no larger than a via's enclosure, are each below the 0.09 um2 area rule.

Fix: on a narrow device the strip pad is a 0.21 um by 0.40 um post on the outer half of the strip, and its gate pads are 0.36 um wide. The lower gate contact of every device of 1 um or less gets a Metal1 patch of the same size. Removing the lower gate contact instead broke pSD.i and pSD.j, and the tie rings keep their side metal even without side contacts.
