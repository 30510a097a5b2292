// Real-number model of the cutloss modulator, updated once a clock cycle.
`timescale 1ns / 1ps

module cutloss_mod_model (
  input  logic clk,
  input  logic rst_n,
  input  real  x,          // input as a fraction of full scale
  output logic bs
);

  // PARAMETERS
  // Charges in fC and capacitance in fF, so that their ratio is in volts.
  real q0 = 0.0, q1 = 15.0, q2 = 0.0, q3 = 0.0;  // q_in(x), cubic fit
  real q_dac = 15.0;        // DAC charge per cycle
  real c_i = 6000.0;        // integrating capacitance, differential
  real c1 = 0.98;           // integrator retention per cycle
  real v_os = 0.0;          // comparator offset, V
  real q_noise = 0.0;       // input-referred charge noise per cycle, fC rms (estimate)
  real v_noise = 0.0;       // comparator noise, V rms (estimate)
  real v_start = 0.0;       // integrator state at release of reset
  int  s_start = 1;         // decision held at release of reset
  int  seed = 1;

  initial begin
    void'($value$plusargs("q0=%f", q0));
    void'($value$plusargs("q1=%f", q1));
    void'($value$plusargs("q2=%f", q2));
    void'($value$plusargs("q3=%f", q3));
    void'($value$plusargs("q_dac=%f", q_dac));
    void'($value$plusargs("c_i=%f", c_i));
    void'($value$plusargs("c1=%f", c1));
    void'($value$plusargs("v_os=%f", v_os));
    void'($value$plusargs("q_noise=%f", q_noise));
    void'($value$plusargs("v_noise=%f", v_noise));
    void'($value$plusargs("v_start=%f", v_start));
    void'($value$plusargs("s_start=%d", s_start));
    void'($value$plusargs("seed=%d", seed));
  end

  // GAUSSIAN SOURCE
  // $dist_normal returns an integer, so the unit draw is taken in parts per million.
  function automatic real unit_normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // LOOP
  real v = 0.0;             // differential integrator voltage
  real s = 1.0;             // last decision, +1 or -1
  real q_in;
  logic decision;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      v <= v_start;
      s <= (s_start > 0) ? 1.0 : -1.0;
      bs <= (s_start > 0);
    end else begin
      q_in = q0 + q1 * x + q2 * x * x + q3 * x * x * x;
      v = c1 * v + (q_in + q_noise * unit_normal() - q_dac * s) / c_i;
      decision = (v + v_os + v_noise * unit_normal() > 0.0);
      s <= decision ? 1.0 : -1.0;
      bs <= decision;
    end
  end

endmodule
