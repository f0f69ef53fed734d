`timescale 1ns / 1fs

// The search at model level, for records too long for the transistors. balance_search
// runs on the model at 100 MHz; after each search the final balance is read from the
// model's comparator input at the strobe's beat phase and a known sensor step, as the
// transistor search bench reads it. In sweep mode it runs the sensor cases of one
// corner and range; in noise mode it runs many sensor values, each with its own
// comparator offset and with noise on every decision.
module search_record;
  localparam real DRIVE_PERIOD_NS = 10.0;
  localparam real LO_PERIOD_NS = 1e3 / 105.0;
  localparam real BEAT_NS = 200.0;
  localparam int STROBE_DELAY = 9;
  localparam int DONE_TIMEOUT_CYCLES = 600;

  logic drv_clk = 0, lo_clk = 0;
  logic rst_n = 0, start = 0;
  logic sensor_range = 0;
  logic [5:0] t;
  logic round, strobe, done, at_limit, comp;

  balance_search search (
      .clk(drv_clk), .rst_n, .start, .lo_clk, .comp, .strobe_delay(5'(STROBE_DELAY)),
      .t, .round, .strobe, .done, .at_limit);

  bilharm_model model (.drv_clk, .lo_clk, .t, .round, .range(sensor_range), .strobe, .comp);

  // A second model at a code the bench sets finds balance points. Its clocks stop
  // while it is not used, because each model evaluates every harmonic at every edge.
  logic [5:0] probe_code = 0;
  logic probe_round = 0, probe_strobe = 0, probe_on = 0;
  wire probe_comp;
  bilharm_model probe (.drv_clk(drv_clk & probe_on), .lo_clk(lo_clk & probe_on), .t(probe_code),
                       .round(probe_round), .range(sensor_range), .strobe(probe_strobe), .comp(probe_comp));

  // clocks from absolute edge times, so that no rounding accumulates
  real lo_delay_ns = 0.1;

  initial begin
    int k;
    k = 0;
    forever begin
      #(k * DRIVE_PERIOD_NS / 2 - $realtime);
      drv_clk = (k % 2 == 0);
      k++;
    end
  end

  initial begin
    int k;
    k = 0;
    #0;
    forever begin
      #(lo_delay_ns + k * LO_PERIOD_NS / 2 - $realtime);
      lo_clk = (k % 2 == 0);
      k++;
    end
  end

  realtime last_strobe = -1.0;
  always @(posedge strobe) last_strobe = $realtime;

  real air_ff, full_ff, span_ff, step_ff, probe_step_ff;
  string corner;

  // comparator input of a model at the strobe's beat phase, two beats on
  task automatic settled(input bit use_probe, output real value);
    realtime at;
    at = last_strobe + BEAT_NS * $ceil(($realtime - last_strobe) / BEAT_NS + 2.0);
    #(at - $realtime);
    #0.001;
    value = use_probe ? probe.comp_in : model.comp_in;
  endtask

  // sensor value that balances the probe at a code, from two settled points,
  // since the comparator input is linear in the sensor near balance
  task automatic balance_point(input int code, input bit half, input real guess_ff, output real balance_ff);
    real first, second, sensor;
    probe_code = 6'(code);
    probe_round = half;
    probe_on = 1;
    sensor = guess_ff;
    repeat (2) begin
      model.sensor_ff = sensor;
      probe.sensor_ff = sensor;
      settled(1, first);
      model.sensor_ff = sensor + probe_step_ff;
      probe.sensor_ff = sensor + probe_step_ff;
      settled(1, second);
      if (second == first) $fatal(1, "search_record: no slope at code %0d", code);
      sensor = sensor - first * probe_step_ff / (second - first);
    end
    balance_ff = sensor;
    probe_on = 0;
  endtask

  // one search from a fresh start; residual is the sensor minus the final balance point
  task automatic search_once(input real sensor_ff, output int code, output bit rounded, output bit finished,
                             output bit limit, output real residual_ff, output real slope_v_per_ff);
    real first, second;
    int cycles;
    model.sensor_ff = sensor_ff;
    probe.sensor_ff = sensor_ff;
    start = 0;
    repeat (8) @(posedge drv_clk);
    start = 1;
    cycles = 0;
    while (done !== 1'b1 && cycles < DONE_TIMEOUT_CYCLES) begin
      @(posedge drv_clk);
      cycles++;
    end
    finished = (done === 1'b1);
    code = t;
    rounded = round;
    limit = at_limit;
    residual_ff = 0.0;
    slope_v_per_ff = 0.0;
    if (!finished || last_strobe < 0) return;

    // the final code holds while start stays high
    settled(0, first);
    model.sensor_ff = sensor_ff + probe_step_ff;
    settled(0, second);
    model.sensor_ff = sensor_ff;
    slope_v_per_ff = (second - first) / probe_step_ff;
    residual_ff = first / slope_v_per_ff;
  endtask

  int log;

  task automatic report(input string name, input real sensor_ff, input int code, input bit rounded,
                        input bit finished, input bit limit, input real residual_ff, input bit pass);
    $fdisplay(log, "record %s %0d %s %.4f %0d %0d %0d %0d %.4f %.3f %s", corner, sensor_range, name, sensor_ff,
              code, rounded, finished, limit, residual_ff, 100.0 * residual_ff / span_ff, pass ? "pass" : "FAIL");
  endtask

  // air, full scale, 10 % beyond each end, both ends of the bank, and 0.1 step either
  // side of the boundaries at the major carries
  task automatic sweep();
    int code, carries[3];
    bit rounded, finished, limit, pass;
    real residual, slope, boundary, sensor, bottom, top, beyond[4];
    string name, beyond_names[4];

    search_once(air_ff, code, rounded, finished, limit, residual, slope);
    pass = finished && !limit && rounded && $abs(100.0 * residual / span_ff) <= 4.0;
    report("air", air_ff, code, rounded, finished, limit, residual, pass);

    search_once(full_ff, code, rounded, finished, limit, residual, slope);
    pass = finished && !limit && rounded && $abs(100.0 * residual / span_ff) <= 4.0;
    report("full", full_ff, code, rounded, finished, limit, residual, pass);

    // 10 % beyond each end of the range, which the bank reaches, and two steps beyond the bank's own ends
    beyond_names = '{"below_air", "above_full", "below_bank", "above_bank"};
    // the bank's ends: below code 0's base level and above code 63 with round, at_limit must rise
    balance_point(0, 0, air_ff, bottom);
    balance_point(63, 1, full_ff, top);
    beyond = '{air_ff - 0.1 * span_ff, full_ff + 0.1 * span_ff, bottom - 2.0 * step_ff, top + 2.0 * step_ff};
    foreach (beyond[i]) begin
      sensor = beyond[i];
      search_once(sensor, code, rounded, finished, limit, residual, slope);
      if (sensor < bottom) pass = finished && limit && code == 0;
      else if (sensor > top) pass = finished && limit && code == 63;
      else pass = finished && !limit && rounded && $abs(100.0 * residual / span_ff) <= 4.0;
      report(beyond_names[i], sensor, code, rounded, finished, limit, residual, pass);
    end

    // the boundary between final codes k - 1 and k is code k's balance point with round low
    carries = '{16, 32, 48};
    foreach (carries[i]) begin
      balance_point(carries[i], 0, air_ff + carries[i] * span_ff / 56.0, boundary);
      for (int j = 0; j < 2; j++) begin
        sensor = boundary + (j == 0 ? -0.1 : 0.1) * step_ff;
        search_once(sensor, code, rounded, finished, limit, residual, slope);
        pass = finished && !limit && code == carries[i] - (j == 0 ? 1 : 0)
               && $abs(100.0 * residual / span_ff) <= 4.0;
        $sformat(name, "carry_%0d_%s", carries[i], j == 0 ? "below" : "above");
        report(name, sensor, code, rounded, finished, limit, residual, pass);
      end
    end
  endtask

  // sensor values spread evenly from air to full scale, each search with its own offset
  task automatic noise_run(input int count, input real offset_sigma_ff, input real noise_ff, input int seed);
    int code;
    bit rounded, finished, limit, pass;
    real residual, slope, sensor, offset_ff;
    string name;
    // offsets and decision noise share the model's generator
    model.random_state = seed == 0 ? 1 : seed;

    // decision slope at mid code, to refer the offset and noise to the comparator's input
    search_once(0.5 * (air_ff + full_ff), code, rounded, finished, limit, residual, slope);
    if (!finished || slope <= 0.0) $fatal(1, "search_record: no slope from the first search");
    model.noise_v = noise_ff * slope;

    for (int i = 0; i < count; i++) begin
      sensor = air_ff + (i + 0.5) * span_ff / count;
      offset_ff = offset_sigma_ff * model.gaussian();
      model.offset_v = offset_ff * slope;
      search_once(sensor, code, rounded, finished, limit, residual, slope);
      pass = finished && !limit && $abs(100.0 * residual / span_ff) <= 4.0;
      $sformat(name, "value_%0d_offset_%.2f", i, offset_ff);
      report(name, sensor, code, rounded, finished, limit, residual, pass);
    end
    model.offset_v = 0.0;
    model.noise_v = 0.0;
  endtask

  initial begin
    string params, mode, output_path;
    int range_arg, count, seed;
    real offset_sigma_ff, noise_ff;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "search_record: no +params");
    if (!$value$plusargs("range=%d", range_arg)) $fatal(1, "search_record: no +range");
    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "search_record: no +corner");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "search_record: no +mode");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "search_record: no +output");
    sensor_range = range_arg[0];
    model.load(params);
    probe.load(params);
    log = $fopen(output_path, "w");
    if (log == 0) $fatal(1, "search_record: cannot write %s", output_path);

    // the sensor bench model: air (eps 1) and full scale (eps 80)
    air_ff = sensor_range ? 77.97 + 2.025 : 29.37 + 0.633;
    full_ff = sensor_range ? 77.97 + 80 * 2.025 : 29.37 + 80 * 0.633;
    span_ff = full_ff - air_ff;
    probe_step_ff = sensor_range ? 2.0 : 1.0;

    rst_n = 0;
    repeat (4) @(posedge drv_clk);
    rst_n = 1;

    // a first search gives the strobe's beat phase, then the step at mid code
    begin
      real low, high, residual, slope;
      int code;
      bit rounded, finished, limit;
      search_once(0.5 * (air_ff + full_ff), code, rounded, finished, limit, residual, slope);
      if (!finished) $fatal(1, "search_record: the first search did not finish");
      balance_point(31, 0, 0.5 * (air_ff + full_ff), low);
      balance_point(33, 0, 0.5 * (air_ff + full_ff), high);
      step_ff = 0.5 * (high - low);
    end

    if (mode == "sweep") sweep();
    else if (mode == "noise") begin
      if (!$value$plusargs("count=%d", count)) $fatal(1, "search_record: no +count");
      if (!$value$plusargs("offset_sigma_ff=%f", offset_sigma_ff)) $fatal(1, "search_record: no +offset_sigma_ff");
      if (!$value$plusargs("noise_ff=%f", noise_ff)) $fatal(1, "search_record: no +noise_ff");
      if (!$value$plusargs("seed=%d", seed)) $fatal(1, "search_record: no +seed");
      noise_run(count, offset_sigma_ff, noise_ff, seed);
    end else $fatal(1, "search_record: mode %s is neither sweep nor noise", mode);
    $fclose(log);
    $finish;
  end
endmodule
