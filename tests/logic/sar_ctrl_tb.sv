// Testbench of the SAR controller in the model

`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real PERIOD = 1000.0 / 12.0;
  localparam real HALF = PERIOD / 2.0;
  localparam real VREF = 1.2;
  localparam real LSB = VREF / 1024.0;
  localparam real WAKE_MIN = 250.0;
  localparam int OUTPUT_BITS = 34;
  localparam int MAX_LEVELS = 256;
  localparam int PRINT_LIMIT = 40;

  // Output settling after an edge or after PD rises
  // The gate view gives every cell 1 ns, and no output is more than three cells
  // from CLK or PD.
  localparam real SETTLE = 5.0;

  // Allowed skew between two outputs in the time checks
  localparam real SKEW = 3.0;

  // Controller states, as held in its state register
  localparam int IDLE = 0;
  localparam int WAIT = 1;
  localparam int TRACK = 2;
  localparam int MSB = 3;
  localparam int LSB_DECISION = 12;
  localparam int RANDOM = 13;

  real vdd = 1.8;
  real vss = 0.0;
  real vref = VREF;
  real vin = 0.0;
  logic clk, pd;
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

  // Controller nets
  wire trk = adc.controller.trk;
  wire cmp_en = adc.controller.cmp_en;
  wire [8:0] ctlp = adc.controller.ctlp;
  wire [8:0] ctln = adc.controller.ctln;
  wire ctlhp = adc.controller.ctlhp;
  wire ctlhn = adc.controller.ctlhn;
  wire cmp = adc.controller.cmp;
  wire comparator_clock = adc.comparator_clock;
`ifdef GATE_NETLIST
  // Synthesis splits the state register into escaped single-bit nets
  wire [3:0] state = {adc.controller.\state[3] , adc.controller.\state[2] , adc.controller.\state[1] ,
                      adc.controller.\state[0] };
`else
  wire [3:0] state = adc.controller.state;
`endif

  wire [OUTPUT_BITS-1:0] observed = {trk, cmp_en, ctlp, ctln, ctlhp, ctlhn, dout, rnd, valid};
  localparam logic [OUTPUT_BITS-1:0] RESET_PATTERN = {1'b0, 1'b0, 9'h1ff, 9'h000, 1'b1, 1'b0, 10'h000, 1'b0, 1'b0};

  function automatic string fields(input logic [OUTPUT_BITS-1:0] value);
    return $sformatf("trk %b cmp_en %b ctlp %b ctln %b ctlhp %b ctlhn %b dout %0d rnd %b valid %b", value[33],
                     value[32], value[31:23], value[22:14], value[13], value[12], value[11:2], value[1], value[0]);
  endfunction

  // Count and report failed checks
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL at %0.3f ns: %s", $realtime, message);
    if (failures == PRINT_LIMIT) $display("FAIL: later failures are counted but not printed");
  endtask

  function automatic logic near(input real time_value, input real target);
    return time_value > target - SKEW && time_value < target + SKEW;
  endfunction

  // Ideal code and random bit of an input
  function automatic int ideal_code(input real level);
    real position;
    position = $floor(level / LSB);
    if (position < 0.0) return 0;
    if (position > 1023.0) return 1023;
    return $rtoi(position);
  endfunction

  function automatic logic ideal_random(input real level);
    return level - (ideal_code(level) + 0.5) * LSB > 0.0;
  endfunction

  // Clock, unknown until started
  logic clock_on = 1'b0;

  initial begin
    clk = 1'bx;
    wait (clock_on);
    forever begin
      clk = 1'b1;
      #(HALF) clk = 1'b0;
      #(HALF);
    end
  end

  // Edge and output times
  real fall_time = -1.0e9;
  real pd_rise_time = -1.0e9;
  real release_time = -1.0e9;
  real trk_rise_time = -1.0e9;
  real trk_fall_time = -1.0e9;
  real valid_rise_time = -1.0e9;
  real valid_fall_time = -1.0e9;
  real fire_time = -1.0e9;

  always @(negedge clk) fall_time = $realtime;
  always @(posedge pd) pd_rise_time = $realtime;
  always @(negedge pd) release_time = $realtime;
  always @(posedge trk) trk_rise_time = $realtime;
  always @(negedge trk) trk_fall_time = $realtime;
  always @(posedge valid) valid_rise_time = $realtime;
  always @(negedge valid) valid_fall_time = $realtime;

  // Reference sequencer
  // The synchroniser takes two rising edges after release, one wait clock
  // follows, and then the twelve conversion states repeat.
  logic monitoring = 1'b0;
  int position = IDLE;
  int edges = 0;

  always @(posedge clk or posedge pd)
    if (pd !== 1'b0) begin
      position = IDLE;
      edges = 0;
    end else begin
      edges++;
      if (edges < 3) position = IDLE;
      else if (edges == 3) position = WAIT;
      else if (position == WAIT || position == RANDOM) position = TRACK;
      else position++;
    end

  // Comparator firings
  always @(posedge comparator_clock)
    if (monitoring) begin
      fire_time = $realtime;
      if (pd !== 1'b0) fail("comparator fired during power-down");
    end

  // Wake records, one for each release
  int wakes = 0;
  int codes_since_release = 0;
  logic msb_seen = 1'b0;
  real msb_delay = 0.0;

  // Check the state register and the comparator at each rising edge
  always @(posedge clk)
    if (monitoring && pd === 1'b0) begin : rising
      real edge_time;
      logic fire_expected;
      edge_time = $realtime;
      #(SETTLE);
      if (pd !== 1'b0 || pd_rise_time > edge_time) disable rising;

      if (state !== 4'(position)) fail($sformatf("state register %0d, expected %0d", state, position));
      fire_expected = position >= TRACK;
      if (fire_expected && fire_time != edge_time) fail($sformatf("comparator did not fire in state %0d", position));
      if (!fire_expected && fire_time == edge_time) fail($sformatf("comparator fired in state %0d", position));

      // First MSB decision after release
      if (position == MSB && !msb_seen) begin
        msb_seen = 1'b1;
        msb_delay = edge_time - release_time;
        if (msb_delay < WAKE_MIN)
          fail($sformatf("first MSB decision %0.1f ns after release, at least %0.0f ns", msb_delay, WAKE_MIN));
      end
    end

  // Outputs may change only just after a falling edge, or just after PD rises
  always @(observed)
    if (monitoring) begin
      if (pd === 1'b1) begin
        if ($realtime - pd_rise_time > SETTLE) fail($sformatf("output changed during power-down: %s", fields(observed)));
      end else if ($realtime - fall_time > SETTLE)
        fail($sformatf("output changed %0.1f ns after a falling edge: %s", $realtime - fall_time, fields(observed)));
    end

  // DOUT and RND change only with the rising edge of VALID
  always @(dout or rnd)
    if (monitoring && pd === 1'b0) begin : with_valid
      real change_time;
      change_time = $realtime;
      #(SKEW);
      if (pd !== 1'b0) disable with_valid;
      if (!near(valid_rise_time, change_time))
        fail($sformatf("dout or rnd changed %0.1f ns away from the rise of valid", change_time - valid_rise_time));
    end

  // Conversion records
  real sample = 0.0;
  real sample_time = -1.0e9;
  logic sampled = 1'b0;
  int falls_since_sample = 0;
  int samples = 0;
  int codes = 0;
  int aborted = 0;

  // Check every output at each falling edge against the reference sequencer
  always @(negedge clk)
    if (monitoring && pd === 1'b0) begin : falling
      real edge_time;
      logic taken;
      logic [OUTPUT_BITS-1:0] previous, expected;
      logic expected_trk, expected_cmp_en, expected_ctlhp, expected_ctlhn, expected_rnd, expected_valid;
      logic [8:0] expected_ctlp, expected_ctln;
      logic [9:0] expected_dout;
      int bit_index;
      int code;

      edge_time = $realtime;
      taken = cmp;
      previous = observed;
      falls_since_sample++;
      if (position == TRACK) begin
        sample = vin;
        falls_since_sample = 0;
      end
      #(SETTLE);
      if (pd !== 1'b0 || pd_rise_time > edge_time) disable falling;

      // Predict the outputs
      {expected_trk, expected_cmp_en, expected_ctlp, expected_ctln, expected_ctlhp, expected_ctlhn, expected_dout,
       expected_rnd, expected_valid} = previous;
      expected_trk = position == WAIT || position == RANDOM;
      expected_cmp_en = position != IDLE;
      expected_valid = position == RANDOM;
      if (position >= MSB && position < LSB_DECISION) begin
        bit_index = 8 - (position - MSB);
        if (taken) expected_ctlp[bit_index] = 1'b0;
        else expected_ctln[bit_index] = 1'b1;
      end else if (position == LSB_DECISION) begin
        if (taken) expected_ctlhp = 1'b0;
        else expected_ctlhn = 1'b1;
      end else if (position == RANDOM) begin
        code = ideal_code(sample);
        {expected_ctlp, expected_ctln, expected_ctlhp, expected_ctlhn} = {9'h1ff, 9'h000, 1'b1, 1'b0};
        expected_dout = code[9:0];
        expected_rnd = ideal_random(sample);
      end
      expected = {expected_trk, expected_cmp_en, expected_ctlp, expected_ctln, expected_ctlhp, expected_ctlhn,
                  expected_dout, expected_rnd, expected_valid};

      if (^observed === 1'bx) fail($sformatf("unknown output in state %0d: %s", position, fields(observed)));
      else if (observed !== expected)
        fail($sformatf("state %0d: %s, expected %s", position, fields(observed), fields(expected)));

      // Sampling instant
      if (position == TRACK) begin
        if (!near(trk_fall_time - trk_rise_time, PERIOD))
          fail($sformatf("tracked for %0.1f ns", trk_fall_time - trk_rise_time));
        if (sampled) fail("sample taken before the last one was converted");
        if (samples > 0 && codes_since_release > 0 && !near(trk_fall_time - sample_time, 12.0 * PERIOD))
          fail($sformatf("conversion took %0.1f ns", trk_fall_time - sample_time));
        if (previous[0] === 1'b1 && !near(valid_fall_time - valid_rise_time, PERIOD))
          fail($sformatf("valid high for %0.1f ns", valid_fall_time - valid_rise_time));
        sample_time = trk_fall_time;
        sampled = 1'b1;
        samples++;
      end

      // Code of the conversion
      if (position == RANDOM) begin
        if (!sampled) fail("code without a sample");
        if (falls_since_sample != 11) fail($sformatf("code %0d falling edges after the sample", falls_since_sample));
        if (!near(valid_rise_time - sample_time, 11.0 * PERIOD))
          fail($sformatf("code %0.1f ns after the sample", valid_rise_time - sample_time));
        $display("conversion %0d: vin %0.6f V (%0.2f LSB), code %0d, rnd %b, ideal %0d, %b", codes + 1, sample,
                 sample / LSB, dout, rnd, code, expected_rnd);
        codes++;
        codes_since_release++;
        sampled = 1'b0;
      end
    end

  // Drop the conversion in flight when PD rises
  always @(posedge pd)
    if (monitoring && sampled) begin
      aborted++;
      sampled = 1'b0;
    end

  // Input levels, one for each sample after release
  real levels[MAX_LEVELS];
  int level_count = 0;
  int next_level = 0;

  task automatic add_level(input real code_level);
    if (level_count == MAX_LEVELS) $fatal(1, "sar_ctrl_tb: more than %0d levels", MAX_LEVELS);
    levels[level_count++] = code_level * LSB;
  endtask

  // Step the input well after each sampling instant
  always @(negedge trk)
    if (monitoring && pd === 1'b0) begin
      #(HALF / 2.0);
      if (next_level < level_count) vin = levels[next_level++];
    end

  // Count unknown output bits and compare with the reset pattern
  logic [OUTPUT_BITS-1:0] unknown_mask = '0;

  task automatic check_reset(input string where);
    int unknown;
    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (observed[i] === 1'bx || observed[i] === 1'bz) begin
        unknown++;
        unknown_mask[i] = 1'b1;
      end
    if (unknown != 0) $display("UNKNOWN at %0.3f ns: %s: %0d output bits unknown (%b)", $realtime, where, unknown, observed);
    else begin
      if (observed !== RESET_PATTERN) fail($sformatf("%s: %s, expected the reset pattern", where, fields(observed)));
      if (state !== 4'(IDLE)) fail($sformatf("%s: state register %0d", where, state));
    end
  endtask

  // Power-down with the clock running
  task automatic hold_power_down(input int clocks);
    repeat (clocks) begin
      @(posedge clk);
      #(SETTLE) check_reset("power-down, rising edge");
      @(negedge clk);
      #(SETTLE) check_reset("power-down, falling edge");
    end
  endtask

  task automatic raise_power_down(input string where);
    pd = 1'b1;
    #(SETTLE) check_reset(where);
  endtask

  // Release PD at a time after a rising edge
  // A negative delay counts back from the next rising edge.
  real release_phases[6] = '{-1.0, 1.0, HALF - 1.0, HALF + 1.0, PERIOD / 4.0, 3.0 * PERIOD / 4.0};
  int phase_wakes[6] = '{0, 0, 0, 0, 0, 0};
  int phase_first_codes[6] = '{0, 0, 0, 0, 0, 0};
  real phase_msb_delay[6] = '{1.0e9, 1.0e9, 1.0e9, 1.0e9, 1.0e9, 1.0e9};
  int wake_phase = 0;

  function automatic string phase_name(input int phase);
    if (release_phases[phase] < 0.0) return $sformatf("%0.1f ns before a rising edge", -release_phases[phase]);
    return $sformatf("%0.1f ns after a rising edge", release_phases[phase]);
  endfunction

  task automatic release_power_down(input int phase);
    @(posedge clk);
    #(release_phases[phase] < 0.0 ? PERIOD + release_phases[phase] : release_phases[phase]);
    pd = 1'b0;
    wakes++;
    wake_phase = phase;
    phase_wakes[phase]++;
    codes_since_release = 0;
    msb_seen = 1'b0;
  endtask

  // Close a wake's record when PD rises again
  task automatic close_wake(input string where);
    string message;
    if (msb_seen && msb_delay < phase_msb_delay[wake_phase]) phase_msb_delay[wake_phase] = msb_delay;
    if (codes_since_release > 0) phase_first_codes[wake_phase]++;
    if (msb_seen) message = $sformatf("MSB decision %0.1f ns after release", msb_delay);
    else message = "no MSB decision";
    $display("wake %0d: release %s, %s, %0d codes, power-down %s", wakes, phase_name(wake_phase), message,
             codes_since_release, where);
  endtask

  // Wait for a state of the reference sequencer, a number of codes after release
  task automatic wait_state(input int target, input int codes_before);
    int limit;
    limit = 0;
    do begin
      @(posedge clk);
      #(1.0);
      limit++;
    end while (!(position == target && codes_since_release >= codes_before) && limit < 40);
    if (position != target) fail($sformatf("state %0d never came", target));
  endtask

  real code_level_list[14] = '{0.0, 0.01, 0.49, 0.51, 0.99, 1.01, 1022.99, 1023.01, 1023.49, 1023.51, 1023.99, 1024.0,
                               -2.0, 1026.0};
  int middle_codes[7] = '{1, 5, 300, 511, 512, 777, 1022};

  // Levels of the first conversion in the power-down runs, each with RND = 1
  real busy_levels[6] = '{1023.7, 682.6, 341.8, 895.9, 127.55, 1010.75};

  // Levels of the code sweep
  task automatic add_sweep_levels();
    int seed;
    real code_level;

    // Both ends, inside and beyond the range
    foreach (code_level_list[i]) add_level(code_level_list[i]);

    // Major carries and other transitions, a hundredth of an LSB on either side
    for (int j = 1; j <= 5; j++) begin
      add_level((2 ** j) - 0.01);
      add_level((2 ** j) + 0.01);
      add_level(1024 - (2 ** j) - 0.01);
      add_level(1024 - (2 ** j) + 0.01);
    end
    for (int k = 64; k < 1024; k += 64) begin
      add_level(k - 0.01);
      add_level(k + 0.01);
    end

    // Either side of the middle of a code, where the random bit changes
    foreach (middle_codes[i]) begin
      add_level(middle_codes[i] + 0.49);
      add_level(middle_codes[i] + 0.51);
    end

    // One bit set, and one bit clear
    for (int j = 0; j < 10; j++) begin
      add_level((2 ** j) + 0.25);
      add_level(1023 - (2 ** j) + 0.75);
    end

    // Fixed-seed levels across the range
    seed = 11;
    repeat (40) begin
      code_level = real'($unsigned($random(seed)) % 1024000) / 1000.0;
      add_level(code_level);
    end
  endtask

  int seed = 7;
  string view = "unnamed";
  int sweep_codes;
  int before_power_down;

  initial begin
    if (!$value$plusargs("view=%s", view)) view = "unnamed";
    $display("sar_ctrl_tb: %s", view);

    // Raise power-down with every input unknown or random
    pd = 1'bx;
    force adc.cmp = 1'bx;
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
        0: force adc.cmp = 1'b0;
        1: force adc.cmp = 1'b1;
        default: force adc.cmp = 1'bx;
      endcase
      vin = real'($unsigned($random(seed)) % 1400) / 1000.0 - 0.1;
      #1 check_reset("power-down, inputs random");
    end
    $display("reset test: %0d output bits unknown after reset", $countones(unknown_mask));

    // Hand the comparator back to the model and start the clock
    force adc.cmp = 1'b0;
    release adc.cmp;
    #3 clock_on = 1'b1;
    monitoring = 1'b1;
    hold_power_down(3);

    // Convert the sweep back to back after one release
    add_sweep_levels();
    vin = levels[0];
    next_level = 1;
    release_power_down(0);
    begin : sweep
      int limit;
      limit = 0;
      while (codes_since_release < level_count && limit < 12 * level_count + 40) begin
        @(posedge clk);
        limit++;
      end
    end
    sweep_codes = codes_since_release;
    if (sweep_codes != level_count) fail($sformatf("sweep gave %0d codes of %0d", sweep_codes, level_count));
    $display("codes: %0d conversions of %0d levels after one release", sweep_codes, level_count);
    @(posedge clk);
    #(2.0) raise_power_down("after the sweep");
    close_wake("after the sweep");
    hold_power_down(2);

    // Raise power-down in every state, at three phases of its clock
    // A conversion state is taken in the second conversion, so that DOUT and
    // RND hold a code when PD rises.
    for (int target = IDLE; target <= RANDOM; target++)
      for (int phase = 0; phase < 3; phase++) begin : power_down_run
        real delay;
        string where;
        int codes_before;
        codes_before = target >= TRACK ? 1 : 0;
        vin = busy_levels[wakes % 6] * LSB;
        next_level = level_count;
        release_power_down(wakes % 6);
        wait_state(target, codes_before);

        // Move from 1 ns after the rising edge to the chosen phase
        case (phase)
          0: begin
            delay = 1.0;
            where = "2 ns after a rising edge";
          end
          1: begin
            delay = HALF + 1.0;
            where = "2 ns after a falling edge";
          end
          default: begin
            delay = PERIOD - 3.0;
            where = "2 ns before a rising edge";
          end
        endcase
        #(delay);
        where = $sformatf("in state %0d, %s", target, where);
        if (state !== 4'(target)) fail($sformatf("power-down raised in state %0d, not %0d", state, target));
        if (target >= TRACK && dout === 10'd0) fail("no code held when power-down rises");
        raise_power_down(where);
        close_wake(where);
        before_power_down = codes_since_release;
        if (before_power_down != codes_before + (target == RANDOM && phase == 2))
          fail($sformatf("%0d codes before power-down %s", before_power_down, where));
        hold_power_down(2);
      end

    // Totals
    if (codes + aborted != samples) fail($sformatf("%0d samples gave %0d codes and %0d aborted frames", samples, codes,
                                                   aborted));
    for (int phase = 0; phase < 6; phase++) begin
      $display("release %s: %0d wakes, %0d first codes, MSB decision at least %0.1f ns after release",
               phase_name(phase), phase_wakes[phase], phase_first_codes[phase], phase_msb_delay[phase]);
      if (phase_wakes[phase] == 0 || phase_first_codes[phase] == 0)
        fail($sformatf("no first code after a release %s", phase_name(phase)));
    end

    $display("sar_ctrl_tb: conversions checked %0d", codes);
    $display("sar_ctrl_tb: wakes %0d", wakes);
    $display("sar_ctrl_tb: unknown output bits after reset %0d", $countones(unknown_mask));
    $display("sar_ctrl_tb: failures %0d", failures);
    $display("sar_ctrl_tb: done");
    $finish;
  end

endmodule
