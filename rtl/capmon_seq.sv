// capmon measurement sequencer

module capmon_seq #(
  // ss_cold start-up of 3.35 us plus 8.5 x 0.331 us (6.16 us), rounded up
  parameter int SETTLE_RESET_CYCLES = 309,
  // ss_cold 6 x 0.331 us (1.99 us), rounded up
  parameter int SETTLE_SELECT_CYCLES = 100,
  // longest wait for each step of the handshake, 5.12 us
  parameter int TIMEOUT_CYCLES = 256
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] gate_cycles,
  input  logic        ring,
  output logic        sel,
  output logic [19:0] n1,
  output logic [19:0] n2,
  output logic [20:0] diff,
  output logic        done,
  output logic        error,
  output logic        busy
);

  // A count below gate_cycles / 16 is a ring slower than 3.125 MHz.
  localparam int MINIMUM_SHIFT = 4;

  localparam int LONGEST_WAIT = SETTLE_SELECT_CYCLES > TIMEOUT_CYCLES ? SETTLE_SELECT_CYCLES
                                                                    : TIMEOUT_CYCLES;
  localparam int TIMER_BITS = LONGEST_WAIT > 65536 ? $clog2(LONGEST_WAIT) : 16;
  localparam int WARM_BITS = $clog2(SETTLE_RESET_CYCLES + 1);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    GATE,
    REQUEST,
    RELEASE
  } state_t;

  state_t                  state;
  logic                    reset_meta, reset_n;
  logic [WARM_BITS-1:0]    warm_count;
  logic                    warm;
  logic [TIMER_BITS-1:0]   timer;
  logic [15:0]             gate_length;
  logic                    gate, request, ring_hold_n;
  logic                    acknowledge_meta, acknowledge_sync;

  logic                    ring_reset_meta, ring_reset_n;
  logic                    gate_meta, gate_ring;
  logic                    request_meta, request_ring, acknowledge;
  logic [19:0]             count;

  logic [19:0]             minimum, captured;
  logic                    count_bad;

  // synchronise the release of reset
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {reset_n, reset_meta} <= 2'b00;
    else
      {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // time the ring's start-up after reset
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      warm_count <= '0;
      warm <= 1'b0;
    end else if (!warm) begin
      warm_count <= warm_count + 1'b1;
      warm <= warm_count == WARM_BITS'(SETTLE_RESET_CYCLES - 1);
    end

  // bring the acknowledge back from the ring
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      {acknowledge_sync, acknowledge_meta} <= 2'b00;
    else
      {acknowledge_sync, acknowledge_meta} <= {acknowledge_meta, acknowledge};

  // judge the count that the handshake delivered, too few edges or saturated
  assign minimum = {8'd0, gate_length[15:MINIMUM_SHIFT]};
  assign captured = sel ? n2 : n1;
  assign count_bad = captured < minimum || &captured;

  // measurement steps
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      timer <= '0;
      gate_length <= '0;
      gate <= 1'b0;
      request <= 1'b0;
      ring_hold_n <= 1'b0;
      sel <= 1'b0;
      n1 <= '0;
      n2 <= '0;
      diff <= '0;
      done <= 1'b0;
      error <= 1'b0;
      busy <= 1'b0;
    end else begin
      case (state)
        // reject an empty gate, else select C1 and clear the ring domain
        IDLE:
          if (start) begin
            gate_length <= gate_cycles;
            n1 <= '0;
            n2 <= '0;
            diff <= '0;
            if (gate_cycles == '0) begin
              done <= 1'b1;
              error <= 1'b1;
            end else begin
              done <= 1'b0;
              error <= 1'b0;
              busy <= 1'b1;
              sel <= 1'b0;
              ring_hold_n <= 1'b0;
              timer <= TIMER_BITS'(SETTLE_SELECT_CYCLES - 1);
              state <= SETTLE;
            end
          end

        SETTLE: begin
          ring_hold_n <= 1'b1;
          if (timer != '0)
            timer <= timer - 1'b1;
          else if (warm) begin
            gate <= 1'b1;
            timer <= TIMER_BITS'(gate_length - 1'b1);
            state <= GATE;
          end
        end

        GATE:
          if (timer != '0)
            timer <= timer - 1'b1;
          else begin
            gate <= 1'b0;
            request <= 1'b1;
            timer <= TIMER_BITS'(TIMEOUT_CYCLES - 1);
            state <= REQUEST;
          end

        // The count has been still since before the acknowledge left the ring domain.
        REQUEST:
          if (acknowledge_sync) begin
            if (sel)
              n2 <= count;
            else
              n1 <= count;
            request <= 1'b0;
            timer <= TIMER_BITS'(TIMEOUT_CYCLES - 1);
            state <= RELEASE;
          end else if (timer != '0)
            timer <= timer - 1'b1;
          else begin
            request <= 1'b0;
            done <= 1'b1;
            error <= 1'b1;
            busy <= 1'b0;
            state <= IDLE;
          end

        RELEASE:
          if (acknowledge_sync) begin
            if (timer != '0)
              timer <= timer - 1'b1;
            else begin
              done <= 1'b1;
              error <= 1'b1;
              busy <= 1'b0;
              state <= IDLE;
            end
          end else if (count_bad) begin
            done <= 1'b1;
            error <= 1'b1;
            busy <= 1'b0;
            state <= IDLE;
          end else if (!sel) begin
            sel <= 1'b1;
            ring_hold_n <= 1'b0;
            timer <= TIMER_BITS'(SETTLE_SELECT_CYCLES - 1);
            state <= SETTLE;
          end else begin
            diff <= $signed({1'b0, n2}) - $signed({1'b0, n1});
            done <= 1'b1;
            busy <= 1'b0;
            state <= IDLE;
          end

        default:
          state <= IDLE;
      endcase
    end

  // Ring domain

  // hold the ring domain in reset until two ring edges after ring_hold_n rises
  always_ff @(posedge ring or negedge ring_hold_n)
    if (!ring_hold_n)
      {ring_reset_n, ring_reset_meta} <= 2'b00;
    else
      {ring_reset_n, ring_reset_meta} <= {ring_reset_meta, 1'b1};

  // synchronise gate and request, count while the gate is open
  always_ff @(posedge ring or negedge ring_reset_n)
    if (!ring_reset_n) begin
      {gate_ring, gate_meta} <= 2'b00;
      {request_ring, request_meta} <= 2'b00;
      acknowledge <= 1'b0;
      count <= '0;
    end else begin
      {gate_ring, gate_meta} <= {gate_meta, gate};
      {request_ring, request_meta} <= {request_meta, request};
      acknowledge <= request_ring;
      if (gate_ring && !(&count))
        count <= count + 1'b1;
    end

endmodule
