# Last drain strip left open

The kit's Magic MOS generator labels every source and drain strip but the last one when the finger count is even (for nf = 10: D0 to S9, and no label on the eleventh strip). The first layout script routed only labelled strips, so the last finger of every even-finger device in the core had its drain strip unwired.

Fix: where the outer strips are not symmetric about the tie label, the script adds the missing strip at the mirror position of the first one and routes it with the first one's net. The extracted netlist now matches the schematic.
