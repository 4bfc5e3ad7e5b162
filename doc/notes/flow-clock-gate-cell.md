# Kit clock-gate cell not taken by the flow

Yosys maps each clock gate of the logic to a latch and a separate AND gate, which the clock tree may skew into a runt pulse on `cmp_clk` when the enable rises (design review, row 35).

We tried to instantiate the kit's sky130_fd_sc_hd__dlclkp_1 under `ifdef SYNTHESIS`, keeping the behavioural latch for Icarus.
The flow's synthesis stopped at elaboration, because its SystemVerilog front end does not see the Liberty cells as modules.

Fix: none yet. The behavioural gate stays, the SDC times COMP from the falling clock edge, and the gate-level logic bench on the routed netlist passes.
