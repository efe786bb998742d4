// Cold-start model testbench

`timescale 1ns / 1ps

module coldstart_tb;

  localparam real VALID_PG_V = 1.50;
  localparam real LIMIT = 300e-6;
  localparam real SETTLE_STEP = 20e-6;
  localparam real SETTLE_LIMIT = 2000e-6;
  localparam real SETTLED_V = 0.5e-3;

  coldstart_model model ();

  real limit;
  real charge_start;

  // With the output held, report the pump current over the last fifth of the record
  initial begin
    if ($test$plusargs("hold_v=")) begin
      #1;
      #((model.t_step + 0.75 * LIMIT) * 1e9);
      charge_start = model.delivered;
      #(0.2 * LIMIT * 1e9);
      $display("model_iout_ua = %.4f", (model.delivered - charge_start) / (0.2 * LIMIT) * 1e6);
      $finish;
    end
  end

  // With pg ignored and the load at the equation's current, run until vout has settled and
  // report the middle diode's drop at the end of its window beside both outputs
  real settled_before;
  initial begin
    if ($test$plusargs("settle")) begin
      #1;
      #(model.t_step * 1e9);
      settled_before = -1.0;
      repeat ($rtoi(SETTLE_LIMIT / SETTLE_STEP)) begin
        #(SETTLE_STEP * 1e9);
        if (model.vout - settled_before < SETTLED_V && settled_before - model.vout < SETTLED_V) begin
          $display("model_settle_us = %.1f", ($realtime * 1e-9 - model.t_step) * 1e6);
          $display("model_vt_settled_v = %.4f", model.middle_drop);
          $display("model_vout_settled_v = %.4f", model.vout);
          $display("model_vout_equation_settled_v = %.4f",
                   model.output_equation(model.settle_current, model.middle_drop));
          $finish;
        end
        settled_before = model.vout;
      end
      $display("# model: vout still moving after %.0f us (%.4f V)", SETTLE_LIMIT * 1e6, model.vout);
      $finish;
    end
  end

  // Report the first pg edge with vout valid
  always @(posedge model.pg) if (!model.hold) begin
    if (model.vout >= VALID_PG_V) begin
      $display("model_t_pg_us = %.4f", ($realtime * 1e-9 - model.t_step) * 1e6);
      $display("model_vout_at_pg_v = %.4f", model.vout);
      $display("model_vin_v = %.4f", model.vin);
      $finish;
    end
    $display("# model: pg rose with vout at %.4f V", model.vout);
  end

  // Give up after the cold-start limit
  initial begin
    if ($test$plusargs("settle")) limit = SETTLE_LIMIT * 2;
    else limit = LIMIT;
    if ($value$plusargs("limit_us=%f", limit)) limit = limit * 1e-6;
    #1;
    $display("model_vout_equation_v = %.4f",
             model.output_equation(model.iload + model.detector_current(model.vth_rise), model.vt));
    #((model.t_step + limit) * 1e9);
    $display("# model: no pg within %.0f us; vout reached %.4f V", limit * 1e6, model.vout_peak);
    $display("model_vout_peak_v = %.4f", model.vout_peak);
    $finish;
  end

endmodule
