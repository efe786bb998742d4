// Test-mode oscillator counter

`timescale 1ns / 1ps

module osc_counter #(
    parameter int WIDTH = 16
) (
    input  logic             tclk,
    input  logic             rst_n,
    input  logic             test_en,
    input  logic             start,
    input  logic [7:0]       window,
    input  logic             clk_out,
    output logic [WIDTH-1:0] code,
    output logic             ready
);

  typedef enum logic [1:0] {
    IDLE,
    OPEN,
    DRAIN
  } state_t;

  state_t           state;
  logic             start_last;
  logic [7:0]       remaining;
  logic             gate;
  logic             seen_busy;

  logic             gate_meta;
  logic             gate_sync;
  logic             gate_last;
  logic [WIDTH-1:0] count;

  logic             busy_meta;
  logic             busy_sync;

  // Window in tclk cycles: gate is high for exactly window cycles, 0 meaning 256
  always_ff @(posedge tclk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      start_last <= 1'b0;
      remaining  <= '0;
      gate       <= 1'b0;
      seen_busy  <= 1'b0;
      code       <= '0;
      ready      <= 1'b0;
    end else begin
      start_last <= start;

      // A start is taken only between measurements
      if (state == IDLE && start && !start_last && test_en) begin
        state     <= OPEN;
        remaining <= window - 8'd1;
        gate      <= 1'b1;
        seen_busy <= 1'b0;
        ready     <= 1'b0;
      end else begin
        if (busy_sync) seen_busy <= 1'b1;

        case (state)
          OPEN: begin
            if (remaining == 8'd0) begin
              gate  <= 1'b0;
              state <= DRAIN;
            end else begin
              remaining <= remaining - 8'd1;
            end
          end

          // Capture once the clk_out side has seen the gate close. The count then
          // stopped at least one tclk cycle earlier, so every bit is settled.
          DRAIN: begin
            if (seen_busy && !busy_sync) begin
              code  <= count;
              ready <= 1'b1;
              state <= IDLE;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // Gate into the clk_out domain. A gate edge that lands in gate_meta's aperture can be
  // taken one clk_out edge late, at the opening as at the close, so the code may miss
  // or gain one count against the edges inside the tclk window.
  always_ff @(posedge clk_out or negedge rst_n) begin
    if (!rst_n) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
      gate_last <= 1'b0;
      count     <= '0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      gate_last <= gate_sync;

      // Restart on the synchronised opening, and stop at all ones rather than wrap
      if (gate_sync && !gate_last) count <= {{(WIDTH - 1) {1'b0}}, 1'b1};
      else if (gate_sync && count != {WIDTH{1'b1}}) count <= count + 1'b1;
    end
  end

  // Busy back into the tclk domain. The count is frozen and taken whole, so a late busy
  // edge here only delays ready by one tclk cycle and costs no count.
  always_ff @(posedge tclk or negedge rst_n) begin
    if (!rst_n) begin
      busy_meta <= 1'b0;
      busy_sync <= 1'b0;
    end else begin
      busy_meta <= gate_last;
      busy_sync <= busy_meta;
    end
  end

endmodule
