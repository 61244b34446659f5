// Kit flip-flops as clocked processes
// The event-driven controller maps each kit flip-flop of the gate netlist to
// one of these, because the kit's sequential primitives race in Verilator.

module sky130_fd_sc_hd__dfrtp_1 (output reg Q, input CLK, input D, input RESET_B);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else Q <= D;
endmodule

module sky130_fd_sc_hd__dfrtn_1 (output reg Q, input CLK_N, input D, input RESET_B);
  always @(negedge CLK_N or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else Q <= D;
endmodule

module sky130_fd_sc_hd__dfstp_1 (output reg Q, input CLK, input D, input SET_B);
  always @(posedge CLK or negedge SET_B)
    if (!SET_B) Q <= 1'b1;
    else Q <= D;
endmodule
