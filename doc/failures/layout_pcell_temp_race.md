# Two core builds at once break the kit's PCell library

The clean-clone run of `.ci/run` on 2026-12-26 (commit 51bda5f) failed its faults check: the build of the planted fault range_taps_swapped stopped in KLayout with `FileNotFoundError: '/tmp/via_stack_code_pre.py'`. The two faults in the drawn core each rebuild it (`make extracted`), and signoff builds them at the same time. The run before it, of commit 8911c84, had passed with the same faults.

Cause: the kit's PCell library (sg13g2_pycell_lib, imported by layout/sielu_core_kit.py for the Cin unit) writes each preprocessed module to the temporary folder under a fixed name and deletes it after loading. Two builds at once write, load and delete the same file, so one can find it gone.

Fix: layout/sielu_core_kit.py points Python's temporary folder at build/layout/tmp of its own tree before it imports the library. Three builds started together in three copies of the tree then finished without error, and the rebuilt core gave the same extraction as before, line for line (runs outside CI on 2026-12-26).
