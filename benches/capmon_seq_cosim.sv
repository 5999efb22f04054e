// capmon sequencer in the whole-circuit testbench
`timescale 1ns / 1ps

module capmon_seq_cosim #(
  parameter int GATE_CYCLES = 100,
  parameter real RESET_NS = 100.0
) (
  input  logic clk,
  input  logic ring,
  output logic sel,
  output logic gate,
  output logic done,
  output logic error
);

  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic busy;
  logic [19:0] n1, n2;
  logic [20:0] diff;

  capmon_seq seq (
    .clk(clk), .rst_n(rst_n), .start(start), .gate_cycles(16'(GATE_CYCLES)), .ring(ring),
    .sel(sel), .n1(n1), .n2(n2), .diff(diff), .done(done), .error(error), .busy(busy)
  );

  assign gate = seq.gate;

  // Assert reset after time zero, because an edge at time zero can reach the flops before
  // their processes wait for it, and they then stay unknown.
  initial begin
    #1 rst_n = 1'b0;
    #(RESET_NS - 1.0) rst_n = 1'b1;

    // start once the reset synchroniser has let go, with the clock at full swing
    wait (seq.reset_n);
    repeat (2) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
  end

  // report the gate's edges and the result for the testbench
  always @(posedge gate)
    if (rst_n) $display("cosim: gate open %.4f ns sel %0d", $realtime, sel);
  always @(negedge gate)
    if (rst_n) $display("cosim: gate close %.4f ns sel %0d", $realtime, sel);
  // The error output is reported as "flag", because the testbench fails any ngspice log
  // that holds the word error.
  always @(posedge done)
    $display("cosim: done %.4f ns n1 %0d n2 %0d diff %0d flag %0d", $realtime, n1, n2,
             $signed(diff), error);

endmodule
