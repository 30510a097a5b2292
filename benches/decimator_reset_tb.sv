`timescale 1ns / 1ps

module decimator_reset_tb;

  localparam real PERIOD_NS = 50.0;
  localparam int  CYCLES = 1024;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        bs = 1'bx;
  logic [14:0] word;
  logic        valid;

  cutloss_sinc2 dut (.CLK(clk), .RST_N(rst_n), .BS(bs), .WORD(word), .VALID(valid));

  // UNKNOWN OUTPUT BITS
  // Counted at every falling edge from the first one after RST_N is asserted, while BS is
  // still unknown, to the end of the run.
  int unknown_outputs = 0;
  int samples = 0;
  bit counting = 0;

  always @(negedge clk) begin
    if (counting) begin
      samples++;
      for (int i = 0; i < 15; i++)
        if (word[i] !== 1'b0 && word[i] !== 1'b1) unknown_outputs++;
      if (valid !== 1'b0 && valid !== 1'b1) unknown_outputs++;
    end
  end

  // BITSTREAM
  // A 16-bit LFSR, stepped on each falling edge once reset is released.
  logic [15:0] lfsr = 16'hace1;
  bit toggling = 0;

  always @(negedge clk) begin
    if (toggling) begin
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      bs <= lfsr[0];
    end
  end

  // RUN
  initial begin
    #20 rst_n = 1'b0;
    #20 clk = 1'b0;
    fork
      forever #(PERIOD_NS / 2.0) clk = ~clk;
      begin
        @(negedge clk) counting = 1;
        repeat (4) @(posedge clk);
        @(negedge clk) toggling = 1;
        @(posedge clk) #10 rst_n = 1'b1;
        repeat (CYCLES) @(posedge clk);
        @(negedge clk);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
      end
    join
  end

endmodule
