# The rejection bench spent a third of its CPU on a power-up that no row reads

Budget: signoff/birail.toml under 60 core-minutes. In the clean-clone CI run of 2b4fad6 (2026-12-25) it took 137.8, and the three rejection runs 2058 s of ngspice's analysis time (653, 723 and 683 s at tt, slow and fast), the largest share after the trim.

Cause: the bench ramped V1P2 from 0 in 20 µs, brought V0P6 up from 30 µs and released the macro before the ripple began at 140 µs and the dips at 150 µs. The whole 240 µs ran at the 4 ns step ceiling that the 1 ns edges and the 10 MHz ripple need. The rows judge only the dips from 150 to 200 µs and the assert after the sustained dip at 200 µs.

Fix: the transient starts from the macro's operating point with both rails at their DC levels, V0P6 60 mV above the trip just found. The DC sweep before it already starts Newton from the healthy state of benches/healthy.inc. That operating point is the state a finished power-up settles to, with CF charged to V1P2 and ARM high. The ripple runs from the start, the dips from 5 to 55 µs, and the sustained dip from 55 µs. The run ends 30 µs later, at the assert row's limit, so a slower assert gives no value and fails the row. The bench also voids the run unless RESETN / V1P2 stays above 0.9 for the first 5 µs.

Each corner on the extracted blocks (`signoff sim` of the new deck, 2026-12-25):

| corner | analysis time before | after | rejection_ripple before, after | rejection_assert before, after |
|---|---|---|---|---|
| tt | 653 s | 456 s | 0.99947, 0.99947 | 13.84, 13.94 µs |
| slow | 723 s | 464 s | 0.99922, 0.99922 | 19.74, 20.17 µs |
| fast | 683 s | 414 s | 0.99963, 0.99963 | 8.82, 8.82 µs |

The stimulus at the pins read the same at slow: 49.98 mV of ripple, dips 10 mV below the trip, 200 ns wide, with 0.82 ns edges. The assert at slow came 0.43 µs later, which was not traced further. A first try that kept 10 µs of ripple alone and 20 µs before the dips, ending at 110 µs, took 573 s at slow. The whole saving is 724 s, about 12 core-minutes. In the clean-clone CI run of 2739a06 the three runs took 418, 474 and 437 s, and signoff/birail.toml 104.3 core-minutes, still well over its budget.
