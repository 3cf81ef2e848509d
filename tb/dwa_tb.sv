// Self-checking bench of the averaging logic against an independent reference.
`timescale 1ns / 1ps

module dwa_tb;

  logic clk = 1'b0, rst_n = 1'b0, dac_en = 1'b1;
  logic [6:0] therm = '0;
  logic [7:0] pos, neg;
  logic [2:0] code;

  dwa dut (.*);

  int unsigned errors = 0, checked = 0;
  int expected_pointer = 0;
  int seed = 11;
  bit seen[8][16];

  function automatic logic [6:0] thermometer(int level);
    return 7'((1 << level) - 1);
  endfunction

  task automatic check(int level, bit enabled);
    bit [15:0] covered = '0;
    logic [7:0] want_pos = '0, want_neg = '0;
    for (int i = 0; i < 2 * level + 1; i++) covered[(expected_pointer + i) % 16] = 1'b1;
    for (int unit = 0; unit < 8; unit++) begin
      want_pos[unit] = enabled && covered[2*unit] && covered[2*unit+1];
      want_neg[unit] = enabled && !covered[2*unit] && !covered[2*unit+1];
    end
    checked++;
    if (pos !== want_pos || neg !== want_neg) begin
      errors++;
      $display("MISMATCH level %0d pointer %0d: pos %b neg %b, want %b %b", level, expected_pointer, pos, neg,
               want_pos, want_neg);
    end
    if (enabled && ($countones(pos) != level || $countones(neg) != 7 - level)) begin
      errors++;
      $display("COUNT level %0d pointer %0d: %0d up, %0d down", level, expected_pointer, $countones(pos),
               $countones(neg));
    end
  endtask

  initial begin
    int level;
    #3 clk = 1'b1;
    #3 clk = 1'b0;
    #1 rst_n = 1'b1;
    for (int cycle = 0; cycle < 3000; cycle++) begin
      level = (cycle < 200) ? cycle % 8 : $unsigned($random(seed)) % 8;
      dac_en = (cycle % 97) != 50;
      therm = thermometer(level);
      #10;
      check(level, dac_en);
      if (dac_en) seen[level][expected_pointer] = 1'b1;
      clk = 1'b1;
      #1;
      if (code !== 3'(level)) begin
        errors++;
        $display("CODE %0d, want %0d", code, level);
      end
      expected_pointer = (expected_pointer + 2 * level + 1) % 16;
      #9 clk = 1'b0;
    end
    foreach (seen[l, p]) if (!seen[l][p]) begin
      errors++;
      $display("UNCOVERED level %0d pointer %0d", l, p);
    end
    $display("failures = %0d", errors);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule
