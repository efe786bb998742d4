// Test-mode counter testbench

`timescale 1ns / 1ps

module osc_counter_tb;

  logic        tclk = 1'b0;
  logic        rst_n;
  logic        test_en = 1'b0;
  logic        start = 1'b0;
  logic [7:0]  window = 8'd1;
  logic        clk_out = 1'b0;
  logic [15:0] code;
  logic        ready;

  osc_counter dut (
      .tclk(tclk),
      .rst_n(rst_n),
      .test_en(test_en),
      .start(start),
      .window(window),
      .clk_out(clk_out),
      .code(code),
      .ready(ready)
  );

  int failures = 0;
  int measurements = 0;
  int aperture_measurements = 0;

  // Tester clock
  realtime tclk_period = 1000.0;
  always #(tclk_period / 2.0) tclk = ~tclk;

  // Behavioural clk_out, started on request at a chosen delay after a tclk edge
  realtime clk_out_period = 100.0;
  bit      clk_out_run = 0;
  bit      clk_out_running = 0;

  always begin
    wait (clk_out_run);
    clk_out_running = 1;
    while (clk_out_run) begin
      clk_out = 1'b1;
      #(clk_out_period / 2.0);
      clk_out = 1'b0;
      #(clk_out_period / 2.0);
    end
    clk_out_running = 0;
  end

  // Edge counts seen by the testbench
  longint clk_out_edges = 0;
  longint tclk_edges = 0;
  always @(posedge clk_out) clk_out_edges++;
  always @(posedge tclk) tclk_edges++;

  // Rising clk_out edges since the last start
  realtime clk_out_rises[$];
  always @(posedge clk_out) clk_out_rises.push_back($realtime);

  // The phase steps on a rising tclk edge and phase_meta samples it on a rising clk_out edge,
  // so a clk_out edge this close to the opening or closing tclk edge may fall either side of
  // the window in silicon. At the flow's slow corner (ss, 100 C, 1.60 V) the phase flop's
  // clock-to-output and the synchroniser flop's setup and hold each stay below 1 ns.
  localparam realtime APERTURE = 2.0;

  function automatic bit in_aperture(input realtime edge_time);
    foreach (clk_out_rises[k])
      if (clk_out_rises[k] >= edge_time - APERTURE && clk_out_rises[k] <= edge_time + APERTURE)
        return 1;
    return 0;
  endfunction

  // Watch code while ready is high
  logic        ready_last = 1'b0;
  logic [15:0] code_last = '0;
  always @(negedge tclk) begin
    if (rst_n && ready_last && ready && code !== code_last) begin
      $display("FAIL code changed from %0d to %0d while ready was high", code_last, code);
      failures++;
    end
    ready_last = ready;
    code_last  = code;
  end

  task automatic fail(input string what);
    $display("FAIL %s", what);
    failures++;
  endtask

  // Stop clk_out, then restart it at the given delay after a rising tclk edge. Return a fixed
  // number of tclk cycles after that edge, so the delay sets the phase of the next window.
  task automatic set_clk_out(input realtime period, input realtime delay);
    longint first;
    clk_out_run = 0;
    wait (!clk_out_running);
    clk_out_period = period;
    @(posedge tclk);
    first = tclk_edges;
    #(delay);
    clk_out_run = 1;
    while (tclk_edges < first + $rtoi($ceil(period / tclk_period)) + 1) @(posedge tclk);
  endtask

  task automatic stop_clk_out();
    clk_out_run = 0;
    wait (!clk_out_running);
  endtask

  // Hold start high for a few tclk cycles once raised
  int start_hold = 0;
  always @(negedge tclk)
    if (start) begin
      if (start_hold == 0) start = 1'b0;
      else start_hold--;
    end

  task automatic raise_start(input int cycles);
    @(negedge tclk);
    start = 1'b1;
    start_hold = cycles;
  endtask

  // Raise start and return the counts at the edge that opens the window
  task automatic pulse_start(output longint open_clk_out, output longint open_tclk);
    clk_out_rises.delete();
    raise_start(2);
    @(posedge tclk);
    open_clk_out = clk_out_edges;
    open_tclk = tclk_edges;
  endtask

  function automatic int ready_bound(input int cycles);
    return cycles + 8 + 4 * $rtoi($ceil(clk_out_period / tclk_period));
  endfunction

  // Run one measurement and check its code against the clk_out edges in the window. The code
  // must equal the edge count, or be within one of it when a clk_out edge lies in the aperture
  // of the opening or closing tclk edge.
  task automatic measure(input int cycles, input string label);
    longint open_clk_out, open_tclk, close_clk_out, expected;
    realtime open_time, close_time;
    int waited, limit;
    bit closed, uncertain;

    window = cycles[7:0];
    limit = ready_bound(cycles);
    pulse_start(open_clk_out, open_tclk);
    open_time = $realtime;
    close_time = open_time;
    closed = 0;
    close_clk_out = 0;
    waited = 0;

    // Take the count at the closing edge, a window after the opening one
    while (waited < limit && !(closed && ready === 1'b1)) begin
      @(posedge tclk);
      if (tclk_edges == open_tclk + cycles) begin
        close_clk_out = clk_out_edges;
        close_time = $realtime;
        closed = 1;
      end
      waited++;
      #1;
      if (tclk_edges <= open_tclk + cycles && ready !== 1'b0) begin
        fail($sformatf("%s: ready %b inside the window", label, ready));
        return;
      end
    end

    measurements++;
    expected = close_clk_out - open_clk_out;
    uncertain = in_aperture(open_time) || (closed && in_aperture(close_time));
    if (uncertain) aperture_measurements++;
    if (!(closed && ready === 1'b1)) begin
      fail($sformatf("%s: no ready within %0d tclk cycles", label, limit));
      reset_pulse(20.0);
    end else if ($isunknown(code)) begin
      fail($sformatf("%s: code %b", label, code));
    end else if (uncertain && (code > expected + 1 || code + 1 < expected)) begin
      fail($sformatf("%s: code %0d, expected %0d within one (edge in the aperture)", label, code,
                     expected));
    end else if (!uncertain && code != expected) begin
      fail($sformatf("%s: code %0d, expected exactly %0d", label, code, expected));
    end
  endtask

  // Wait some tclk cycles and check that ready and code stay as they were
  task automatic expect_idle(input int cycles, input logic ready_then, input logic [15:0] code_then,
                             input string label);
    repeat (cycles) @(posedge tclk);
    #1;
    if (ready !== ready_then || (ready_then && code !== code_then))
      fail($sformatf("%s: ready %b code %0d, expected ready %b code %0d", label, ready, code,
                     ready_then, code_then));
  endtask

  // Apply rst_n low for a while, released away from the tclk edges
  task automatic reset_pulse(input realtime length);
    rst_n = 1'b0;
    #(length);
    rst_n = 1'b1;
  endtask

  real frequencies_mhz[7] = '{2.0, 3.3, 5.0, 7.7, 10.0, 12.5, 15.0};
  int  windows[8] = '{1, 2, 3, 7, 16, 100, 255, 256};
  real tclk_periods[2] = '{1000.0, 100.0};
  int phases = 16;

  initial begin
    logic [15:0] code_then;
    longint open_clk_out, open_tclk;
    int sweep_failures;

    // Start from reset with test mode on
    test_en = 1'b1;
    #(1.0);
    rst_n = 1'b0;
    #(3.3);
    rst_n = 1'b1;
    repeat (4) @(posedge tclk);

    // Sweep tclk rate, clk_out frequency, phase and window
    foreach (tclk_periods[t]) begin
      tclk_period = tclk_periods[t];
      repeat (2) @(posedge tclk);
      foreach (frequencies_mhz[f]) begin
        sweep_failures = failures;
        for (int p = 0; p < phases; p++) begin
          foreach (windows[w]) begin
            set_clk_out(1000.0 / frequencies_mhz[f], p * (1000.0 / frequencies_mhz[f]) / phases);
            measure(windows[w], $sformatf("tclk %0.1f MHz clk_out %0.1f MHz phase %0d/%0d window %0d",
                                                1000.0 / tclk_period, frequencies_mhz[f], p, phases,
                                                windows[w]));
          end
        end
        $display("tclk %4.1f MHz clk_out %4.1f MHz: %0d phases x %0d windows, %0d failures",
                 1000.0 / tclk_period, frequencies_mhz[f], phases, 8,
                 failures - sweep_failures);
      end
    end

    // Reset in the middle of a window, then measure again
    tclk_period = 1000.0;
    set_clk_out(1000.0 / 9.1, 13.0);
    window = 8'd64;
    pulse_start(open_clk_out, open_tclk);
    repeat (30) @(posedge tclk);
    #(217.0);
    reset_pulse(40.0);
    #1;
    if (ready !== 1'b0) fail("reset in the window: ready not low after reset");
    repeat (3) @(posedge tclk);
    measure(40, "after a reset in the window");
    $display("reset in the middle of a window: done");

    // Start with test_en low: ignored
    set_clk_out(1000.0 / 4.4, 51.0);
    measure(20, "before test_en low");
    code_then = code;
    set_clk_out(1000.0 / 13.0, 7.0);
    test_en = 1'b0;
    pulse_start(open_clk_out, open_tclk);
    expect_idle(60, 1'b1, code_then, "start with test_en low");
    test_en = 1'b1;
    measure(20, "after test_en low");
    $display("start with test_en low: done");

    // Start during a measurement: ignored, and the first window stands
    set_clk_out(1000.0 / 6.1, 29.0);
    fork
      measure(50, "start during a measurement");
      begin
        repeat (20) @(posedge tclk);
        raise_start(3);
      end
    join
    code_then = code;
    expect_idle(80, 1'b1, code_then, "after a start during a measurement");
    $display("start during a measurement: done");

    // No clk_out: ready stays low until rst_n, then a measurement is right
    stop_clk_out();
    window = 8'd10;
    pulse_start(open_clk_out, open_tclk);
    expect_idle(100, 1'b0, '0, "clk_out stopped");
    #(311.0);
    reset_pulse(25.0);
    set_clk_out(1000.0 / 11.0, 3.0);
    measure(10, "after clk_out stopped");
    $display("clk_out stopped: done");

    $display("measurements = %0d", measurements);
    $display("aperture_measurements = %0d", aperture_measurements);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(500_000_000.0);
    $display("FAIL testbench timed out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
