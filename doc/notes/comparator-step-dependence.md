# Comparator decisions that followed the solver's step

The channel at ff_hot read 54.53 nA, and its COMP went high about 1 ns after most rising clock edges whichever side of the threshold the integrator sat.
The comparator bench (benches/comparator.sp, with the channel deck's solver settings) showed the same thing on the cell alone: at ff_hot 4 to 18 wrong decisions in 85, and COMP transitions within 0.02 ns of the logic's sampling edge, with the count changing from one run to the next when only the stop time moved.

Cause: the latch, its output gates and the SR pair had only device capacitance, about 1 fF a node.
A full swing of such a node moves under 2 fC, below ngspice's charge tolerance (10 fC, three times that with the deck's XSPICE truncation tolerance of 3), so truncation control could not see it.
A 0.2 to 0.3 ns step across a clock edge was accepted in which Newton settled the SR pair or the latch in either stable state, once with both SR inputs low and nothing moving at all.
A run with reltol 1e-4 gave no such decision, and neither did the default truncation tolerance, which confirmed that the flips were numerical.

Fix: every regenerating or holding node of the comparator (both latch nodes, both gate outputs, the SR pair and the Schmitt node) carries a 4 by 4 um MIM capacitor of about 35 fF.
Their swings are now well above the tolerance and their time constants longer than the steps at an edge, so the solver must follow them.
The bench (schematic, `signoff sim` of each corner) then made no wrong decision in 185 at tt, ss_cold and ff_hot, with decision delays of 5.1, 17.6 and 3.0 ns and at least 82 ns between any COMP transition and the logic's sampling edge.
The capacitors cost about 0.6 uA of switching current at 5 MHz.

The bench's first overload case stepped the input from +300 mV to -2 mV at once, and the preamp, whose off side sits near VDD, needed more than one clock to recover, so one decision was wrong in every run, tight ones included.
The integrator cannot step like that, because its output moves at most 30 mV/us (300 nA on 10 pF), so the bench now ramps back from each overload at that rate.
