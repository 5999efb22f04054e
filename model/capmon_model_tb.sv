// capmon model frequency testbench
`timescale 1ns / 1fs

module capmon_model_tb;
  `include `CAPMON_PARAMS

  parameter real DCC = 0.01;
  parameter integer PERIODS = 400;

  logic power = 1'b0;
  logic clk = 1'b0;
  logic sel = 1'b0;
  logic settled = 1'b0;
  logic [2:0] measured = '0;

  always #10 clk = ~clk;

  // one model for C2 at nominal, at +DCC and at -DCC, each with C2 selected
  for (genvar k = 0; k < 3; k++) begin : pair
    localparam real FRACTION = k == 0 ? 0.0 : k == 1 ? DCC : -DCC;
    logic out;
    real first;

    capmon_model #(
      .C1_F(CAPMON_C0_F), .C2_F(CAPMON_C0_F * (1.0 + FRACTION)),
      .C0_F(CAPMON_C0_F), .CP_F(CAPMON_CP_F), .N_EXP(CAPMON_N_EXP), .I0_A(CAPMON_I0_A),
      .F0_HZ(CAPMON_F0_HZ), .G_EXP(CAPMON_G_EXP), .T_START_S(CAPMON_T_START_S),
      .TAU_S(CAPMON_TAU_S)
    ) model (.power(power), .clk(clk), .sel(sel), .out(out));

    // time the ring over whole periods once its lag has settled
    initial begin
      wait (settled);
      @(posedge out);
      first = $realtime;
      repeat (PERIODS) @(posedge out);
      $display("model: dcc %+.4f f_hz %.12e", FRACTION, PERIODS / (($realtime - first) * 1e-9));
      measured[k] = 1'b1;
    end
  end

  initial begin
    #1 power = 1'b1;
    sel = 1'b1;
    #((CAPMON_T_START_S + 40.0 * CAPMON_TAU_S) * 1e9);
    settled = 1'b1;
    wait (&measured);
    $display("model: done");
    $finish;
  end

  // end a run whose ring is dead or slower than 1 MHz
  initial begin
    wait (settled);
    #(PERIODS * 1000.0);
    $display("model: no ring edges within %0d us", PERIODS);
    $finish;
  end

endmodule
