# The V1P2-sag bench's start at slow and its windows past the stop

Seen while writing benches/v1p2_sag.sp (`signoff sim signoff/birail.toml v1p2_sag`, 2026-12-26, blocks extracted).

The first cut started its sags at 20 µs from the healthy operating point at the pins' DC levels and held RESETN / V1P2 above 0.9 over the first 20 µs. At slow it read −0.0019 at 12.3 µs: the operating point there came out with RESETN low, and the macro released within 20 µs. Fix: the first sag waits until 100 µs, and RESETN / V1P2 must stay above 0.9 from 50 µs on; signoff's note that a v1p2_sag run reached its operating point through ngspice's transient fallback is this case.

The second cut ended the run at the first restart (`stop when`) but still measured a window for every sag. ngspice gives 0 for a `min` over a window that lies past the run's end, and signoff refused those figures as such. Fix: only the sags that start inside the run are read, the last one up to the run's end, in one loop over the sags like the release bench's loop over its collapses. The windows clipped at the run's end, first as nine copies and then as the loop, gave the same restart levels, 0.65, 0.70 and 0.55 V at tt, slow and fast, and the sags before the restart kept RESETN / V1P2 at 0.99967, 0.99976 and 0.99948.
