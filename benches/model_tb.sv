// Icarus bench that drives the real-number model and records its decisions.
`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 50.0;       // ns, 20 MHz
  localparam int  RESET_CYCLES = 4;
  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real  x = 0.0;
  logic bs;

  cutloss_mod_model dut (
    .clk   (clk),
    .rst_n (rst_n),
    .x     (x),
    .bs    (bs)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // INPUT
  real   xin = 0.0, amplitude = 0.0;
  int    bin = 0, cycles = 0, skip = 0;
  bit    dc, sine;
  string bits_path;
  int    record;

  function automatic real input_at(int n);
    if (dc)
      return xin;
    return amplitude * $sin(2.0 * PI * bin * n / cycles);
  endfunction

  // RUN
  initial begin
    dc = $value$plusargs("xin=%f", xin);
    sine = $value$plusargs("amplitude=%f", amplitude);
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("skip=%d", skip));
    if (!$value$plusargs("bits=%s", bits_path))
      $fatal(1, "model_tb: +bits=PATH is not given");
    if (dc == sine)
      $fatal(1, "model_tb: give exactly one of +xin= and +amplitude=");
    if (cycles <= 0 || skip < 0)
      $fatal(1, "model_tb: +cycles=%0d +skip=%0d", cycles, skip);
    if (sine && bin <= 0)
      $fatal(1, "model_tb: a sine needs +bin= above zero");

    record = $fopen(bits_path, "w");
    if (record == 0)
      $fatal(1, "model_tb: cannot write %s", bits_path);
    if (dc)
      $fdisplay(record, "cutloss_mod_model bits input=dc xin=%.17g cycles=%0d skip=%0d", xin, cycles, skip);
    else
      $fdisplay(record, "cutloss_mod_model bits input=sine amplitude=%.17g bin=%0d cycles=%0d skip=%0d",
                amplitude, bin, cycles, skip);

    // Reset is released on a falling edge and x moves only on falling edges, so the model never
    // sees a change at its own rising edge. Each bit is read at the falling edge after its update.
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    for (int cycle = 0; cycle < skip + cycles; cycle++) begin
      x = input_at(cycle - skip);
      @(negedge clk);
      if (cycle >= skip)
        $fdisplay(record, "%0d", bs);
    end

    $fclose(record);
    $display("model_tb: %0d cycles written to %s", cycles, bits_path);
    $finish;
  end

endmodule
