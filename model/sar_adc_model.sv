// SAR ADC real-number model

`timescale 1ns / 1ps

module sar_adc_model (
    input  real        vdd,
    input  real        vss,
    input  real        vref,
    input  real        vin,
    input  logic       clk,
    input  logic       pd,
    output logic [9:0] dout,
    output logic       rnd,
    output logic       valid
);

  localparam int HALVES = 9;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real TWO_PI = 6.283185307179586;

  // Block figures, ideal until the plusargs give those of a corner and sample
  // Capacitances in fF, voltages in V.
  real cap_positive[HALVES];
  real cap_negative[HALVES];
  real cap_half_positive = 1.0;
  real cap_half_negative = 1.0;
  real cap_dummy = 2.0;
  real cap_parasitic = 0.0;
  real cap_parasitic_slope = 0.0;
  real common = -1.0;
  real offset = 0.0;
  real noise = 0.0;
  real kick_top[2] = '{0.0, 0.0};
  real kick_vcm[2] = '{0.0, 0.0};
  real vcm_coupling = 0.0;
  real pedestal = 0.0;
  real pedestal_slope = 0.0;
  real track_memory = 0.0;
  real temperature = 300.15;
  logic noise_on = 1'b0;
  logic [63:0] random_state = 64'd1;

  // Read the block figures
  initial begin : figures
    real value;
    int seed;
    for (int i = 0; i < HALVES; i++) begin
      cap_positive[i] = real'(2 ** (i + 1));
      cap_negative[i] = real'(2 ** (i + 1));
      if ($value$plusargs($sformatf("c_p%0d_ff=%%f", i), value)) cap_positive[i] = value;
      if ($value$plusargs($sformatf("c_n%0d_ff=%%f", i), value)) cap_negative[i] = value;
    end
    if ($value$plusargs("c_hp_ff=%f", value)) cap_half_positive = value;
    if ($value$plusargs("c_hn_ff=%f", value)) cap_half_negative = value;
    if ($value$plusargs("c_dummy_ff=%f", value)) cap_dummy = value;
    if ($value$plusargs("c_parasitic_ff=%f", value)) cap_parasitic = value;
    if ($value$plusargs("c_parasitic_slope_ff_per_v=%f", value)) cap_parasitic_slope = value;
    if ($value$plusargs("vcm_v=%f", value)) common = value;
    if ($value$plusargs("offset_v=%f", value)) offset = value;
    if ($value$plusargs("noise_v=%f", value)) noise = value;
    if ($value$plusargs("kick_top_0_v=%f", value)) kick_top[0] = value;
    if ($value$plusargs("kick_top_1_v=%f", value)) kick_top[1] = value;
    if ($value$plusargs("kick_vcm_0_v=%f", value)) kick_vcm[0] = value;
    if ($value$plusargs("kick_vcm_1_v=%f", value)) kick_vcm[1] = value;
    if ($value$plusargs("vcm_coupling=%f", value)) vcm_coupling = value;
    if ($value$plusargs("pedestal_v=%f", value)) pedestal = value;
    if ($value$plusargs("pedestal_slope=%f", value)) pedestal_slope = value;
    if ($value$plusargs("track_memory=%f", value)) track_memory = value;
    if ($value$plusargs("temperature_c=%f", value)) temperature = value + 273.15;
    if ($value$plusargs("noise_on=%d", seed)) noise_on = seed != 0;
    if ($value$plusargs("seed=%d", seed)) random_state = 64'(seed) + 64'd1;
  end

  // Fixed-seed Gaussian draws
  // A splitmix64 generator feeds Box-Muller, so that Icarus and Verilator draw
  // the same numbers from the same seed.
  function automatic logic [63:0] next_random();
    logic [63:0] z;
    random_state = random_state + 64'h9e3779b97f4a7c15;
    z = random_state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform();
    return (real'(next_random() >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(TWO_PI * uniform());
  endfunction

  // Controller
  logic cmp, trk, cmp_en, ctlhp, ctlhn;
  logic [8:0] ctlp, ctln;

  sar_ctrl controller (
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

  // Bottom-plate charge of the array for a control word, in fF x V
  function automatic real bottom_charge(input logic [8:0] positive, input logic [8:0] negative, input logic half_positive,
                                        input logic half_negative);
    real charge;
    charge = (half_positive ? cap_half_positive : 0.0) + (half_negative ? cap_half_negative : 0.0);
    for (int i = 0; i < HALVES; i++)
      charge += (positive[i] ? cap_positive[i] : 0.0) + (negative[i] ? cap_negative[i] : 0.0);
    return charge * (vref - vss);
  endfunction

  // VCM as the divider gives it, or VREF/2 where no block figure sets it
  function automatic real common_mode();
    return common >= 0.0 ? common : vss + (vref - vss) / 2.0;
  endfunction

  function automatic real array_capacitance();
    real total;
    total = cap_half_positive + cap_half_negative + cap_dummy + cap_parasitic;
    for (int i = 0; i < HALVES; i++) total += cap_positive[i] + cap_negative[i];
    return total;
  endfunction

  // Sampling
  // The held top plate is the input plus the switch's pedestal, a part of the
  // previous sample that one track phase leaves, and the kT/C noise of the
  // whole top plate.
  real held = 0.0;
  real held_charge = 0.0;
  real top_kick = 0.0;
  real vcm_kick = 0.0;
  real last_top = 0.0;
  logic supply_warned = 1'b0;

  always @(negedge trk or posedge pd)
    if (pd) held = vss;
    else begin
      if (!supply_warned && (vdd - vss < 1.62 || vdd - vss > 1.98)) begin
        $display("sar_adc_model: warning: supply of %0.3f V is outside 1.62 to 1.98 V", vdd - vss);
        supply_warned = 1'b1;
      end
      held = vin + pedestal + pedestal_slope * (vin - vss) + track_memory * (held - vin);
      if (noise_on)
        held += gaussian() * $sqrt(BOLTZMANN * temperature / (array_capacitance() * 1e-15));
      held_charge = bottom_charge(ctlp, ctln, ctlhp, ctlhn);
      top_kick = 0.0;
      last_top = held;
    end

  // Top plate after the bottom plates have moved
  // Charge is conserved on the floating top plate, whose parasitic capacitance
  // grows linearly with its level:
  //   C u + (k / 2) u^2 = C u_held + (k / 2) u_held^2 + dQ,  u = V_top - VCM
  function automatic real top_plate();
    real capacitance, level, charge;
    if (trk) return vin;
    capacitance = array_capacitance();
    level = held - common_mode();
    charge = capacitance * level + cap_parasitic_slope / 2.0 * level * level
             + bottom_charge(ctlp, ctln, ctlhp, ctlhn) - held_charge;
    return common_mode() + 2.0 * charge / (capacitance + $sqrt(capacitance * capacitance
                                                            + 2.0 * cap_parasitic_slope * charge));
  endfunction

  // Comparator
  // The trip point is VCM plus the offset. Each decision leaves charge on the
  // floating top plate for the rest of the conversion, and a kick on VCM that
  // its divider has mostly recovered by the next decision. Part of each DAC
  // step reaches VCM through the comparator's input pair as well.
  wire comparator_clock = clk & cmp_en;
  real top, difference;

  always @(posedge comparator_clock or posedge pd)
    if (pd) begin
      cmp <= 1'b0;
      vcm_kick = 0.0;
    end else begin
      top = top_plate();
      if (!trk) vcm_kick += vcm_coupling * (top - last_top);
      difference = top + top_kick - (common_mode() + vcm_kick) - offset;
      if (noise_on) difference += gaussian() * noise;
      cmp <= difference > 0.0;
      if (!trk) begin
        top_kick += kick_top[difference > 0.0];
        last_top = top;
      end
      vcm_kick = kick_vcm[difference > 0.0];
    end

endmodule
