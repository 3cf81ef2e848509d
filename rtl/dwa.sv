// Half-unit data-weighted averaging over eight three-state DAC units.
`timescale 1ns / 1ps

module dwa (
    input  logic       clk,     // rising PH1
    input  logic       rst_n,
    input  logic       dac_en,
    input  logic [6:0] therm,
    output logic [7:0] pos,
    output logic [7:0] neg,
    output logic [2:0] code
);

  // CODE FROM THE THERMOMETER
  // Count the ones rather than find the top one, so a bubble costs one level at most.
  logic [2:0] level;
  always_comb begin
    level = 3'd0;
    for (int j = 0; j < 7; j++) level = level + {2'b00, therm[j]};
  end

  // UNIT ASSIGNMENT
  // The block covers half units [pointer, pointer + 2 level + 1) on a ring of 16.
  logic [3:0] pointer;
  logic [4:0] span;
  logic [15:0] block;
  assign span = {level, 1'b1};

  function automatic logic covers(logic [3:0] half, logic [3:0] start, logic [4:0] length);
    logic [3:0] offset;
    offset = half - start;
    return {1'b0, offset} < length;
  endfunction

  always_comb begin
    for (int half = 0; half < 16; half++) block[half] = covers(4'(half), pointer, span);
  end

  always_comb begin
    for (int unit = 0; unit < 8; unit++) begin
      pos[unit] = dac_en & block[2*unit] & block[2*unit+1];
      neg[unit] = dac_en & ~block[2*unit] & ~block[2*unit+1];
    end
  end

  // POINTER AND OUTPUT CODE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer <= 4'd0;
      code    <= 3'd0;
    end else begin
      pointer <= pointer + span[3:0];
      code    <= level;
    end
  end

endmodule
