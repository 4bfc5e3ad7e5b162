# Full-scale reading after an overrange run

Near the range edge an excursion (300 nA for 308 clocks on a 95 nA input in the logic bench) stretched a firing across two clock 0 edges. The second edge closed an overrange frame, the firing turned off three clocks later, and that edge closed a conversion of N_ref = N_tot = 3. It read 200 nA with VALID high and OVERRANGE low, although the input was back at 95 nA.

Cause: an overrange close leaves the reference on and resets the counters, so the conversion that follows holds reference clocks only. Its turn-off was treated like any other close.

Fix: the logic remembers an overrange close and sets OVERRANGE on the conversion that the same firing closes at its turn-off. The counts are unchanged, so the host's sum stays exact.

We first flagged every conversion in which any firing was on at clock 0. That also flagged the clock-250 firing that carries on as the main one at 100 nA, which reads 100.6 nA and is a true result, so the logic bench's "step after clock 0" case failed and the rule was narrowed to the firing that closed an overrange frame. A conversion that partly covers an out-of-range input (162 nA over 884 clocks at 95 nA after 290 clocks at 300 nA) is a true reading and is not flagged.

A sweep outside CI, on the RTL of commit c0c6ec7, of 92, 97 and -99 nA with excursions of 150 to 668 clocks at 8 starting phases gave no unflagged conversion beyond 110 nA for an in-range input.
