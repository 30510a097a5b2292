// Sinc2 decimate-by-128 filter for the cutloss bitstream.
module cutloss_sinc2 (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        BS,
  output logic [14:0] WORD,
  output logic        VALID
);

  // Every stage is 15 bits wide and wraps. The word never exceeds 16384, so the combs
  // recover it exactly from the wrapped integrator values.

  // INTEGRATORS
  logic [6:0]  phase;
  logic [14:0] integrator1;
  logic [14:0] integrator2;
  logic [14:0] integrator2_next;

  assign integrator2_next = integrator2 + integrator1;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      phase <= '0;
      integrator1 <= '0;
      integrator2 <= '0;
    end else begin
      phase <= phase + 7'd1;
      integrator1 <= integrator1 + {14'd0, BS};
      integrator2 <= integrator2_next;
    end
  end

  // COMBS AT THE OUTPUT RATE
  logic [14:0] comb1_delay;
  logic [14:0] comb2_delay;
  logic [14:0] comb1;

  assign comb1 = integrator2_next - comb1_delay;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      comb1_delay <= '0;
      comb2_delay <= '0;
      WORD <= '0;
      VALID <= 1'b0;
    end else begin
      VALID <= (phase == 7'd127);
      if (phase == 7'd127) begin
        comb1_delay <= integrator2_next;
        comb2_delay <= comb1;
        WORD <= comb1 - comb2_delay;
      end
    end
  end

endmodule
