# Benches of the extracted macro ran up to 15 times slower with the default solver

Once every block was drawn, the macro's benches simulate about 830 nodes and 3,400 extracted capacitors, and ngspice's default sparse solver became the bottleneck. Single runs at tt on 2026-12-25 (`signoff sim`, one corner, two mismatch samples where the row has samples):

| bench | default sparse solver | KLU |
|---|---|---|
| held_1ms, each sample | 103 and 104 s | 6.3 and 7.7 s |
| chain, blocks extracted, top level estimated | 203 s | 142 s |
| chain, whole macro extracted (signoff/macro.toml) | stopped after 13 minutes of CPU at each corner | 124 to 158 s a corner |
| hysteresis, tt, 1.08 V, 70 °C | in gmin stepping after 15 minutes of CPU | 32 s |

Figures are ngspice's own analysis time, with other runs sharing the machine. At the 60 held_1ms runs of the sign-off alone, the sparse solver would have taken about 100 minutes of CPU, more than the whole configuration's budget.

Fix: signoff/birail.toml and signoff/macro.toml add `klu` to their [spice] options. The figures of the runs above agree with the sparse solver's within 0.5 % (RESETN / V1P2 while held 1.2474e-7 against 1.2501e-7, the assert after the dip 14.36 µs against 14.30 µs), and every row kept its verdict. The block configurations keep the default solver, since their benches are short.

ngspice has no noise analysis with KLU ("Noise simulation is not (yet) supported with 'option KLU'"), so the model bench's noise decks select the sparse solver again with `.option sparse`.
