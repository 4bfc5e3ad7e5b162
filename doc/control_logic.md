# Control logic

The conversion control (`rtl/control.sv`) is one SystemVerilog module that runs inside the channel through d_cosim and Icarus, and goes through the stock OpenROAD flow on sky130hd for its timing, routing and power. It counts the 500 clocks of each frame, fires the 200 nA reference at clock 0 and clock 250, turns it off at the first edge where COMP shows the crossing, and closes a conversion at the turn-off of the firing that was on at clock 0. The README gives the conversion itself.

## Reset and DAC load

RST_N clears the logic at once, and its release passes through two synchronizer flops. DAC_LOAD is sampled by the same two stages, so the code register always sees a load together with the reset state of the same edge. The code bus is taken directly when the load leaves the stages, because a bus through flops of its own could resolve apart from DAC_LOAD near an edge and load a wrong code.

| Rising CLK edge after RST_N rises | What happens in the logic |
|---|---|
| 1st | RST_N is sampled high, together with DAC_LOAD |
| 2nd | the internal reset is released; the code that the last reset sample held is in the code register |
| 3rd | clock 0 of the first frame: the first firing |

The first frame therefore starts two clocks later than RST_N alone would start it. The integrator is released by RST_N directly in the channel top, so it integrates the input alone for those two clocks (at most 40 fC, or 4 mV on C_f at 100 nA), which lands in the first conversion. VALID comes from the fourth conversion as before.

A host may drop DAC_LOAD on the same edge as it raises RST_N. It must hold DAC_CODE and DAC_SIGN from the edge before DAC_LOAD rises until two edges after DAC_LOAD falls. While running, a code sampled with DAC_LOAD high reaches the DAC two edges after the sampling edge. Reset clears the code only after two reset samples in a row without a load, because a load that ends together with the reset can be resolved on different edges by the two synchronizer flops.

## Overrange

OVERRANGE is set on a conversion that closes at clock 0 with the main firing still on. The first such conversion of a run also holds the clocks from the previous turn-off (750 reference clocks of 917 in the example below), and the next ones hold N_ref = N_tot = 500. The firing then stays on until its turn-off, and the conversion that it closes there holds reference clocks only and reads full scale, so it carries OVERRANGE too. For example, at 95 nA an excursion to 300 nA for 308 clocks leaves one overrange conversion, and the conversion after it closes three clocks later with N_ref = N_tot = 3 and OVERRANGE set. The counts are not changed, so the host's sum stays exact.

A clock-250 firing that is still on at clock 0 carries on as the main firing and is not flagged, because its conversion is a true reading (100.6 nA at a 100 nA step in the logic bench).

## Clock gates

Registers that change only at a close, while a reference is on or at a load are clocked through a gate. Each gate latches its enable while CLK is low and ANDs it with CLK, as a kit clock-gate cell does.

| Registers | Bits | Clock |
|---|---|---|
| phase, total, references, main firing | 22 | CLK |
| reset and load synchronizer | 15 | CLK |
| net count | 11 | while a reference is on |
| results, overrange run, close count, VALID | 26 | while the main firing is on, and the clock after a close |
| DAC code and sign | 5 | at a load or a reset clear |
| comparator clock `cmp_clk` | | in the period before an edge that reads COMP |

The enables do not use COMP, which arrives 120 ns into the period and would borrow time in the gate latches.

## Flow

`make flow` (or `python3 flow/run.py`) runs ORFS from `$FLOW_HOME` with `flow/config.mk` and `flow/control.sdc` in `build/flow`, on two threads. Timing repair uses the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% early and late derate on cells and nets. The script then times each corner alone on the routed database with OpenRCX parasitics, runs the logic bench on the routed netlist (the whole bench, and its 10-frame workload with a VCD), and takes the power at tt from that VCD. The workload is the channel's main case, 440 nA with code -5, so the converter sees 40 nA.

| Constraint | Value |
|---|---|
| CLK | 200 ns, uncertainty 0.2 ns setup and 0.05 ns hold |
| DAC_CODE, DAC_SIGN, DAC_LOAD, TEST_MODE | 2 to 40 ns after the rising edge |
| COMP | 0 to 20 ns after the falling edge, from the comparator's latch |
| Outputs other than `cmp_clk` | 0 to 40 ns before the next rising edge, 5 fF |
| RST_N | false path, because only the two synchronizer flops see it |

The clock tree is built from clkbuf_1 without dummy loads, and the gated subtrees are not balanced against the main one with delay buffers. With the stock tree settings on the same RTL the logic took 18.3 uW.

| Figure | Slow | Fast | Typical |
|---|---|---|---|
| Worst setup slack (ns) | 77.26 | 79.03 | |
| Worst hold slack (ns) | 0.488 | 0.118 | |
| Routing violations | 0 | | |
| Logic bench on the routed netlist, failures and unknown outputs | 0, 0 | | |
| Power at 5 MHz on the workload VCD (uW) | | | 10.88 |
| Supply current at 1.8 V (uA) | | | 6.05 |

These figures come from the flow bench of `.ci/run` at commit 7e0c923 (routed netlist, OpenRCX parasitics), which took 3.2 CPU minutes. At 7eed501, on the logic before the code bus was taken straight from the host, the same flow gave 13.18 uW. The channel's transistor blocks took 21.20 uA at tt in the same CI run (extracted DAC, other blocks schematic), so the channel takes 27.25 uA with the logic, against 40 uA.

The flow's `make lvs` fails as installed, because KLayout cannot read the kit's CDL of conb_1 (a resistor with no value). The logic bench on the routed netlist stands in for it. That check covers the netlist that the flow wrote from its database, not the GDS.
