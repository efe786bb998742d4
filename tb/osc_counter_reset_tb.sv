// Test-mode counter reset test

`timescale 1ns / 1ps

module osc_counter_reset_tb;

  logic        rst_n;
  logic        test_en = 1'b1;
  logic        start = 1'b0;
  logic [7:0]  window = 8'd5;

  // One counter with both clocks stopped, one with both running
  logic        tclk_stopped = 1'b0;
  logic        clk_out_stopped = 1'b0;
  logic [15:0] code_stopped;
  logic        ready_stopped;

  logic        tclk_running = 1'b0;
  logic        clk_out_running = 1'b0;
  logic [15:0] code_running;
  logic        ready_running;

  osc_counter stopped (
      .tclk(tclk_stopped),
      .rst_n(rst_n),
      .test_en(test_en),
      .start(start),
      .window(window),
      .clk_out(clk_out_stopped),
      .code(code_stopped),
      .ready(ready_stopped)
  );

  osc_counter running (
      .tclk(tclk_running),
      .rst_n(rst_n),
      .test_en(test_en),
      .start(start),
      .window(window),
      .clk_out(clk_out_running),
      .code(code_running),
      .ready(ready_running)
  );

  always #50.0 tclk_running = ~tclk_running;
  always #33.3 clk_out_running = ~clk_out_running;

  function automatic int unknown_bits(input logic [16:0] value);
    int n = 0;
    for (int i = 0; i < 17; i++) if (value[i] === 1'bx || value[i] === 1'bz) n++;
    return n;
  endfunction

  initial begin
    int during, after_stopped, after_running, total;

    // Show the unknown start
    #1;
    $display("before reset: stopped %0d, running %0d unknown output bits",
             unknown_bits({ready_stopped, code_stopped}), unknown_bits({ready_running, code_running}));

    // Assert rst_n with the registers still unknown, away from the clock edges
    #(412.0);
    rst_n = 1'b0;
    #(230.0);
    during = unknown_bits({ready_stopped, code_stopped});
    $display("reset held, clocks stopped: %0d unknown output bits", during);

    // Release and let the running counter take 20 tclk cycles
    rst_n = 1'b1;
    #(2000.0);
    after_stopped = unknown_bits({ready_stopped, code_stopped});
    after_running = unknown_bits({ready_running, code_running});
    $display("after reset, clocks stopped: %0d unknown output bits", after_stopped);
    $display("after reset, clocks running: %0d unknown output bits", after_running);

    total = during + after_stopped + after_running;
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
