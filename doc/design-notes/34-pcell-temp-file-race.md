# A planted fault's GDS build failed in the kit's PCell library

Seen in a CI run on a clean clone (2026-12-25). signoff/detector.toml rebuilds the detector's GDS for each planted fault, in a copy of the project of its own, and the builds run at the same time. One of them stopped in KLayout before the layout script placed a device:

    sg13g2_pycell_lib/__init__.py:244: FileNotFoundError: [Errno 2] No such file or directory: '/tmp/bondpad_code_pre.py'

so the fault's build failed and the faults check reported it as no catch. The other two faults were built and caught.

Cause: when it loads, the kit's PCell library writes a preprocessed copy of its bondpad code to a fixed name in the temp folder (tempfile.gettempdir()), imports it and deletes it. Two KLayout runs that start together share that file, and one can delete it while the other is about to import it. Every earlier run had been lucky with the timing.

Fix: the Makefile gives each KLayout run its own temp folder (TMPDIR=build/tmp/BLOCK, inside the project copy that is being built), for the GDS and the PNG rules. The kit is not changed.
