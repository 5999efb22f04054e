// capmon sequencer testbench
`timescale 1ns / 1fs

module capmon_seq_tb;

  `include `CAPMON_PARAMS

  parameter real DCC = 0.0;
  parameter int GATE = 1000;
  // dead ring, slow ring and a reset during a measurement, instead of one pair
  parameter bit FAULTS = 1'b0;

  localparam real C1_F = CAPMON_C0_F;
  localparam real C2_F = C1_F * (1.0 + DCC);
  // 80% of the sequencer's 3.125 MHz floor
  localparam real SLOW_HZ = 2.5e6;

  localparam int LIVE = 0;
  localparam int DEAD = 1;
  localparam int SLOW = 2;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        power = 1'b0;
  logic        start = 1'b0;
  logic [15:0] gate_cycles = '0;
  logic        ring;
  logic        sel;
  logic [19:0] n1, n2;
  logic [20:0] diff;
  logic        done, error, busy;
  logic        out_live, out_dead, out_slow;
  int          source = LIVE;

  `include "capmon_seq_checks.svh"

  always #(CLOCK_NS / 2.0) clk = ~clk;

  capmon_seq dut (
    .clk, .rst_n, .start, .gate_cycles, .ring, .sel, .n1, .n2, .diff, .done, .error, .busy
  );

  capmon_model #(
    .C1_F(C1_F), .C2_F(C2_F), .C0_F(CAPMON_C0_F), .CP_F(CAPMON_CP_F), .N_EXP(CAPMON_N_EXP),
    .I0_A(CAPMON_I0_A), .F0_HZ(CAPMON_F0_HZ), .G_EXP(CAPMON_G_EXP),
    .T_START_S(CAPMON_T_START_S), .TAU_S(CAPMON_TAU_S)
  ) live (.power, .clk, .sel, .out(out_live));

  if (FAULTS) begin : faults
    capmon_model #(
      .C1_F(C1_F), .C2_F(C2_F), .C0_F(CAPMON_C0_F), .CP_F(CAPMON_CP_F), .N_EXP(CAPMON_N_EXP),
      .I0_A(CAPMON_I0_A), .F0_HZ(0.0), .G_EXP(CAPMON_G_EXP),
      .T_START_S(CAPMON_T_START_S), .TAU_S(CAPMON_TAU_S)
    ) dead (.power, .clk, .sel, .out(out_dead));

    capmon_model #(
      .C1_F(C1_F), .C2_F(C2_F), .C0_F(CAPMON_C0_F), .CP_F(CAPMON_CP_F), .N_EXP(CAPMON_N_EXP),
      .I0_A(CAPMON_I0_A), .F0_HZ(SLOW_HZ), .G_EXP(CAPMON_G_EXP),
      .T_START_S(CAPMON_T_START_S), .TAU_S(CAPMON_TAU_S)
    ) slow (.power, .clk, .sel, .out(out_slow));
  end else begin : no_faults
    assign out_dead = 1'b0;
    assign out_slow = 1'b0;
  end

  assign ring = source == DEAD ? out_dead : source == SLOW ? out_slow : out_live;

  // end a run that has lost its way
  initial begin
    repeat (8 * (dut.SETTLE_RESET_CYCLES
                 + 2 * (dut.SETTLE_SELECT_CYCLES + GATE + 2 * dut.TIMEOUT_CYCLES)))
      @(posedge clk);
    check(0, "watchdog expired before the last measurement ended");
    finish("");
  end

  initial begin
    void'($value$plusargs("case=%s", case_name));

    // power the model with the sequencer's reset, start soon after its release
    power = 1'b1;
    rst_n = 1'b0;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    if (!FAULTS) begin
      measure("pair", GATE, 1'b0, C1_F, C2_F, 1'b1);
    end else begin
      source = DEAD;
      measure("dead ring", GATE, 1'b1, C1_F, C2_F, 1'b0);
      source = LIVE;
      measure("after the dead ring", GATE, 1'b0, C1_F, C2_F, 1'b0);
      source = SLOW;
      measure("slow ring", GATE, 1'b1, C1_F, C2_F, 1'b0);
      source = LIVE;
      measure("after the slow ring", GATE, 1'b0, C1_F, C2_F, 1'b0);

      // reject an empty gate at once
      gate_open.delete();
      @(negedge clk);
      gate_cycles = '0;
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      check(done === 1'b1 && error === 1'b1 && busy === 1'b0 && gate_open.size() == 0,
            $sformatf("empty gate: done %b error %b busy %b, %0d gates", done, error, busy,
                      gate_open.size()));

      // reset inside the second gate, off the clock edge
      @(negedge clk);
      gate_cycles = GATE;
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      wait (dut.gate === 1'b1 && sel === 1'b1);
      repeat (GATE / 2) @(negedge clk);
      #3 rst_n = 1'b0;
      #1 check(outputs() === '0, $sformatf("reset: outputs %b, expected all 0", outputs()));
      repeat (3) @(negedge clk);
      rst_n = 1'b1;
      repeat (3) @(negedge clk);
      measure("after reset", GATE, 1'b0, C1_F, C2_F, 1'b1);
    end

    finish("");
  end

endmodule
