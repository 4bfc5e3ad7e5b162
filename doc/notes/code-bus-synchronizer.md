# Code bus loaded apart from DAC_LOAD

The first reset synchronizer passed DAC_LOAD, DAC_CODE and DAC_SIGN through two flops each.
In Icarus, a code bus that moved 1 ps before a clock edge while DAC_LOAD fell 1 ps after it loaded code +10 in place of -5, which puts 1.2 uA into WE.

Cause: each flop resolves an input that changes near the edge on its own, so the bus and the load could leave the stages one edge apart.

Fix: only DAC_LOAD is synchronized, and the code register takes the bus directly when the load leaves the stages.
The host holds the bus from the edge before DAC_LOAD rises until two edges after it falls, which the datasheet's host procedure states and the logic bench's load cases follow.
