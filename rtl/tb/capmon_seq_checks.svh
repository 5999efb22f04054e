// capmon sequencer testbench checks
// Included in a testbench module that declares clk, ring, the sequencer's ports and the
// sequencer itself as dut.

  localparam real CLOCK_NS = 20.0;

  string case_name = "unnamed";
  int checks = 0;
  int failures = 0;

  // ring edges and gate edges of the current measurement
  realtime edge_times[$];
  realtime gate_open[$];
  realtime gate_close[$];
  logic gate_select[$];

  always @(posedge ring)
    edge_times.push_back($realtime);

  always @(posedge dut.gate) begin
    gate_open.push_back($realtime);
    gate_select.push_back(sel);
  end

  always @(negedge dut.gate)
    gate_close.push_back($realtime);

  function automatic void check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endfunction

  function automatic logic [62:0] outputs();
    return {sel, n1, n2, diff, done, error, busy};
  endfunction

  function automatic int unknown_bits();
    logic [62:0] value = outputs();
    int count = 0;
    for (int i = 0; i < 63; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  // settled ring frequency from the model's equations
  function automatic real settled_hz(input real capacitance);
    return CAPMON_F0_HZ * ((capacitance + CAPMON_CP_F) / (CAPMON_C0_F + CAPMON_CP_F))
           ** (CAPMON_N_EXP * CAPMON_G_EXP);
  endfunction

  // Count the edges in (opened, closed]. The gate's two flops in the ring domain take it in
  // on the first and second ring edges after each gate edge, and the count advances on the
  // edge after the second, so the lag of two edges at the open cancels that at the close.
  function automatic int edges_in_gate(input realtime opened, input realtime closed);
    int count = 0;
    foreach (edge_times[i]) begin
      if (edge_times[i] == opened || edge_times[i] == closed)
        check(0, $sformatf("ring edge at %0.6f ns coincides with a gate edge", edge_times[i]));
      if (edge_times[i] > opened && edge_times[i] <= closed)
        count++;
    end
    return count;
  endfunction

  // position of a time within its ring period, 0 at the rising edge before it
  function automatic real cycle_fraction(input realtime at);
    realtime previous = -1.0;
    realtime next = -1.0;
    foreach (edge_times[i])
      if (edge_times[i] <= at)
        previous = edge_times[i];
      else if (next < 0.0)
        next = edge_times[i];
    if (previous < 0.0 || next < 0.0) begin
      check(0, $sformatf("no ring edge on both sides of %0.3f ns", at));
      return 0.0;
    end
    return (at - previous) / (next - previous);
  endfunction

  task automatic pulse_reset(input int cycles);
    rst_n = 1'b0;
    repeat (cycles) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Run one measurement and check it against the edges. A failing measurement must end with
  // done and error within the settling wait, the gate and both handshake time-outs.
  task automatic measure(input string label, input int length, input bit expect_error,
                         input real c1, input real c2, input bit settled);
    int settle = dut.SETTLE_SELECT_CYCLES + (dut.warm ? 0 : dut.SETTLE_RESET_CYCLES);
    int phase_limit = dut.SETTLE_SELECT_CYCLES + length + 2 * dut.TIMEOUT_CYCLES + 8;
    int limit = expect_error ? settle + length + 2 * dut.TIMEOUT_CYCLES + 8
                             : settle + phase_limit + phase_limit;
    int cycles = 0;
    int gates;
    int expected[2] = '{0, 0};
    real cycles_in_gate[2] = '{0.0, 0.0};
    real slip, settled_diff;
    string name = {case_name, " ", label};

    edge_times.delete();
    gate_open.delete();
    gate_close.delete();
    gate_select.delete();

    // start and wait for done
    @(negedge clk);
    gate_cycles = length;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (done !== 1'b1 && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end

    // reference counts from the recorded edges
    gates = gate_close.size();
    for (int k = 0; k < gates && k < 2; k++) begin
      expected[k] = edges_in_gate(gate_open[k], gate_close[k]);
      if (!expect_error)
        cycles_in_gate[k] = expected[k] + cycle_fraction(gate_close[k])
                            - cycle_fraction(gate_open[k]);
    end

    $display("%s: n1 %0d n2 %0d diff %0d error %b, edges %0d and %0d, done after %0d cycles",
             name, n1, n2, $signed(diff), error, expected[0], expected[1], cycles);

    check(done === 1'b1, $sformatf("%s: no done within %0d cycles", label, limit));
    check(!$isunknown(outputs()), $sformatf("%s: unknown output bits %b", label, outputs()));
    check(error === expect_error,
          $sformatf("%s: error %b, expected %b", label, error, expect_error));
    check(busy === 1'b0, $sformatf("%s: busy still asserted with done", label));
    check(gates == (expect_error ? 1 : 2) && gate_open.size() == gates,
          $sformatf("%s: %0d gates opened and %0d closed", label, gate_open.size(), gates));

    for (int k = 0; k < gates && k < 2; k++) begin
      check(gate_close[k] - gate_open[k] == length * CLOCK_NS,
            $sformatf("%s: gate %0d lasted %0.3f ns, expected %0d cycles", label, k + 1,
                      gate_close[k] - gate_open[k], length));
      check(gate_select[k] === (k == 1),
            $sformatf("%s: sel %b during gate %0d", label, gate_select[k], k + 1));
    end

    check(n1 === 20'(expected[0]), $sformatf("%s: n1 %0d, expected %0d", label, n1, expected[0]));
    if (expect_error) begin
      check(n2 === '0 && diff === '0,
            $sformatf("%s: n2 %0d diff %0d after an error, expected 0", label, n2, $signed(diff)));
    end else begin
      check(n2 === 20'(expected[1]), $sformatf("%s: n2 %0d, expected %0d", label, n2, expected[1]));
      check(diff === 21'(expected[1] - expected[0]),
            $sformatf("%s: diff %0d, expected %0d", label, $signed(diff),
                      expected[1] - expected[0]));
    end

    // Compare diff with the settled (f2 - f1) T after taking out the quantisation of each
    // count, which alone can move N2 - N1 by up to two counts on a correct sequencer. The
    // quantisation is the count less the ring cycles that the edge times put in the gate.
    if (settled) begin
      settled_diff = (settled_hz(c2) - settled_hz(c1)) * length * CLOCK_NS * 1e-9;
      slip = $signed(diff) - (expected[1] - cycles_in_gate[1]) + (expected[0] - cycles_in_gate[0])
             - settled_diff;
      $display("%s: settled difference %0.3f, ring cycles %0.3f and %0.3f, slip %0.4f",
               name, settled_diff, cycles_in_gate[0], cycles_in_gate[1], slip);
      check(slip <= 1.0 && slip >= -1.0,
            $sformatf("%s: diff %0d less its quantisation is %0.3f from the settled %0.3f",
                      label, $signed(diff), slip + settled_diff, settled_diff));
    end
  endtask

  task automatic finish(input string extra);
    $display("summary %s checks=%0d failures=%0d%s", case_name, checks, failures, extra);
    $finish;
  endtask
