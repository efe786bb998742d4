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
  logic [1:0]       phase;

  logic [1:0]       phase_meta;
  logic [1:0]       phase_sync;
  logic [1:0]       phase_seen;
  logic [WIDTH-1:0] count;

  logic [1:0]       echo_meta;
  logic [1:0]       echo_sync;

  // The window is a Gray phase (00, 01, 11, 10) that steps once as it opens and once as it
  // closes, so the gate is the parity of the phase. The clk_out side echoes the phase it has
  // seen, and the closed phase coming back means the count has stopped. A level that the
  // clk_out side must catch high would be lost in a window shorter than one clk_out period.
  always_ff @(posedge tclk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      start_last <= 1'b0;
      remaining  <= '0;
      phase      <= 2'b00;
      code       <= '0;
      ready      <= 1'b0;
    end else begin
      start_last <= start;

      case (state)
        // Take a start only between measurements; window 0 gives 256 cycles
        IDLE: begin
          if (start && !start_last && test_en) begin
            state     <= OPEN;
            remaining <= window - 8'd1;
            phase[0]  <= ~phase[0];
            ready     <= 1'b0;
          end
        end

        // Close after exactly window cycles
        OPEN: begin
          if (remaining == 8'd0) begin
            phase[1] <= ~phase[1];
            state    <= DRAIN;
          end else begin
            remaining <= remaining - 8'd1;
          end
        end

        // Take the count once the clk_out side has seen the window close. The count then
        // stopped at least one tclk cycle earlier, so every bit is settled.
        DRAIN: begin
          if (echo_sync == phase) begin
            code  <= count;
            ready <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Phase into the clk_out domain. A phase step that lands in phase_meta's aperture can be
  // taken one clk_out edge late, at the opening as at the close, so the code may miss or
  // gain one count against the edges inside the tclk window.
  always_ff @(posedge clk_out or negedge rst_n) begin
    if (!rst_n) begin
      phase_meta <= 2'b00;
      phase_sync <= 2'b00;
      phase_seen <= 2'b00;
      count      <= '0;
    end else begin
      phase_meta <= phase;
      phase_sync <= phase_meta;
      phase_seen <= phase_sync;

      // Restart on the opening and stop at all ones rather than wrap. A window that opened
      // and closed between two clk_out edges held no edge, so it counts zero.
      if (phase_sync != phase_seen) begin
        if (^phase_sync) count <= {{(WIDTH - 1) {1'b0}}, 1'b1};
        else if (!(^phase_seen)) count <= '0;
      end else if (^phase_sync && count != {WIDTH{1'b1}}) begin
        count <= count + 1'b1;
      end
    end
  end

  // Echo back into the tclk domain. Both bits change together only after a skipped window,
  // and a torn sample then reads as an open phase, which never equals the closed phase
  // that DRAIN waits for.
  always_ff @(posedge tclk or negedge rst_n) begin
    if (!rst_n) begin
      echo_meta <= 2'b00;
      echo_sync <= 2'b00;
    end else begin
      echo_meta <= phase_seen;
      echo_sync <= echo_meta;
    end
  end

endmodule
