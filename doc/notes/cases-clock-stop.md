# Channel cases without a clock

With CLK made a digital source, the clock file of the channel deck stopped at 600 us, while two of the channel cases run to 710 and 810 us, so their last conversions would have had no clock.
The cases bench also still put clock 0 at 80.2 us, although the reset synchronizer moved it to 80.6 us.

Fix: the clock file runs to each deck's own stop time, and the cases bench computes clock 0 from the end of reset and the synchronizer's two edges.
The cases have not been rerun on the current circuit (pending `channel_cases`).
