// Testbench of the SAR controller

`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real PERIOD = 1000.0 / 12.0;
  localparam real HALF = PERIOD / 2.0;
  localparam real SETTLE = 5.0;
  localparam real VREF = 1.2;
  localparam real LSB = VREF / 1024.0;
  localparam real VCM = VREF / 2.0;
  localparam int UNITS = 2048;
  localparam int OUTPUT_BITS = 34;
  localparam int WAKES = 4;
  localparam int CLOCK_LIMIT = 200;

  logic clk, pd, cmp;
  logic trk, cmp_en, ctlhp, ctlhn, rnd, valid;
  logic [8:0] ctlp, ctln;
  logic [9:0] dout;

  sar_ctrl dut (
      .clk(clk),
      .pd(pd),
      .cmp(cmp),
      .trk(trk),
      .cmp_en(cmp_en),
      .ctlp(ctlp),
      .ctln(ctln),
      .ctlhp(ctlhp),
      .ctlhn(ctlhn),
      .dout(dout),
      .rnd(rnd),
      .valid(valid)
  );

  // Input codes of the conversions, in LSB
  real levels[12] = '{85.3, 938.7, 254.4, 770.3, 0.2, 1023.8, 512.3, 511.7, 341.6, 682.4, 1.6, 1022.1};

  int errors = 0;
  int unknown_reports = 0;
  int conversions = 0;
  int expected_conversions = 0;
  logic [OUTPUT_BITS-1:0] unknown_mask = '0;

  // Report one failed check
  task automatic fail(input string message);
    errors++;
    $display("ERROR at %0.3f ns: %s", $realtime, message);
  endtask

  function automatic logic [OUTPUT_BITS-1:0] outputs();
    return {trk, cmp_en, ctlp, ctln, ctlhp, ctlhn, dout, rnd, valid};
  endfunction

  localparam logic [OUTPUT_BITS-1:0] RESET_OUTPUTS = {1'b0, 1'b0, 9'h1ff, 9'h000, 1'b1, 1'b0, 10'h000, 1'b0, 1'b0};

  // Count unknown output bits and compare with the reset pattern
  task automatic check_reset(input string where);
    logic [OUTPUT_BITS-1:0] now;
    int unknown;
    now = outputs();
    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (now[i] === 1'bx || now[i] === 1'bz) begin
        unknown++;
        unknown_mask[i] = 1'b1;
      end
    // Report unknown bits apart from the sequence errors
    if (unknown != 0) begin
      unknown_reports++;
      $display("UNKNOWN at %0.3f ns: %s: %0d output bits unknown (%b)", $realtime, where, unknown, now);
    end else if (now !== RESET_OUTPUTS) fail($sformatf("%s: outputs %b, reset pattern %b", where, now, RESET_OUTPUTS));
  endtask

  // Clock, unknown until started
  logic clock_on = 1'b0;
  real rise_time = 0.0;

  initial begin
    clk = 1'bx;
    wait (clock_on);
    forever begin
      clk = 1'b1;
      rise_time = $realtime;
      #(HALF) clk = 1'b0;
      #(HALF);
    end
  end

  // Comparator and top plate
  // The switch and DAC are ideal: the top plate follows vin while trk is high,
  // then moves by VREF times the switched capacitance over the array.
  real vin = 0.0;
  real sample = 0.0;
  int sample_charge = 0;
  logic reset_test = 1'b1;
  logic stimulus;
  logic decision;
  int fires = 0;
  real fire_time = 0.0;

  assign cmp = reset_test ? stimulus : decision;
  wire comparator_clock = clk & cmp_en;

  function automatic int charge(input logic [8:0] p, input logic [8:0] n, input logic hp, input logic hn);
    int total;
    total = int'(hp) + int'(hn);
    for (int i = 0; i < 9; i++) total += (int'(p[i]) + int'(n[i])) * (2 ** (i + 1));
    return total;
  endfunction

  function automatic real top_plate();
    if (trk === 1'b1) return vin;
    return sample + VREF * real'(charge(ctlp, ctln, ctlhp, ctlhn) - sample_charge) / UNITS;
  endfunction

  always @(negedge trk) begin
    sample = vin;
    sample_charge = charge(ctlp, ctln, ctlhp, ctlhn);
  end

  always @(posedge comparator_clock or posedge pd)
    if (pd) decision <= 1'b0;
    else begin
      decision <= top_plate() > VCM;
      fires++;
      fire_time = $realtime;
    end

  // Expected code and random bit of an ideal converter
  function automatic int ideal_code(input real level);
    int code;
    code = $rtoi(level / LSB);
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  function automatic logic ideal_random(input real level);
    return level - (ideal_code(level) + 0.5) * LSB > 0.0;
  endfunction

  // Sequence checks at each falling edge
  logic checking = 1'b0;
  int step = -1;
  int wake = 0;
  int level_index = 0;
  real release_time = 0.0;
  real expected_msb = 0.0;
  real last_sample = 0.0;
  real trk_rise = 0.0;
  int fires_at_sample = 0;
  logic [OUTPUT_BITS-1:0] settled;

  always @(posedge trk) trk_rise = $realtime;

  // Hold the outputs between falling edges
  always @(posedge clk)
    if (checking && pd === 1'b0) begin
      if (outputs() !== settled) fail("an output changed away from a falling edge");
      if (step >= 0 && cmp_en !== 1'b1) fail("cmp_en low during a conversion");
    end

  always @(cmp_en)
    if (checking && pd === 1'b0 && clk !== 1'b0) fail("cmp_en changed while clk was high");

  always @(negedge clk)
    if (checking && pd === 1'b0) begin : falling
      logic taken;
      logic trk_before;
      logic [19:0] ctl_before, ctl_expected;
      logic [9:0] dout_before;
      logic rnd_before;
      int code;
      int bit_index;

      taken = cmp;
      trk_before = trk;
      ctl_before = {ctlp, ctln, ctlhp, ctlhn};
      dout_before = dout;
      rnd_before = rnd;
      #(SETTLE);
      settled = outputs();
      if (pd !== 1'b0) disable falling;

      if (^outputs() === 1'bx) fail($sformatf("unknown output %b", outputs()));

      if (trk_before === 1'b1 && trk === 1'b0) begin
        // Sample instant
        if (step != -1 && step != 11) fail($sformatf("sample after step %0d", step));
        if ({ctlp, ctln, ctlhp, ctlhn} !== {9'h1ff, 9'h000, 2'b10}) fail("drivers not in the reset pattern at the sample");
        if (valid !== 1'b0) fail("valid high for more than one clock");
        if ($realtime - SETTLE - trk_rise < PERIOD - 1.0 || $realtime - SETTLE - trk_rise > PERIOD + 1.0)
          fail($sformatf("tracked for %0.1f ns", $realtime - SETTLE - trk_rise));
        if (step == 11) begin
          if ($realtime - last_sample < 12 * PERIOD - 1.0 || $realtime - last_sample > 12 * PERIOD + 1.0)
            fail($sformatf("conversion took %0.1f ns", $realtime - last_sample));
          if (fires - fires_at_sample != 12) fail($sformatf("%0d comparisons in a conversion", fires - fires_at_sample));
        end
        last_sample = $realtime;
        fires_at_sample = fires;
        step = 0;
      end else if (step == -1) begin
        // Wake, before the first sample
        if (trk === 1'b1 && cmp_en !== 1'b1) fail("tracking starts before cmp_en");
        if (ctl_before !== {ctlp, ctln, ctlhp, ctlhn} || dout !== dout_before || valid !== 1'b0)
          fail("outputs moved before the first sample");
      end else if (step == 11) begin
        fail("no sample after the random decision");
        step = -1;
      end else begin
        step++;
        ctl_expected = ctl_before;
        if (step == 1) begin
          if (fires - fires_at_sample != 1)
            fail($sformatf("%0d comparisons before the MSB decision", fires - fires_at_sample));
          if (expected_msb > 0.0) begin
            if (fire_time < expected_msb - 0.01 || fire_time > expected_msb + 0.01)
              fail($sformatf("MSB comparison at %0.1f ns, expected %0.1f ns", fire_time, expected_msb));
            if (fire_time - release_time < 250.0)
              fail($sformatf("MSB comparison %0.1f ns after release", fire_time - release_time));
            $display("wake %0d: MSB comparison %0.1f ns after release", wake, fire_time - release_time);
            expected_msb = 0.0;
          end
        end
        if (step <= 9) begin
          // Decision of code bit 10 - step
          bit_index = 9 - step;
          if (taken) ctl_expected[11 + bit_index] = 1'b0;
          else ctl_expected[2 + bit_index] = 1'b1;
        end else if (step == 10) begin
          if (taken) ctl_expected[1] = 1'b0;
          else ctl_expected[0] = 1'b1;
        end else begin
          ctl_expected = {9'h1ff, 9'h000, 2'b10};
        end
        if ({ctlp, ctln, ctlhp, ctlhn} !== ctl_expected)
          fail($sformatf("step %0d: drivers %b, expected %b", step, {ctlp, ctln, ctlhp, ctlhn}, ctl_expected));

        if (step < 11) begin
          if (trk !== 1'b0 || valid !== 1'b0 || dout !== dout_before || rnd !== rnd_before)
            fail($sformatf("step %0d: trk, valid, dout or rnd moved", step));
        end else begin
          // Output register
          code = ideal_code(sample);
          conversions++;
          $display("conversion %0d: vin %0.5f V, code %0d, rnd %0d (ideal %0d, %0d)",
                   conversions, sample, dout, rnd, code, ideal_random(sample));
          if (trk !== 1'b1) fail("trk not high after the random decision");
          if (valid !== 1'b1) fail("valid not high after the random decision");
          if (dout !== code[9:0]) fail($sformatf("code %0d, expected %0d", dout, code));
          if (rnd !== taken || rnd !== ideal_random(sample)) fail($sformatf("rnd %0d, expected %0d", rnd, taken));

          // Step the input for the next sample
          level_index = (level_index + 1) % $size(levels);
          vin = levels[level_index] * LSB;
        end
      end
    end

  // Power-down with the clock running
  task automatic hold_power_down(input int clocks);
    repeat (clocks) begin
      @(posedge clk);
      #(SETTLE) check_reset("power-down, rising edge");
      @(negedge clk);
      #(SETTLE) check_reset("power-down, falling edge");
    end
  endtask

  // Release power-down at a phase after a rising edge
  task automatic release_power_down(input real delay, input int count);
    int limit;
    @(posedge clk);
    expected_msb = rise_time + 5 * PERIOD;
    #(delay) pd = 1'b0;
    release_time = $realtime;
    wake++;
    $display("wake %0d: release %0.1f ns after a rising edge", wake, delay);
    step = -1;
    settled = outputs();
    checking = 1'b1;
    expected_conversions += count;
    limit = 0;
    while (conversions < expected_conversions && limit < CLOCK_LIMIT) begin
      @(posedge clk);
      limit++;
    end
    if (conversions < expected_conversions) fail($sformatf("wake %0d: only %0d conversions", wake, conversions));
  endtask

  // Raise power-down in a frame
  task automatic raise_power_down(input int at_step, input real delay);
    int limit;
    limit = 0;
    while (step != at_step && limit < 20) begin
      @(posedge clk);
      limit++;
    end
    if (step != at_step) fail($sformatf("step %0d never came", at_step));
    #(delay) pd = 1'b1;
    checking = 1'b0;
    #(1.0 + SETTLE) check_reset($sformatf("power-down after step %0d", at_step));
    $display("power-down raised %0.1f ns into the clock after step %0d", delay, at_step);
  endtask

  int seed = 7;
  string view = "unnamed";

  initial begin
    if (!$value$plusargs("view=%s", view)) view = "unnamed";
    $display("sar_ctrl_tb: %s", view);

    // Raise power-down with every input unknown
    pd = 1'bx;
    stimulus = 1'bx;
    #10 pd = 1'b1;
    #(SETTLE) check_reset("power-down, inputs unknown");

    // Keep power-down with random and unknown inputs
    repeat (40) begin
      #7;
      case ($unsigned($random(seed)) % 3)
        0: clk = 1'b0;
        1: clk = 1'b1;
        default: clk = 1'bx;
      endcase
      case ($unsigned($random(seed)) % 3)
        0: stimulus = 1'b0;
        1: stimulus = 1'b1;
        default: stimulus = 1'bx;
      endcase
      #1 check_reset("power-down, inputs random");
    end
    $display("reset test: %0d output bits unknown after reset", $countones(unknown_mask));

    // Hand the comparator to the model and start the clock
    reset_test = 1'b0;
    vin = levels[0] * LSB;
    #3 clock_on = 1'b1;
    hold_power_down(3);

    // Wake at several phases, with power-down in mid-frame
    release_power_down(PERIOD - 1.0, 4);
    raise_power_down(5, 20.0);
    hold_power_down(4);

    release_power_down(1.0, 3);
    raise_power_down(11, HALF + 20.0);
    hold_power_down(4);

    release_power_down(PERIOD / 4.0, 3);
    raise_power_down(0, 30.0);
    hold_power_down(4);

    release_power_down(3.0 * PERIOD / 4.0, 3);
    raise_power_down(9, HALF + 1.0);
    hold_power_down(2);

    if (wake != WAKES) fail($sformatf("%0d wakes, expected %0d", wake, WAKES));
    if (conversions != expected_conversions)
      fail($sformatf("%0d conversions, expected %0d", conversions, expected_conversions));

    $display("sar_ctrl_tb: conversions checked %0d", conversions);
    $display("sar_ctrl_tb: unknown output bits after reset %0d", $countones(unknown_mask));
    $display("sar_ctrl_tb: sequence errors %0d", errors);
    $display("sar_ctrl_tb: done");
    $finish;
  end

endmodule
