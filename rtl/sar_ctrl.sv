// SAR conversion controller

module sar_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic       cmp,
    output logic       trk,
    output logic       cmp_en,
    output logic [8:0] ctlp,
    output logic [8:0] ctln,
    output logic       ctlhp,
    output logic       ctlhn,
    output logic [9:0] dout,
    output logic       rnd,
    output logic       valid
);

  // Sequencer states
  // Conversion state k is held as k + 2, so that the power-down value is zero
  // and the sequencer is a plain counter that wraps from RANDOM to TRACK.
  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] WAIT = 4'd1;
  localparam logic [3:0] TRACK = 4'd2;
  localparam logic [3:0] MSB = 4'd3;
  localparam logic [3:0] LSB = 4'd12;
  localparam logic [3:0] RANDOM = 4'd13;

  logic [1:0] sync;
  logic [3:0] state;

  // Synchronise the release of power-down
  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  // Advance the sequencer on rising edges
  always_ff @(posedge clk or posedge pd)
    if (pd) state <= IDLE;
    else
      case (state)
        IDLE:    if (sync[1]) state <= WAIT;
        RANDOM:  state <= TRACK;
        default: state <= state + 4'd1;
      endcase

  // Act on each decision at the falling edge
  // Every register here changes only while clk is low, cmp_en included,
  // because the comparator is clocked by clk AND cmp_en.
  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      cmp_en <= 1'b0;
      trk    <= 1'b0;
      ctlp   <= '1;
      ctln   <= '0;
      ctlhp  <= 1'b1;
      ctlhn  <= 1'b0;
      dout   <= '0;
      rnd    <= 1'b0;
      valid  <= 1'b0;
    end else begin
      cmp_en <= state != IDLE;
      trk    <= state == WAIT || state == RANDOM;
      valid  <= state == RANDOM;

      // Switch one half of the next step toward the trip point
      for (int i = 0; i < 9; i++)
        if (state == MSB + 4'(8 - i)) begin
          if (cmp) ctlp[i] <= 1'b0;
          else ctln[i] <= 1'b1;
        end

      // Centre the residue with the half-LSB pair
      if (state == LSB) begin
        if (cmp) ctlhp <= 1'b0;
        else ctlhn <= 1'b1;
      end

      // Load the code and the random bit, then return the drivers
      if (state == RANDOM) begin
        rnd   <= cmp;
        dout  <= ~{ctlp, ctlhp};
        ctlp  <= '1;
        ctln  <= '0;
        ctlhp <= 1'b1;
        ctlhn <= 1'b0;
      end
    end

endmodule
