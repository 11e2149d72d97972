# Deglitch lower threshold too low for the assert budget

Seen in the deglitch-only transient: the Schmitt trigger's falling threshold sat at 0.25 V (tt) with a 1.2 V input step, so the filter took 1.57 τ (16.5 µs at tt, 21.5 µs at slow) to assert, against the 1.1 τ that the assert budget allows.

Cause: the feedback PMOS (w = 1 µm, L = 0.13 µm) held the upper stack node low and the input had to fall far before the PMOS stack could flip the output.

Fix: feedback PMOS weakened to 0.3/0.5 µm and the input stacks shortened. The window is now 0.47 to 0.78 V at tt, and the assert delay of the block alone is 9.7 µs at tt, 14.4 µs at slow and 6.1 µs at fast.
