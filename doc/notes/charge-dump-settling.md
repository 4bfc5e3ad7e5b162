# Charge bench ended its windows before DUMP settled

The charge bench held DUMP with an ideal source at VCM and integrated the current into WE for 0.6 us after each code change.
With the dump buffer on DUMP instead, DUMP moves by up to 96 mV at a change of 30 units (ff_hot) and is still 23 mV off VCM 0.6 us after the edge.
The units that are steered onto WE carry that offset on their drains, so the current into WE was still 1.3 nA away from its final value when the window closed, and a 0.6 us window read 4.85 fC at +15 to -15 against 6.02 fC with a 3.5 us one.

Fix: the bench now has the dump buffer on DUMP, fed from the bias block's ib_dump and from the vcm cell held in reset.
Changes of 14 or more units are 3 us apart and integrated for 2.5 us, the rest 1.9 us apart and integrated for 1.4 us.
At the end of every window the current into WE is within 20 pA of its later average at ff_hot, which leaves under 0.01 fC outside the window.
The worst change (+15 to -15) reads 5.79 fC at ff_hot on the extracted DAC, against 20 fC.
