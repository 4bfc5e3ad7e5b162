`timescale 1ns/1ps

// Vector shell of control for d_cosim
// ngspice's Icarus shim keeps one 32-bit word per port, so a wider port loses
// its upper bits and hangs the run when bits 23 to 31 change. We therefore split
// the outputs into two ports. Listed in this order, {result, steering} is
// the 56-bit output vector, and the instance line names its nodes MSB first.
module control_cosim (
    input  logic [9:0]  din,
    output logic [23:0] result,
    output logic [31:0] steering
);

  control control (
      .clk       (din[0]),
      .rst_n     (din[1]),
      .comp      (din[2]),
      .dac_code  (din[6:3]),
      .dac_sign  (din[7]),
      .dac_load  (din[8]),
      .test_mode (din[9]),
      .sink_en   (steering[14:0]),
      .source_en (steering[29:15]),
      .ref_sink  (steering[30]),
      .ref_source(steering[31]),
      .count_ref (result[9:0]),
      .count_tot (result[19:10]),
      .negative  (result[20]),
      .valid     (result[21]),
      .overrange (result[22]),
      .cmp_clk   (result[23])
  );

endmodule
