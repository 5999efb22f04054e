// capmon sequencer reset testbench
`timescale 1ns / 1fs

module capmon_seq_reset_tb;

  `include `CAPMON_PARAMS

  parameter real DCC = 0.02;
  parameter int GATE = 1000;
  parameter real STATIC_NS = 4000.0;

  localparam real C1_F = CAPMON_C0_F;
  localparam real C2_F = C1_F * (1.0 + DCC);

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
  logic        out;
  logic        running = 1'b0;
  int          unknowns = 0;
  int          edges_seen = 0;

  `include "capmon_seq_checks.svh"

  always #(CLOCK_NS / 2.0) clk = ~clk;

  capmon_seq dut (
    .clk, .rst_n, .start, .gate_cycles, .ring, .sel, .n1, .n2, .diff, .done, .error, .busy
  );

  capmon_model #(
    .C1_F(C1_F), .C2_F(C2_F), .C0_F(CAPMON_C0_F), .CP_F(CAPMON_CP_F), .N_EXP(CAPMON_N_EXP),
    .I0_A(CAPMON_I0_A), .F0_HZ(CAPMON_F0_HZ), .G_EXP(CAPMON_G_EXP),
    .T_START_S(CAPMON_T_START_S), .TAU_S(CAPMON_TAU_S)
  ) model (.power, .clk, .sel, .out);

  // hold OUT static while running is low
  assign ring = out & running;

  // count unknown output bits at every reference edge
  always @(posedge clk) begin
    unknowns += unknown_bits();
    edges_seen++;
  end

  initial begin
    repeat (8 * (dut.SETTLE_RESET_CYCLES
                 + 2 * (dut.SETTLE_SELECT_CYCLES + GATE + 2 * dut.TIMEOUT_CYCLES)))
      @(posedge clk);
    check(0, "watchdog expired before the last measurement ended");
    finish($sformatf(" unknowns=%0d", unknowns));
  end

  initial begin
    void'($value$plusargs("case=%s", case_name));

    // OUT static for the first 4 us after reset, start soon after reset
    power = 1'b1;
    rst_n = 1'b0;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    fork
      #(STATIC_NS) running = 1'b1;
    join_none
    repeat (3) @(negedge clk);
    measure("OUT static for 4 us", GATE, 1'b0, C1_F, C2_F, 1'b0);

    // OUT static for good from a reset
    running = 1'b0;
    pulse_reset(5);
    repeat (3) @(negedge clk);
    measure("OUT static", GATE, 1'b1, C1_F, C2_F, 1'b0);
    repeat (1000) @(negedge clk);
    check(done === 1'b1 && error === 1'b1 && busy === 1'b0,
          "OUT static: done and error not held while idle");

    // OUT resumes
    running = 1'b1;
    measure("OUT resumed", GATE, 1'b0, C1_F, C2_F, 1'b1);

    $display("%s: %0d unknown output bits over %0d reference edges", case_name, unknowns,
             edges_seen);
    finish($sformatf(" unknowns=%0d", unknowns));
  end

endmodule
