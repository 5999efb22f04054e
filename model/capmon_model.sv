// capmon real-number model
`timescale 1ns / 1fs

module capmon_model #(
  parameter real C1_F = 50e-15,       // the pair under test
  parameter real C2_F = 50e-15,
  parameter real C0_F = 50e-15,       // fit point of the bias
  parameter real CP_F = 8e-15,        // parasitic on the switched plate
  parameter real N_EXP = 1.3,         // I against C + Cp
  parameter real I0_A = 0.34e-6,      // bias at C0
  parameter real F0_HZ = 11.7e6,      // ring frequency at I0
  parameter real G_EXP = 0.95,        // ring transfer dln f/dln I
  parameter real T_START_S = 1.0e-6,  // dead time from power-up to the bias starting
  parameter real TAU_S = 0.3e-6       // bias loop and ring filter time constant
) (
  input  logic power,
  input  logic clk,
  input  logic sel,
  output logic out
);

  // The bias and the ring's phase advance on a fixed grid, and each OUT edge is placed
  // exactly inside its step, so edges never snap to the grid or to the clock.
  localparam real STEP_NS = 1.0;

  logic sel_latched = 1'b0;
  real capacitance, i_target, i_bias, f_hz, phase, half, t_on, t_step;


  // SEL is taken in while the clock's first phase is high
  always_latch
    if (clk) sel_latched = sel;

  // I = I0 ((C + Cp)/(C0 + Cp))^n
  function automatic real bias_current(input real c);
    return I0_A * ((c + CP_F) / (C0_F + CP_F)) ** N_EXP;
  endfunction

  // f = f0 (I/I0)^g
  function automatic real ring_frequency(input real i);
    if (i <= 0.0 || F0_HZ <= 0.0)
      return 0.0;
    return F0_HZ * (i / I0_A) ** G_EXP;
  endfunction

  initial begin
    out = 1'b0;
    i_bias = 0.0;
    f_hz = 0.0;
    phase = 0.0;
    t_on = 0.0;
    t_step = STEP_NS * 1e-9;
  end

  always @(posedge power)
    t_on = $realtime * 1e-9;

  always begin
    #(STEP_NS);

    // bias: dead time, then a first-order lag toward the selected capacitor's current
    capacitance = sel_latched ? C2_F : C1_F;
    i_target = bias_current(capacitance);
    if (!power) begin
      i_bias = 0.0;
      phase = 0.0;
      out <= 1'b0;
    end else if ($realtime * 1e-9 - t_on < T_START_S) begin
      i_bias = 0.0;
    end else begin
      i_bias = i_target + (i_bias - i_target) * $exp(-t_step / TAU_S);
    end
    f_hz = ring_frequency(i_bias);

    // ring: OUT rises at whole cycles of phase and falls at half cycles
    if (f_hz > 0.0) begin
      half = $floor(2.0 * phase + 1.0) / 2.0;
      while (half <= phase + f_hz * t_step) begin
        out <= #((half - phase) / f_hz * 1e9) (half == $floor(half));
        half = half + 0.5;
      end
      phase = phase + f_hz * t_step;
      phase = phase - $floor(phase);
    end
  end

endmodule
