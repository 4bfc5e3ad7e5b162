`timescale 1ns/1ps

// Conversion control of the dual-slope loop. At clock 0 and clock 250 of each
// 500-clock frame we steer the 200 nA reference that opposes the integrator's
// charge onto WE, and steer it away at the first edge where the comparator shows
// the crossing. A conversion closes when the firing that was on at clock 0 turns
// off, or at the next clock 0 if that firing is still on (overrange), so N_tot
// stays below 1000. RST_N clears the logic at once and releases it two edges later,
// through a synchronizer that samples DAC_LOAD alike.
module control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        comp,
    input  logic [3:0]  dac_code,
    input  logic        dac_sign,
    input  logic        dac_load,
    input  logic        test_mode,
    output logic [15:1] sink_en,
    output logic [15:1] source_en,
    output logic        ref_sink,
    output logic        ref_source,
    output logic [9:0]  count_ref,
    output logic [9:0]  count_tot,
    output logic        negative,
    output logic        valid,
    output logic        overrange,
    output logic        cmp_clk
);

  localparam int FRAME = 500;
  localparam int SECOND_FIRING = 250;
  localparam int SUPPRESSED = 3;

  logic [8:0]  phase;
  logic        main_firing;
  logic [10:0] net;
  logic [9:0]  total;
  logic [1:0]  closes;
  logic        overrange_run;
  logic [3:0]  code;
  logic        sign;

  // Reset and load synchronizer
  // DAC_LOAD passes through two stages, as the release of RST_N does, so a host that
  // drops DAC_LOAD together with RST_N still has its code taken. The code bus is taken
  // directly when the load leaves the stages, so the host must hold it until two edges
  // after DAC_LOAD falls; a bus through stages of its own could resolve apart from the load.
  logic        release_sampled, reset_n;
  logic        load_sampled, load_synced, load_previous;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_sampled <= 1'b0;
      reset_n         <= 1'b0;
    end else begin
      release_sampled <= 1'b1;
      reset_n         <= release_sampled;
    end
  end

  always_ff @(posedge clk) begin
    load_sampled  <= dac_load;
    load_synced   <= load_sampled;
    load_previous <= load_synced;
  end

  // Turn-off, firing and close
  logic        frame_start, sink_held, source_held, turn_off, fire;
  logic        overrange_close, close;
  logic [10:0] net_next;
  logic [9:0]  total_next;

  always_comb begin
    frame_start = phase == 9'd0;
    sink_held   = ref_sink & comp;
    source_held = ref_source & ~comp;
    turn_off    = (ref_sink & ~comp) | (ref_source & comp);

    // A turn-off is resolved before the firing check, so a reference that
    // crosses on a firing edge is followed at once by a new firing.
    fire = (frame_start | phase == SECOND_FIRING[8:0]) & ~sink_held & ~source_held;

    // Only a firing that was on at the previous clock 0 as well has spanned a whole
    // frame; a clock-250 firing still on here carries on as the main firing instead.
    overrange_close = frame_start & (sink_held | source_held) & main_firing;
    close           = (turn_off & main_firing) | overrange_close;

    net_next   = net + {10'd0, ref_sink} - {10'd0, ref_source};
    total_next = total + 10'd1;
  end

  // Phase and references
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase       <= '0;
      ref_sink    <= 1'b0;
      ref_source  <= 1'b0;
      main_firing <= 1'b0;
    end else begin
      phase       <= phase == FRAME - 1 ? 9'd0 : phase + 9'd1;
      ref_sink    <= sink_held | (fire & comp);
      ref_source  <= source_held | (fire & ~comp);
      main_firing <= frame_start | (main_firing & ~turn_off);
    end
  end

  // Clock gates
  // Registers that change only at a close, while a reference is on or at a load get a
  // gated clock, which saves most of their clock power at 5 MHz. A close can happen only
  // while the main firing is on, and the enables are taken from that rather than from
  // COMP, which arrives 120 ns into the period and would borrow time in the latches.
  logic count_clk, result_clk, code_clk, count_enable, result_enable, code_enable;

  assign count_enable  = ref_sink | ref_source;
  assign result_enable = (count_enable & main_firing) | valid;
  assign code_enable   = load_synced | (~reset_n & ~load_previous);

  clock_gate count_gate (.clk, .enable(count_enable), .gated(count_clk));
  clock_gate result_gate (.clk, .enable(result_enable), .gated(result_clk));
  clock_gate code_gate (.clk, .enable(code_enable), .gated(code_clk));

  // Counters
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) total <= '0;
    else          total <= close ? 10'd0 : total_next;
  end

  always_ff @(posedge count_clk or negedge reset_n) begin
    if (!reset_n) net <= '0;
    else          net <= close ? 11'd0 : net_next;
  end

  // Results
  // The firing that an overrange close leaves on holds reference clocks only until its
  // turn-off, so the conversion that it then closes reads full scale and keeps OVERRANGE.
  always_ff @(posedge result_clk or negedge reset_n) begin
    if (!reset_n) begin
      closes        <= '0;
      count_ref     <= '0;
      count_tot     <= '0;
      negative      <= 1'b0;
      overrange     <= 1'b0;
      overrange_run <= 1'b0;
      valid         <= 1'b0;
    end else if (close) begin
      closes        <= closes == SUPPRESSED ? closes : closes + 2'd1;
      count_ref     <= net_next[10] ? 10'(-net_next) : net_next[9:0];
      count_tot     <= total_next;
      negative      <= net_next[10];
      overrange     <= overrange_close | overrange_run;
      overrange_run <= overrange_close;
      valid         <= closes == SUPPRESSED;
    end else begin
      valid <= 1'b0;
    end
  end

  // Comparator clock gate
  // COMP is read only at clock 0, at clock 250 and while a reference is on, so we clock
  // the comparator only in the period before such an edge. The enable looks one edge
  // ahead.
  logic cmp_enable;

  always_comb
    cmp_enable = phase == FRAME - 1 || phase == SECOND_FIRING - 1 || frame_start
                 || phase == SECOND_FIRING || ref_sink || ref_source;

  clock_gate cmp_gate (.clk, .enable(cmp_enable), .gated(cmp_clk));

  // DAC code register
  // The code has no asynchronous reset because a load during reset must win. Reset
  // clears it only when neither of the last two samples held a load, because the
  // synchronizer flops may resolve a load that ends with the reset on different edges.
  always_ff @(posedge code_clk) begin
    if (load_synced) begin
      code <= dac_code;
      sign <= dac_sign;
    end else begin
      code <= '0;
      sign <= 1'b0;
    end
  end

  // Unit decode
  always_comb begin
    for (int k = 1; k <= 15; k++) begin
      if (test_mode) begin
        sink_en[k]   = (code == k && sign) || (code == 0 && k == 1);
        source_en[k] = (code == k && !sign) || (code == 0 && k == 1);
      end else begin
        sink_en[k]   = k <= code && sign;
        source_en[k] = k <= code && !sign;
      end
    end
  end

endmodule

// Enable latched while CLK is low, as in a kit clock-gate cell, so the gated clock
// has no glitch.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;

endmodule
