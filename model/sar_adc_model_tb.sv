// Testbench of the SAR ADC model

`timescale 1ns / 1ps

module sar_adc_model_tb;

  localparam real PERIOD = 1000.0 / 12.0;
  localparam real CLOCK_START = 17.6667;
  localparam real RELEASE = 100.0;
  localparam real STEP_DELAY = 50.0;
  localparam real PI = 3.141592653589793;
  localparam int LEVELS = 64;
  localparam int MAX_BITS = 100000;

  real vdd = 1.8;
  real vss = 0.0;
  real vref = 1.2;
  real vin = 0.0;
  logic clk = 1'b0;
  logic pd = 1'b1;
  logic [9:0] dout;
  logic rnd, valid;

  sar_adc_model adc (
      .vdd(vdd),
      .vss(vss),
      .vref(vref),
      .vin(vin),
      .clk(clk),
      .pd(pd),
      .dout(dout),
      .rnd(rnd),
      .valid(valid)
  );

  // Clock and power-down release as in the transistor benches
  initial begin
    #(CLOCK_START);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  initial #(RELEASE) pd = 1'b0;

  // Input level at each sampling instant, for the conversion that it starts
  real sampled = 0.0;
  int samples = 0;

  always @(negedge adc.trk) if (!pd) begin
    sampled = vin;
    samples++;
  end

  // Conversions in order, with the level that each one sampled
  int conversions = 0;
  real code_level = 0.0;

  always @(posedge valid) begin
    conversions++;
    code_level = sampled;
  end

  string mode;
  string path;
  int record;
  real levels[LEVELS];
  int count, bits, skip, cycles, target, code;
  real low, high, step, amplitude, middle, trial_level;
  logic random_bits[MAX_BITS];
  logic low_bits[MAX_BITS];

  // Step the input a fixed time after a sampling instant
  task automatic step_after_sample(input real level);
    wait (!pd);
    @(negedge adc.trk);
    #(STEP_DELAY) vin = level;
  endtask

  task automatic wait_conversion();
    @(posedge valid);
    #1;
  endtask

  // Hold a level until two conversions have sampled it, and give the second code
  // The first of them still carries the track memory of the level before.
  task automatic settled_code(input real wanted, output int result);
    int seen;
    vin = wanted;
    seen = 0;
    for (int k = 0; k < 4 && seen < 2; k++) begin
      wait_conversion();
      if (code_level == wanted) seen++;
    end
    if (seen < 2) $fatal(1, "sar_adc_model_tb: no two conversions sampled %.6f V", wanted);
    result = dout;
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "sar_adc_model_tb: no +mode");
    if (!$value$plusargs("record=%s", path)) $fatal(1, "sar_adc_model_tb: no +record");
    if ($value$plusargs("vdd=%f", middle)) vdd = middle;
    if ($value$plusargs("vref=%f", middle)) vref = middle;
    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "sar_adc_model_tb: can't write %s", path);

    // Step DC levels between conversions, as in the transfer bench
    if (mode == "transfer") begin
      if (!$value$plusargs("count=%d", count) || count < 1 || count > LEVELS)
        $fatal(1, "sar_adc_model_tb: transfer needs +count=1..%0d", LEVELS);
      for (int i = 0; i < count; i++) begin
        if (!$value$plusargs($sformatf("level_%0d=%%f", i), middle)) $fatal(1, "sar_adc_model_tb: no +level_%0d", i);
        levels[i] = middle;
      end
      vin = levels[0];
      for (int i = 0; i < count; i++) begin
        if (i + 1 < count)
          fork
            step_after_sample(levels[i+1]);
          join_none
        wait_conversion();
        $fwrite(record, "code %0d %.9e %0d %0d\n", i, code_level, dout, rnd);
        $display("sar_adc_model_tb: conversion %0d at %.6f V: code %0d", i, code_level, dout);
      end
    end

    // Convert DC inputs across one LSB, many times each
    else if (mode == "entropy") begin
      if (!$value$plusargs("count=%d", count) || !$value$plusargs("bits=%d", bits) ||
          !$value$plusargs("low=%f", low) || !$value$plusargs("step=%f", step) || count < 1 || bits < 1)
        $fatal(1, "sar_adc_model_tb: entropy needs +count, +bits, +low and +step");
      if (bits > MAX_BITS) $fatal(1, "sar_adc_model_tb: at most %0d bits an input", MAX_BITS);
      for (int i = 0; i < count; i++) begin
        vin = low + step * i;

        // Let the conversion in flight and the one that tracks the step pass
        wait_conversion();
        wait_conversion();

        for (int j = 0; j < bits; j++) begin
          wait_conversion();
          if (code_level != vin) $fatal(1, "sar_adc_model_tb: a conversion sampled another level");
          random_bits[j] = rnd;
          low_bits[j] = dout[0];
        end
        $fwrite(record, "bits %0d %.9e ", i, vin);
        for (int j = 0; j < bits; j++) $fwrite(record, "%b", random_bits[j]);
        $fwrite(record, " ");
        for (int j = 0; j < bits; j++) $fwrite(record, "%b", low_bits[j]);
        $fwrite(record, "\n");
        if (i % 16 == 15) $display("sar_adc_model_tb: %0d of %0d inputs", i + 1, count);
      end
    end

    // Convert a coherent sine
    else if (mode == "sine") begin
      if (!$value$plusargs("count=%d", count) || !$value$plusargs("cycles=%d", cycles) ||
          !$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("middle=%f", middle) ||
          !$value$plusargs("skip=%d", skip))
        $fatal(1, "sar_adc_model_tb: sine needs +count, +cycles, +amplitude, +middle and +skip");

      // Set each sample's level while the one before converts, so that the record is
      // coherent whatever the rounding of the clock period
      vin = middle + amplitude * $sin(2.0 * PI * cycles * (0 - skip) / count);
      fork
        forever begin
          @(negedge adc.trk);
          #1 vin = middle + amplitude * $sin(2.0 * PI * cycles * (samples - skip) / count);
        end
      join_none
      repeat (skip) wait_conversion();
      for (int i = 0; i < count; i++) begin
        wait_conversion();
        $fwrite(record, "code %0d %.9e %0d %0d\n", i, code_level, dout, rnd);
      end
    end

    // Find the lowest input that gives the target code or above, by bisection
    else if (mode == "transition") begin
      if (!$value$plusargs("code=%d", target) || !$value$plusargs("low=%f", low) ||
          !$value$plusargs("high=%f", high) || !$value$plusargs("trials=%d", count) || count < 1 || !(low < high))
        $fatal(1, "sar_adc_model_tb: transition needs +code, +low, +high above +low and +trials");
      settled_code(low, code);
      $fwrite(record, "trial 0 %.9e %0d\n", low, code);
      if (code >= target) $fatal(1, "sar_adc_model_tb: code %0d at the lowest level %.6f V", code, low);
      settled_code(high, code);
      $fwrite(record, "trial 1 %.9e %0d\n", high, code);
      if (code < target) $fatal(1, "sar_adc_model_tb: code %0d at the highest level %.6f V", code, high);
      for (int i = 0; i < count; i++) begin
        trial_level = (low + high) / 2.0;
        settled_code(trial_level, code);
        $fwrite(record, "trial %0d %.9e %0d\n", i + 2, trial_level, code);
        if (code >= target) high = trial_level;
        else low = trial_level;
      end
      $fwrite(record, "transition %0d %.9e %.9e\n", target, low, high);
      $display("sar_adc_model_tb: code %0d from %.6f V", target, high);
    end

    else $fatal(1, "sar_adc_model_tb: unknown mode %s", mode);

    $fclose(record);
    $display("sar_adc_model_tb: %0d conversions, done", conversions);
    $finish;
  end

endmodule
