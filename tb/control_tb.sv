`timescale 1ns/1ps

// Self-checking testbench of control around a charge model of the analog loop
module control_tb;

  localparam real PERIOD = 200.0;
  localparam real REFERENCE = 200.0;
  localparam real UNIT = 80.0;
  localparam real FEEDBACK = 10.0e-12;
  localparam real TOLERANCE = 0.4;
  localparam int FRAME = 500;
  localparam int SECOND_FIRING = 250;
  localparam int MAX_MESSAGES = 40;
  localparam int RELEASE_EDGES = 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        comp = 1'b0;
  logic [3:0]  dac_code = '0;
  logic        dac_sign = 1'b0;
  logic        dac_load = 1'b0;
  logic        test_mode = 1'b0;
  logic [15:1] sink_en, source_en;
  logic        ref_sink, ref_source;
  logic [9:0]  count_ref, count_tot;
  logic        negative, valid, overrange;
  logic        cmp_clk;

  control dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;

  function automatic void fail(input string message);
    failures++;
    if (failures <= MAX_MESSAGES) $display("FAIL %0t ns: %s", $realtime, message);
  endfunction

  function automatic void check(input bit condition, input string message);
    if (!condition) fail(message);
  endfunction

  // Analog loop model
  // Currents are in nA and times in ns, so charge is in aC. Positive charge is
  // net charge into WE, which puts the integrator output below the threshold.
  // The integrator does not clip, so an overrange input only moves the charge
  // further from zero.
  real input_na = 0.0;
  real charge = 0.0;
  real input_charge = 0.0;
  real peak_volts = 0.0;
  real last_time = 0.0;
  real sink_unit[1:15];
  real source_unit[1:15];

  function automatic real dac_current();
    real sum = 0.0;
    for (int k = 1; k <= 15; k++) begin
      if (sink_en[k] === 1'b1) sum -= sink_unit[k];
      if (source_en[k] === 1'b1) sum += source_unit[k];
    end
    return sum;
  endfunction

  function automatic real reference_current();
    return (ref_source === 1'b1 ? REFERENCE : 0.0) - (ref_sink === 1'b1 ? REFERENCE : 0.0);
  endfunction

  task automatic advance();
    real step = $realtime - last_time;
    real external = input_na + dac_current();
    real volts;
    charge += (external + reference_current()) * step;
    input_charge += external * step;
    last_time = $realtime;
    if (rst_n !== 1'b1) charge = 0.0;
    volts = (charge < 0.0 ? -charge : charge) * 1.0e-18 / FEEDBACK;
    if (volts > peak_volts) peak_volts = volts;
  endtask

  task automatic set_input(input real value);
    advance();
    input_na = value;
  endtask

  // Comparator latch
  // The latch decides on the falling edge of its gated clock and holds, so the logic
  // sees at each rising edge the decision made half a clock before, if there was one.
  bit comp_fresh = 1'b0;

  always @(negedge cmp_clk) begin
    advance();
    comp = charge > 0.0;
    comp_fresh = 1'b1;
  end

  // Sequencing model
  int  model_phase, model_net, model_total, model_closes, edges, release_edges;
  bit  model_main, model_running, model_over_run;
  bit  expect_sink, expect_source, expect_negative, expect_overrange, expect_valid;
  int  expect_count_ref, expect_count_tot;
  int  valid_pulses;
  real edge_charge[$];

  // Host record of valid results
  int  result_net[$];
  int  result_tot[$];
  int  result_edge[$];
  bit  result_over[$];

  task automatic clear_model();
    model_phase = 0;
    model_net = 0;
    model_total = 0;
    model_closes = 0;
    model_main = 1'b0;
    model_over_run = 1'b0;
    edges = 0;
    release_edges = 0;
    valid_pulses = 0;
    {expect_sink, expect_source, expect_negative, expect_overrange, expect_valid} = '0;
    expect_count_ref = 0;
    expect_count_tot = 0;
    edge_charge.delete();
    result_net.delete();
    result_tot.delete();
    result_edge.delete();
    result_over.delete();
  endtask

  always @(posedge clk) begin
    advance();
    if (model_running && rst_n === 1'b1 && release_edges < RELEASE_EDGES) begin
      release_edges++;
      #1;
      check({ref_sink, ref_source, valid} === '0,
            $sformatf("logic running %0d edges after RST_N rose", release_edges));
    end else if (model_running && rst_n === 1'b1) begin
      bit sink_held, source_held, turn_off, fire, over, close;

      edge_charge.push_back(input_charge);
      check(comp_fresh || !(model_phase == 0 || model_phase == SECOND_FIRING || ref_sink || ref_source),
            $sformatf("COMP read at phase %0d with no decision since the last edge", model_phase));
      sink_held = ref_sink && comp;
      source_held = ref_source && !comp;
      turn_off = (ref_sink && !comp) || (ref_source && comp);
      fire = (model_phase == 0 || model_phase == SECOND_FIRING) && !sink_held && !source_held;
      over = model_phase == 0 && (sink_held || source_held) && model_main;
      close = (turn_off && model_main) || over;

      model_net += int'(ref_sink) - int'(ref_source);
      model_total++;
      expect_sink = sink_held || (fire && comp);
      expect_source = source_held || (fire && !comp);
      model_main = model_phase == 0 || (model_main && !turn_off);
      expect_valid = 1'b0;
      if (close) begin
        model_closes++;
        expect_count_ref = model_net < 0 ? -model_net : model_net;
        expect_count_tot = model_total;
        expect_negative = model_net < 0;
        expect_overrange = over || model_over_run;
        model_over_run = over;
        expect_valid = model_closes > 3;
        model_net = 0;
        model_total = 0;
      end
      model_phase = model_phase == FRAME - 1 ? 0 : model_phase + 1;
      edges++;
      comp_fresh = 1'b0;

      #1;
      check(ref_sink === expect_sink && ref_source === expect_source,
            $sformatf("references %b%b, expected %b%b at phase %0d",
                      ref_sink, ref_source, expect_sink, expect_source,
                      (model_phase + FRAME - 1) % FRAME));
      check(valid === expect_valid, $sformatf("valid %b, expected %b after close %0d",
                                              valid, expect_valid, model_closes));
      check(count_ref === expect_count_ref[9:0] && count_tot === expect_count_tot[9:0]
            && negative === expect_negative && overrange === expect_overrange,
            $sformatf("result %s%0d/%0d over %b, expected %s%0d/%0d over %b",
                      negative ? "-" : "+", count_ref, count_tot, overrange,
                      expect_negative ? "-" : "+", expect_count_ref, expect_count_tot,
                      expect_overrange));
      check(expect_count_tot < 1000, $sformatf("conversion of %0d clocks", expect_count_tot));
      if (valid === 1'b1) begin
        valid_pulses++;
        result_net.push_back(negative ? -int'(count_ref) : int'(count_ref));
        result_tot.push_back(int'(count_tot));
        result_edge.push_back(edges - 1);
        result_over.push_back(overrange);
      end
    end
  end

  // Unknown output scan
  bit scanning = 1'b0;

  always @(negedge clk) begin
    if (scanning)
      unknown_outputs += $countbits({sink_en, source_en, ref_sink, ref_source, count_ref,
                                     count_tot, negative, valid, overrange, cmp_clk}, 1'bx, 1'bz);
  end

  // Stimulus helpers
  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic frames(input int count);
    clocks(count * FRAME);
  endtask

  task automatic load_code(input int code, input bit sign);
    @(negedge clk);
    #10;
    dac_code = code[3:0];
    dac_sign = sign;
    dac_load = 1'b1;
    @(negedge clk);
    #10;
    dac_load = 1'b0;
    clocks(2);
  endtask

  task automatic reset_enter();
    @(negedge clk);
    #20;
    advance();
    rst_n = 1'b0;
    model_running = 1'b0;
    #1;
    check({ref_sink, ref_source, count_ref, count_tot, negative, valid, overrange} === '0,
          "outputs not cleared by reset");
  endtask

  // With drop_load the host ends DAC_LOAD as RST_N rises.
  task automatic reset_leave(input bit drop_load = 1'b0);
    @(negedge clk);
    #20;
    advance();
    clear_model();
    rst_n = 1'b1;
    if (drop_load) dac_load = 1'b0;
    model_running = 1'b1;
    scanning = 1'b1;
  endtask

  task automatic restart(input real value, input int code, input bit sign,
                         input bit drop_load = 1'b0);
    reset_enter();
    set_input(value);
    peak_volts = 0.0;
    dac_code = code[3:0];
    dac_sign = sign;
    dac_load = 1'b1;
    clocks(4);
    reset_leave(drop_load);
    if (!drop_load) begin
      @(negedge clk);
      #10;
      dac_load = 1'b0;
    end

    // The bus may move once two edges have passed since DAC_LOAD fell.
    clocks(3);
    dac_code = ~dac_code;
    dac_sign = ~dac_sign;
  endtask

  // Host sum over valid results first..last
  function automatic real measured(input int first, input int last);
    int sum_net = 0;
    int sum_tot = 0;
    for (int i = first; i <= last; i++) begin
      sum_net += result_net[i];
      sum_tot += result_tot[i];
    end
    return REFERENCE * sum_net / sum_tot;
  endfunction

  // Mean input over the same clocks, and a check that no clock went uncounted
  function automatic real applied(input int first, input int last);
    int start = result_edge[first] - result_tot[first];
    int stop = result_edge[last];
    int sum_tot = 0;
    for (int i = first; i <= last; i++) sum_tot += result_tot[i];
    if (sum_tot != stop - start || start < 0) begin
      fail($sformatf("results %0d..%0d count %0d clocks, span is %0d", first, last, sum_tot,
                     stop - start));
      return 1.0e9;
    end
    return (edge_charge[stop] - edge_charge[start]) / ((stop - start) * PERIOD);
  endfunction

  function automatic bit near(input real got, input real want, input real limit);
    return got - want <= limit && want - got <= limit;
  endfunction

  // Returns the host's reading, or a value no check accepts when results are missing
  task automatic check_sum(input string name, input int first, input int last, output real got);
    real want;
    got = 1.0e9;
    if (last - first < 4) begin
      fail($sformatf("%s: only %0d results", name, last - first + 1));
      return;
    end
    got = measured(first, last);
    want = applied(first, last);
    $display("%-45s %3d results  measured %8.3f nA  applied %8.3f nA  peak %.3f V",
             name, last - first + 1, got, want, peak_volts);
    check(near(got, want, TOLERANCE),
          $sformatf("%s: measured %.3f nA, applied %.3f nA", name, got, want));
  endtask

  task automatic check_suppressed(input string name);
    check(model_closes >= 4 && valid_pulses == model_closes - 3,
          $sformatf("%s: %0d valid pulses after %0d closes", name, valid_pulses, model_closes));
  endtask

  // Steady input
  task automatic steady(input real value, input int code, input bit sign, input int length,
                        input bit drop_load = 1'b0);
    string name = $sformatf("steady %+.0f nA, code %s%0d", value, sign ? "-" : "+", code);
    real got;
    if (drop_load) name = {name, ", load ends at release"};
    restart(value, code, sign, drop_load);
    frames(length);
    check_sum(name, 0, result_net.size() - 1, got);
    check(near(got, value + dac_current(), TOLERANCE),
          $sformatf("%s: reads %.3f nA against %.3f nA", name, got, value + dac_current()));
    foreach (result_over[i]) check(!result_over[i], $sformatf("%s: overrange at %0d", name, i));
    check_suppressed(name);
  endtask

  // Step 0 to 100 nA
  task automatic step_case();
    int step_edge, first_after;
    real got;
    restart(0.0, 0, 0);
    frames(8);
    clocks(123);
    step_edge = edges;
    set_input(100.0);
    peak_volts = 0.0;
    frames(20);
    check_sum("step 0 to 100 nA", 0, result_net.size() - 1, got);
    first_after = -1;
    foreach (result_edge[i])
      if (first_after < 0 && result_edge[i] - result_tot[i] >= step_edge + 3 * FRAME)
        first_after = i;
    check(first_after >= 0, "step: no result after settling");
    if (first_after >= 0) begin
      for (int i = first_after; i < result_net.size(); i++) begin
        real one = REFERENCE * result_net[i] / result_tot[i];
        check(near(one, 100.0, 3 * TOLERANCE), $sformatf("step: result %0d reads %.2f nA", i, one));
      end
      check_sum("step, settled results", first_after, result_net.size() - 1, got);
    end
    check_suppressed("step");
  endtask

  // Step 0 to 100 nA just after clock 0
  // The firing of clock 250 then ends near the next clock 0; it must carry on as the main
  // firing instead of closing a short conversion that reads near the full 200 nA.
  task automatic late_firing_case();
    real got;
    restart(0.0, 0, 0);
    frames(8);
    while (model_phase != 2) clocks(1);
    set_input(100.0);
    peak_volts = 0.0;
    frames(12);
    check_sum("step after clock 0", 0, result_net.size() - 1, got);
    foreach (result_net[i]) begin
      real one = REFERENCE * result_net[i] / result_tot[i];
      check(!result_over[i], $sformatf("step after clock 0: overrange at %0d", i));
      check(one < 150.0, $sformatf("step after clock 0: result %0d reads %.2f nA", i, one));
    end
    check_suppressed("step after clock 0");
  endtask

  // Overrange excursion and return
  task automatic overrange_case(input real value);
    string name = $sformatf("overrange %+.0f nA", value);
    int full = 0;
    real got;
    restart(40.0, 0, 0);
    frames(6);
    clocks(77);
    set_input(value);
    peak_volts = 0.0;
    frames(6);
    set_input(40.0);
    frames(16);
    foreach (result_over[i])
      if (result_over[i] && result_tot[i] == FRAME && result_net[i] == (value > 0 ? FRAME : -FRAME))
        full++;
    check(full >= 4, $sformatf("%s: %0d full overrange frames", name, full));
    check(result_over.size() > 0 && !result_over[result_over.size() - 1],
          $sformatf("%s: still overrange at the end", name));
    check_sum(name, 0, result_net.size() - 1, got);
    check_suppressed(name);
  endtask

  // Overrange near the range edge
  // An excursion stretches a firing across clock 0. Every conversion that then reads
  // beyond the range must carry OVERRANGE, the short one that the stretched firing closes
  // at its turn-off included, and the host's sum must stay exact.
  task automatic range_edge_case(input real value, input int offset, input int length);
    string name = $sformatf("range edge %+.0f nA, %0d clocks over", value, length);
    int flagged = 0;
    real got;
    restart(value, 0, 0);
    frames(6);
    clocks(offset);
    set_input(value > 0 ? 300.0 : -300.0);
    clocks(length);
    set_input(value);
    frames(10);
    foreach (result_net[i]) begin
      real one = REFERENCE * result_net[i] / result_tot[i];
      real mean = applied(i, i);
      if (result_over[i]) flagged++;
      else if (near(mean, 0.0, 100.0))
        check(near(one, 0.0, 110.0),
              $sformatf("%s: result %0d reads %.2f nA (%0d/%0d) for %.2f nA without overrange",
                        name, i, one, result_net[i], result_tot[i], mean));
    end
    check(flagged > 0, $sformatf("%s: no overrange result", name));
    check(result_over.size() > 0 && !result_over[result_over.size() - 1],
          $sformatf("%s: still overrange at the end", name));
    check_sum(name, 0, result_net.size() - 1, got);
    check_suppressed(name);
  endtask

  // Reset in the middle of a frame
  task automatic midrun_reset();
    real got;
    restart(-40.0, 0, 0);
    frames(4);
    clocks(311);
    reset_enter();
    clocks(3);
    reset_leave();
    frames(10);
    check_sum("reset mid-frame", 0, result_net.size() - 1, got);
    check_suppressed("reset mid-frame");
  endtask

  // DAC code register
  function automatic bit [15:1] thermometer(input int code);
    return 15'((1 << code) - 1);
  endfunction

  task automatic dac_register();
    reset_enter();
    clocks(2);
    check(sink_en === '0 && source_en === '0, "code not cleared in reset");

    dac_code = 4'd9;
    dac_sign = 1'b1;
    dac_load = 1'b1;
    clocks(3);
    #10;
    check(sink_en === thermometer(9) && source_en === '0,
          $sformatf("load in reset gave sink %h source %h", sink_en, source_en));

    // One reset sample without a load keeps the code, two clear it
    dac_load = 1'b0;
    clocks(3);
    check(sink_en === thermometer(9) && source_en === '0,
          "one reset sample without a load cleared the code");
    clocks(1);
    check(sink_en === '0 && source_en === '0, "two reset samples without a load kept the code");

    // Load held across the release
    dac_code = 4'd6;
    dac_sign = 1'b0;
    dac_load = 1'b1;
    clocks(2);
    reset_leave();
    @(negedge clk);
    #10;
    dac_load = 1'b0;
    clocks(2);
    dac_code = 4'd2;
    clocks(1);
    check(source_en === thermometer(6) && sink_en === '0,
          $sformatf("load across reset release gave sink %h source %h", sink_en, source_en));

    // Load ended one clock before the release
    reset_enter();
    dac_code = 4'd3;
    dac_sign = 1'b0;
    dac_load = 1'b1;
    clocks(2);
    #10;
    dac_load = 1'b0;
    reset_leave();
    clocks(3);
    check(source_en === thermometer(3) && sink_en === '0,
          $sformatf("load ended a clock before release gave sink %h source %h", sink_en,
                    source_en));

    // Load ended as RST_N rose
    reset_enter();
    dac_code = 4'd11;
    dac_sign = 1'b1;
    dac_load = 1'b1;
    clocks(2);
    reset_leave(1'b1);
    clocks(3);
    check(sink_en === thermometer(11) && source_en === '0,
          $sformatf("load ended at release gave sink %h source %h", sink_en, source_en));

    load_code(12, 1);
    check(sink_en === thermometer(12) && source_en === '0, "load while running");

    for (int sign = 0; sign <= 1; sign++)
      for (int code = 0; code <= 15; code++) begin
        load_code(code, sign[0]);
        check(sink_en === (sign ? thermometer(code) : '0)
              && source_en === (sign ? '0 : thermometer(code)),
              $sformatf("normal code %s%0d gave sink %h source %h", sign ? "-" : "+", code,
                        sink_en, source_en));
      end

    test_mode = 1'b1;
    for (int sign = 0; sign <= 1; sign++)
      for (int code = 0; code <= 15; code++) begin
        bit [15:1] one_hot = code == 0 ? 15'd1 : 15'(1 << (code - 1));
        load_code(code, sign[0]);
        check(sink_en === (code == 0 || sign ? one_hot : '0)
              && source_en === (code == 0 || !sign ? one_hot : '0),
              $sformatf("test code %s%0d gave sink %h source %h", sign ? "-" : "+", code,
                        sink_en, source_en));
      end
    test_mode = 1'b0;
    load_code(0, 0);
  endtask

  // Unit readout in test mode with WE open
  task automatic unit_readout(input int code, input bit sign);
    string name;
    real want, got;
    if (code == 0) name = "test code 0, both units 1";
    else if (sign) name = $sformatf("test unit sink %0d", code);
    else name = $sformatf("test unit source %0d", code);
    test_mode = 1'b1;
    restart(0.0, code, sign);
    frames(14);
    want = code == 0 ? source_unit[1] - sink_unit[1]
                     : (sign ? -sink_unit[code] : source_unit[code]);
    check_sum(name, 0, result_net.size() - 1, got);
    check(near(got, want, TOLERANCE), $sformatf("%s: reads %.3f nA, unit is %.3f nA", name, got, want));
    test_mode = 1'b0;
  endtask

  // Channel case of 40 nA after 400 nA subtraction
  task automatic workload();
    string file;
    real got;
    restart(440.0, 5, 1);
    // The cells one level down are dumped too, because the power tool reads pin activity.
    if ($value$plusargs("vcd=%s", file)) begin
      $dumpfile(file);
      $dumpvars(2, dut);
    end
    frames(10);
    check_sum("workload", 0, result_net.size() - 1, got);
    $dumpoff;
  endtask

  initial begin
    // Units with a small spread, so a swapped unit shows in the readout
    for (int k = 1; k <= 15; k++) begin
      sink_unit[k] = UNIT + 0.25 * (k - 8);
      source_unit[k] = UNIT - 0.15 * (k - 8);
    end
    model_running = 1'b0;
    clear_model();

    clocks(3);
    reset_leave();
    frames(1);

    // +workload is the short run whose waveform (+vcd=FILE) gives the power of the netlist
    if ($test$plusargs("workload")) begin
      workload();
    end else begin
      dac_register();

      steady(40.0, 0, 0, 24);
      steady(-40.0, 0, 0, 24);
      steady(5.0, 0, 0, 24);
      steady(0.0, 0, 0, 24);
      steady(99.0, 0, 0, 30);
      steady(-99.0, 0, 0, 30);
      steady(440.0, 5, 1, 24);
      steady(440.0, 5, 1, 24, 1);

      step_case();
      late_firing_case();
      overrange_case(250.0);
      overrange_case(-250.0);
      midrun_reset();
      range_edge_case(95.0, 131, 308);
      range_edge_case(92.0, 0, 400);
      range_edge_case(-98.0, 131, 400);

      unit_readout(1, 1);
      unit_readout(15, 1);
      unit_readout(1, 0);
      unit_readout(15, 0);
      unit_readout(0, 0);
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
