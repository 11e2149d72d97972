# Extracted capacitance of the comparator's inner nets

The schematic carried 3 fF wire-load estimates on na, nb and tail, and these were removed when the block was drawn. The netlist that `signoff extract signoff/comparator.toml` wrote on 2026-12-25 (Magic, capacitance only) has far more on each of them, because the latch nodes run the full width of the cross-quad twice and then down the load stacks.

| net | estimate | extracted, total | of which to VSS | largest couplings |
|---|---|---|---|---|
| na | 3 fF | 18.0 fF | 8.1 fF | tail 5.5 fF, nb 1.6 fF |
| nb | 3 fF | 18.5 fF | 7.5 fF | tail 5.9 fF, na 1.6 fF |
| tail | 3 fF | 28.6 fF | 2.5 fF | INP 7.2 fF, INN 6.9 fF |
| nc | 2 fF | 7.3 fF | 5.3 fF | |

The totals leave out junction capacitance, which the extracted devices carry in their as, ad, ps and pd. na and nb stay within 3 % of each other, which is what matters for the hysteresis. Most of tail's capacitance is to the input gates, through the gate-contact poly and the INP and INN lines that run over the tail well.

The first drawn version had the na and nb lines side by side above and below the quad and the two trunks 1 µm apart, which put 7.7 fF between na and nb. That capacitance couples the two latch nodes directly. We moved the tail lines between the na and nb lines on both sides of the quad and spread the trunks to 1.5 µm, which brought the na to nb coupling down to 1.6 fF.

The hysteresis is a DC figure and does not see any of this. The extracted and schematic sweeps at tt agree exactly (design note 23). What the extra capacitance does to the comparator's delay is seen by the macro's transient rows, which now run with the extracted comparator. In the CI run of 2026-12-25 (README, Results), with the detector extracted and abstol = 1e-14 in every bench as well, release took 15.2 µs at tt against 14.7 µs in the schematic CI run before, and the sustained-dip assert 13.6 µs at tt and 19.4 µs at slow against 13.6 and 19.1 µs.
