// Averaging logic packed into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module dwa_cosim (
    input  logic [9:0]  inputs,   // clk, rst_n, dac_en, therm[6:0], first to last
    output logic [18:0] outputs   // pos[7:0], neg[7:0], code[2:0], first to last
);

  logic [7:0] pos, neg;
  logic [2:0] code;

  dwa logic_core (
      .clk   (inputs[9]),
      .rst_n (inputs[8]),
      .dac_en(inputs[7]),
      .therm (inputs[6:0]),
      .pos   (pos),
      .neg   (neg),
      .code  (code)
  );

  // The flow's delay from therm to the unit outputs at the slow library, 4 ns, is put in here.
  assign #4 outputs = {pos, neg, code};

  // PROGRESS
  int cycles = 0;
  always @(posedge inputs[9]) begin
    cycles <= cycles + 1;
    if ((cycles + 1) % 10 == 0) $display("dwa_cosim: cycle %0d", cycles + 1);
  end

endmodule
