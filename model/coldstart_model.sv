// siccoldstart cold-start model

`timescale 1ns / 1ps

module coldstart_model;

  localparam int MAX_STAGES = 64;
  localparam int MAX_POINTS = 256;
  localparam int SCALARS = 20;

  // Block parameters, read from the file named by +params=
  real vdd, temp, iload;
  real r_source, t_step, t_rise;
  real ring_start, ring_restart;
  real c_stage, c_parasitic, c_phase, v_phi_ratio, t_nonoverlap, vt;
  real c_store;
  real vth_rise, vth_fall, pg_delay_rise, pg_delay_fall;
  int stages;

  // Tables of the ring frequency, the detector current and the diode current, and the
  // ring's frequency after its cold start over its settled frequency (optional)
  localparam int RING = 0;
  localparam int DETECTOR = 1;
  localparam int DIODE = 2;
  localparam int BOOST = 3;
  real table_x[0:3][0:MAX_POINTS - 1];
  real table_y[0:3][0:MAX_POINTS - 1];
  int points[0:3];
  real diode_time[0:MAX_POINTS - 1];

  // Circuit state
  real vteg, vin, vout, v_ph1, v_ph2, i_in;
  real node[0:MAX_STAGES];
  real vout_peak;
  logic pg, pg_seen;
  real delivered;
  real hold_v;
  logic hold;
  logic settle;
  real settle_current;
  real middle_drop;
  int trace;
  string trace_path;

  // Read the parameter file
  task automatic load_parameters;
    string path;
    string key;
    int fd, count, status, curve, known;
    real value, x, y;
    if (!$value$plusargs("params=%s", path)) begin
      $display("model: no +params=FILE given");
      $fatal(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("model: cannot open %s", path);
      $fatal(1);
    end
    stages = 0;
    for (int k = 0; k < 4; k++) points[k] = 0;
    known = 0;
    vdd = -1;
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%s", key);
      if (status != 1) break;
      if (key == "ring_hz" || key == "detector_amp" || key == "diode_amp" || key == "ring_boost") begin
        status = $fscanf(fd, "%d", count);
        if (status != 1 || count < 2 || count > MAX_POINTS) begin
          $display("model: curve %s has a bad length", key);
          $fatal(1);
        end
        for (int k = 0; k < count; k++) begin
          status = $fscanf(fd, "%f %f", x, y);
          if (status != 2) begin
            $display("model: curve %s ends early", key);
            $fatal(1);
          end
          curve = key == "ring_hz" ? RING : key == "detector_amp" ? DETECTOR
                  : key == "diode_amp" ? DIODE : BOOST;
          table_x[curve][k] = x;
          table_y[curve][k] = y;
        end
        points[curve] = count;
      end else begin
        status = $fscanf(fd, "%f", value);
        if (status != 1) begin
          $display("model: %s has no value", key);
          $fatal(1);
        end
        known++;
        if (key == "vdd") vdd = value;
        else if (key == "temp") temp = value;
        else if (key == "iload") iload = value;
        else if (key == "r_source") r_source = value;
        else if (key == "t_step") t_step = value;
        else if (key == "t_rise") t_rise = value;
        else if (key == "ring_start") ring_start = value;
        else if (key == "ring_restart") ring_restart = value;
        else if (key == "stages") stages = $rtoi(value);
        else if (key == "c_stage") c_stage = value;
        else if (key == "c_parasitic") c_parasitic = value;
        else if (key == "c_phase") c_phase = value;
        else if (key == "v_phi_ratio") v_phi_ratio = value;
        else if (key == "t_nonoverlap") t_nonoverlap = value;
        else if (key == "vt") vt = value;
        else if (key == "c_store") c_store = value;
        else if (key == "vth_rise") vth_rise = value;
        else if (key == "vth_fall") vth_fall = value;
        else if (key == "pg_delay_rise") pg_delay_rise = value;
        else if (key == "pg_delay_fall") pg_delay_fall = value;
        else begin
          $display("model: unknown parameter %s", key);
          $fatal(1);
        end
      end
    end
    $fclose(fd);
    if (known != SCALARS || vdd <= 0 || stages < 2 || stages > MAX_STAGES || points[RING] < 2 || points[DETECTOR] < 2
        || points[DIODE] < 2 || c_stage <= 0 || c_store <= 0 || vth_fall >= vth_rise) begin
      $display("model: parameter file %s is incomplete", path);
      $fatal(1);
    end
  endtask

  // Interpolate a curve, held at its ends
  function automatic real lookup(input int curve, input real x);
    int n;
    n = points[curve];
    if (x <= table_x[curve][0]) return table_y[curve][0];
    if (x >= table_x[curve][n - 1]) return table_y[curve][n - 1];
    for (int k = 0; k < n - 1; k++)
      if (x <= table_x[curve][k + 1])
        return table_y[curve][k] + (table_y[curve][k + 1] - table_y[curve][k])
               * (x - table_x[curve][k]) / (table_x[curve][k + 1] - table_x[curve][k]);
    return table_y[curve][n - 1];
  endfunction

  // Diode law: time to discharge one farad from a drop down to the curve's top
  // drop, taken as exponential between points so that the integral is exact there.
  function automatic real segment_slope(input int k);
    return (table_x[DIODE][k + 1] - table_x[DIODE][k]) / $ln(table_y[DIODE][k + 1] / table_y[DIODE][k]);
  endfunction

  task automatic prepare_diode;
    for (int k = 0; k < points[DIODE] - 1; k++)
      if (!(table_y[DIODE][k] > 0) || !(table_y[DIODE][k + 1] > table_y[DIODE][k])) begin
        $display("model: diode current must rise with the drop (point %0d)", k);
        $fatal(1);
      end
    diode_time[points[DIODE] - 1] = 0.0;
    for (int k = points[DIODE] - 2; k >= 0; k--)
      diode_time[k] = diode_time[k + 1]
          + segment_slope(k) * (1.0 / table_y[DIODE][k] - 1.0 / table_y[DIODE][k + 1]);
  endtask

  function automatic real discharge_time(input real drop);
    real slope;
    if (drop <= table_x[DIODE][0]) return diode_time[0];
    if (drop >= table_x[DIODE][points[DIODE] - 1]) return 0.0;
    for (int k = 0; k < points[DIODE] - 1; k++)
      if (drop <= table_x[DIODE][k + 1]) begin
        slope = segment_slope(k);
        return diode_time[k + 1] + slope * (1.0 / (table_y[DIODE][k] * $exp((drop - table_x[DIODE][k]) / slope))
                                            - 1.0 / table_y[DIODE][k + 1]);
      end
    return 0.0;
  endfunction

  function automatic real drop_after(input real time_per_farad);
    real slope;
    if (time_per_farad >= diode_time[0]) return table_x[DIODE][0];
    for (int k = 0; k < points[DIODE] - 1; k++)
      if (time_per_farad >= diode_time[k + 1]) begin
        slope = segment_slope(k);
        return table_x[DIODE][k] - slope * $ln(table_y[DIODE][k]
                                        * ((time_per_farad - diode_time[k + 1]) / slope
                                           + 1.0 / table_y[DIODE][k + 1]));
      end
    return table_x[DIODE][points[DIODE] - 1];
  endfunction

  // Charge one diode passes in a window, between capacitances ca and cb
  function automatic real transfer(input real va, input real vb, input real ca, input real cb,
                                   input real window);
    real c_eff, drop, drop_end;
    drop = va - vb;
    if (drop <= table_x[DIODE][0]) return 0.0;
    c_eff = ca * cb / (ca + cb);
    if (ca <= 0) c_eff = cb;
    if (cb <= 0) c_eff = ca;
    drop_end = drop_after(discharge_time(drop) + window / c_eff);
    return c_eff * (drop - drop_end);
  endfunction

  // Input source: a step behind the source resistance
  function automatic real source_voltage(input real t);
    if (t <= t_step) return 0.0;
    if (t >= t_step + t_rise) return vdd;
    return vdd * (t - t_step) / t_rise;
  endfunction

  function automatic real ring_frequency(input real v);
    return lookup(RING, v);
  endfunction

  // The ring's bias overshoots after a cold start and settles over microseconds; the
  // factor is a function of the time since the ring started, and 1 without a table
  function automatic real ring_boost(input real since);
    return points[BOOST] >= 2 ? lookup(BOOST, since) : 1.0;
  endfunction

  function automatic real load_current(input real v);
    real above;
    above = v > 0 ? v : 0;
    return iload * (1.0 - $exp(-above / 0.05));
  endfunction

  function automatic real detector_current(input real v);
    return v > 0 ? lookup(DETECTOR, v) : 0.0;
  endfunction

  // Middle diode, odd as in the block run that gives vt
  function automatic int middle_stage;
    return (stages / 2) % 2 ? stages / 2 : stages / 2 - 1;
  endfunction

  // One step of the chain: phase edges, then every diode over its window
  task automatic chain_step(input real ph1_new, input real ph2_new, input real window,
                            input real span);
    real c_node, share, q, drawn;
    c_node = c_stage + c_parasitic;
    share = c_stage / c_node;
    drawn = c_phase * ((ph1_new > v_ph1 ? ph1_new - v_ph1 : 0)
                       + (ph2_new > v_ph2 ? ph2_new - v_ph2 : 0));

    // Couple the phase edges onto the stage nodes
    for (int k = 1; k <= stages; k++)
      node[k] += share * ((k % 2) ? ph1_new - v_ph1 : ph2_new - v_ph2);
    v_ph1 = ph1_new;
    v_ph2 = ph2_new;

    // Transfer through the diodes, the input one from the stiff source
    node[0] = vin;
    q = transfer(vin, node[1], 0, c_node, window);
    node[1] += q / c_node;
    drawn += q;
    for (int k = 1; k < stages; k++) begin
      q = transfer(node[k], node[k + 1], c_node, c_node, window);
      node[k] -= q / c_node;
      node[k + 1] += q / c_node;
      if (((k % 2) && v_ph1 > 0) || (!(k % 2) && v_ph2 > 0)) begin
        drawn += q;
        if (k == middle_stage()) middle_drop = node[k] - node[k + 1];
      end
    end
    q = transfer(node[stages], vout, c_node, c_store, window);
    node[stages] -= q / c_node;
    vout += q / c_store;
    delivered += q;
    if (((stages % 2) && v_ph1 > 0) || (!(stages % 2) && v_ph2 > 0)) drawn += q;

    // Drain the storage by the load and the detector
    if (settle) vout -= settle_current * span / c_store;
    else vout -= (load_current(vout) + detector_current(vout)) * span / c_store;
    i_in = drawn / span;
  endtask

  // Detector: hysteresis on vout, each edge after its own delay
  task automatic detect;
    if (hold || settle) return;
    if (!pg_seen && vout >= vth_rise) begin
      pg_seen = 1;
      pg <= #(pg_delay_rise * 1e9) 1'b1;
    end else if (pg_seen && vout <= vth_fall) begin
      pg_seen = 0;
      pg <= #(pg_delay_fall * 1e9) 1'b0;
    end
  endtask

  // Output equation of the sizing method at the input, for a pump current and diode drop
  function automatic real output_equation(input real iout, input real drop);
    real c_node, f;
    c_node = c_stage + c_parasitic;
    f = ring_frequency(vdd);
    return vdd + stages * (v_phi_ratio * vdd * c_stage / c_node - drop) - drop
           - stages * iout / (f * c_node);
  endfunction

  // Cold start: empty nodes, source stepped, ring started after its delay
  real half, window, now, t_run, t_cold;
  initial begin
    load_parameters;
    prepare_diode;
    hold = $value$plusargs("hold_v=%f", hold_v);
    settle = $test$plusargs("settle");
    settle_current = iload + detector_current(vth_rise);
    middle_drop = 0.0;
    trace = 0;
    if ($value$plusargs("trace=%s", trace_path)) trace = $fopen(trace_path, "w");
    for (int k = 0; k <= stages; k++) node[k] = 0.0;
    vout = 0.0;
    vout_peak = 0.0;
    v_ph1 = 0.0;
    v_ph2 = 0.0;
    i_in = 0.0;
    delivered = 0.0;
    pg = 0;
    pg_seen = 0;
    t_run = t_step + ring_start;
    t_cold = t_run;
    forever begin
      now = $realtime * 1e-9;
      vteg = source_voltage(now);
      vin = vteg - r_source * i_in;

      // Ring stopped or not started: the chain conducts with its phases low
      if (now < t_run || pg) begin
        half = 20e-9;
        chain_step(0.0, 0.0, half, half);
      end else begin
        half = 0.5 / (ring_frequency(vin) * ring_boost(now - t_cold));
        window = half > t_nonoverlap ? half - t_nonoverlap : 0.0;
        if (v_ph1 > 0)
          chain_step(0.0, v_phi_ratio * vin, window, half);
        else
          chain_step(v_phi_ratio * vin, 0.0, window, half);
      end
      if (hold) vout = hold_v;
      if (trace != 0)
        $fdisplay(trace, "%g %g %g %g %g %g %g", now, vin, vout, node[1], node[stages / 2],
                  node[stages], pg);
      if (vout > vout_peak) vout_peak = vout;
      detect;
      #(half * 1e9);
    end
  end

  // Restart after a falling pg
  always @(negedge pg) t_run = $realtime * 1e-9 + ring_restart;

endmodule
