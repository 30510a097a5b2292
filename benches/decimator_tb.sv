`timescale 1ns / 1ps

module decimator_tb;

  localparam real PERIOD_NS = 50.0;
  localparam int  WORDS = 1024;
  localparam int  CYCLES = 128 * WORDS + 64;
  localparam real PI = 3.14159265358979;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bs;
  logic [14:0] word;
  logic        valid;
  real         x = 0.0;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  cutloss_mod_model modulator (.clk(clk), .rst_n(rst_n), .x(x), .bs(bs));
  cutloss_sinc2 dut (.CLK(clk), .RST_N(rst_n), .BS(bs), .WORD(word), .VALID(valid));

  // STIMULUS
  // A slow sine of 0.75 of full scale with an in-band tone of 0.15 on top, so that the
  // words sweep most of their range and neighbouring words differ.
  int cycle = 0;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    x <= 0.75 * $sin(2.0 * PI * cycle / 40000.0) + 0.15 * $sin(2.0 * PI * cycle / 1733.0);
  end

  // REFERENCE
  // bits[n] is the bit that the filter takes at the n-th rising edge after reset. Bits taken
  // before that edge count as zero, which is exactly what the cleared integrators hold, so
  // every word from the first one on is checked, the partial ones after reset included.
  bit bits [0:CYCLES];
  int taken = 0;
  int failures = 0;
  int checked = 0;

  function automatic int reference(int newest);
    int sum = 0;
    for (int age = 1; age <= 255; age++) begin
      if (newest - age + 1 >= 1)
        sum += (age < 128 ? age : 256 - age) * bits[newest - age + 1];
    end
    return sum;
  endfunction

  // CHECKS ON THE FALLING EDGE
  always @(negedge clk) begin
    if (rst_n) begin
      if (taken > 0 && taken % 128 == 0) begin
        checked++;
        if (valid !== 1'b1 || word !== reference(taken - 1)) begin
          failures++;
          if (failures <= 10)
            $display("mismatch at edge %0d: valid %b word %0d, expected %0d", taken, valid, word, reference(taken - 1));
        end
      end else if (valid !== 1'b0) begin
        failures++;
        if (failures <= 10)
          $display("strobe out of place at edge %0d: valid %b", taken, valid);
      end
      taken++;
      bits[taken] = bs;
    end
  end

  // RUN
  initial begin
    repeat (4) @(posedge clk);
    #10 rst_n = 1'b1;
    repeat (CYCLES) @(posedge clk);
    @(negedge clk);
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule
