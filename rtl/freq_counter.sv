// ============================================================================
// freq_counter.sv    Test-mode oscillation period counter
// ============================================================================
`timescale 1ns/1ps

module freq_counter #(
    parameter int TIMEOUT = 4095
) (
    input  wire  clk,
    input  wire  rst_n,
    input  wire  start,
    input  wire  osc,
    output logic sdo,
    output logic sdo_valid,
    output logic done
);

  localparam int GAP_BITS  = $clog2(TIMEOUT + 1);
  localparam int GAP_LIMIT = TIMEOUT - 1;

  typedef enum logic [1:0] {IDLE, ARMED, COUNTING, SHIFTING} state_t;

  // ==========================================================================
  // Reset release
  // ==========================================================================
  // Reset is asserted asynchronously and released on the clock.
  logic [1:0] reset_sync;
  wire        reset_n = reset_sync[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  // ==========================================================================
  // Input synchronisers
  // ==========================================================================
  logic [1:0] osc_sync;
  logic [1:0] start_sync;
  logic       start_last;
  wire        start_rise = start_sync[1] && !start_last;

  // The start flops reset high, so a start level held through reset does not
  // arm a measurement when reset is released.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      osc_sync   <= 2'b00;
      start_sync <= 2'b11;
      start_last <= 1'b1;
    end else begin
      osc_sync   <= {osc_sync[0], osc};
      start_sync <= {start_sync[0], start};
      start_last <= start_sync[1];
    end

  // ==========================================================================
  // Glitch filter
  // ==========================================================================
  // A new level is taken after four equal samples. Both edges see the same
  // delay, and pulses shorter than three clocks never pass.
  logic       osc_level;
  logic [1:0] osc_run;
  wire        osc_change = (osc_sync[1] != osc_level) && (osc_run == 2'd3);
  wire        osc_rise   = osc_change && osc_sync[1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      osc_level <= 1'b0;
      osc_run   <= 2'd0;
    end else if (osc_sync[1] == osc_level) begin
      osc_run   <= 2'd0;
    end else if (osc_change) begin
      osc_level <= osc_sync[1];
      osc_run   <= 2'd0;
    end else begin
      osc_run   <= osc_run + 2'd1;
    end

  // ==========================================================================
  // Measurement and shift-out
  // ==========================================================================
  state_t              state;
  logic [GAP_BITS-1:0] gap;
  logic [2:0]          periods;
  logic [15:0]         count;
  logic [4:0]          bit_index;
  wire                 gap_expired = !osc_rise && (gap == GAP_LIMIT[GAP_BITS-1:0]);

  // The count saturates at 65535. The default timeout limits eight periods to
  // 8 * 4095 clocks, so saturation is reached only with TIMEOUT above 8191.
  // It is kept so that a longer timeout can never wrap into a plausible word.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state     <= IDLE;
      gap       <= '0;
      periods   <= 3'd0;
      count     <= 16'd0;
      bit_index <= 5'd0;
      sdo       <= 1'b0;
      sdo_valid <= 1'b0;
      done      <= 1'b0;
    end else if (start_rise) begin
      state     <= ARMED;
      gap       <= '0;
      periods   <= 3'd0;
      count     <= 16'd0;
      bit_index <= 5'd0;
      sdo       <= 1'b0;
      sdo_valid <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (state)
        ARMED:
          if (osc_rise) begin
            state <= COUNTING;
            gap   <= '0;
            count <= 16'd1;
          end else if (gap_expired) begin
            state <= SHIFTING;
          end else begin
            gap <= gap + 1'b1;
          end

        COUNTING:
          if (osc_rise && periods == 3'd7) begin
            state <= SHIFTING;
          end else if (gap_expired) begin
            state <= SHIFTING;
            count <= 16'd0;
          end else begin
            if (osc_rise) begin
              gap     <= '0;
              periods <= periods + 3'd1;
            end else begin
              gap <= gap + 1'b1;
            end
            if (count != 16'hffff) count <= count + 16'd1;
          end

        SHIFTING:
          if (bit_index == 5'd16) begin
            state     <= IDLE;
            sdo       <= 1'b0;
            sdo_valid <= 1'b0;
            done      <= 1'b1;
          end else begin
            sdo       <= count[15];
            sdo_valid <= 1'b1;
            count     <= {count[14:0], 1'b0};
            bit_index <= bit_index + 5'd1;
          end

        default: ;
      endcase
    end

endmodule
