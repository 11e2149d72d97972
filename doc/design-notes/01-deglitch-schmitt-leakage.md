# Deglitch Schmitt trigger leaked 9.7 nA at fast

Seen in a deglitch-only transient at ff, 1.32 V, 70 °C with the filter input low: 9.7 nA from V1P2, against 0.3 nA at tt.

Cause: the Schmitt trigger's NMOS stack used L = 1 µm to limit crowbar current. The sg13_lv NMOS leaks more at longer channel length (1.0 nA/µm at 0.13 µm, 6.9 nA/µm at 1 µm, ff and 70 °C, Vds 1.2 V), and the lower stack device sits with about 1 V across it.

Fix: the NMOS stack went to L = 0.13 µm; the PMOS stack (which leaks less when long) carries the crowbar limit at L = 0.5 µm. The same run then gave 4.1 nA at fast and 0.12 nA at tt.
