`timescale 1ns / 1fs

// Runs the model at a fixed code through a schedule of sensor values and writes
// if_diff and comp_in after every update.
module tb_model;
  reg drv_clk = 0, lo_clk = 0, strobe = 0;
  reg [5:0] t = 0;
  reg round = 0, range = 0;
  wire comp;

  bilharm_model dut (.drv_clk, .lo_clk, .t, .round, .range, .strobe, .comp);

  real drive_period_ns, lo_period_ns, lo_delay_ns, stop_ns;
  int code, rounding, sensor_range, trace;
  string schedule_path, trace_path;

  // clocks from absolute edge times, so that no rounding accumulates
  initial begin
    int k;
    k = 0;
    #0;
    forever begin
      #(k * drive_period_ns / 2 - $realtime);
      drv_clk = (k % 2 == 0);
      k++;
    end
  end

  initial begin
    int k;
    k = 0;
    #0;
    forever begin
      #(lo_delay_ns + k * lo_period_ns / 2 - $realtime);
      lo_clk = (k % 2 == 0);
      k++;
    end
  end

  always @(dut.updated) if (trace != 0) $fdisplay(trace, "%.6f %.9e %.9e", $realtime, dut.if_diff, dut.comp_in);

  initial begin
    int schedule, status;
    real at_ns, sensor_ff, sensor_us, debye_ff, debye_tau_ps;
    string line;
    trace = 0;
    if (!$value$plusargs("drive_period_ns=%f", drive_period_ns)) $fatal(1, "tb_model: no +drive_period_ns");
    if (!$value$plusargs("lo_period_ns=%f", lo_period_ns)) $fatal(1, "tb_model: no +lo_period_ns");
    if (!$value$plusargs("lo_delay_ns=%f", lo_delay_ns)) lo_delay_ns = 0.0;
    if (!$value$plusargs("code=%d", code)) $fatal(1, "tb_model: no +code");
    if (!$value$plusargs("round=%d", rounding)) rounding = 0;
    if (!$value$plusargs("range=%d", sensor_range)) $fatal(1, "tb_model: no +range");
    if (!$value$plusargs("schedule=%s", schedule_path)) $fatal(1, "tb_model: no +schedule");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "tb_model: no +trace");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "tb_model: no +stop_ns");
    t = code;
    round = rounding;
    range = sensor_range;
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "tb_model: cannot write %s", trace_path);
    schedule = $fopen(schedule_path, "r");
    if (schedule == 0) $fatal(1, "tb_model: cannot read %s", schedule_path);

    // each line: time (ns), sensor_ff, sensor_us, debye_ff, debye_tau_ps
    while (!$feof(schedule)) begin
      line = "";
      status = $fgets(line, schedule);
      if (status == 0) continue;
      status = $sscanf(line, "%f %f %f %f %f", at_ns, sensor_ff, sensor_us, debye_ff, debye_tau_ps);
      if (status == -1 || status == 0) continue;
      if (status != 5) $fatal(1, "tb_model: schedule line is not five numbers: %s", line);
      if (at_ns > $realtime) #(at_ns - $realtime);
      dut.sensor_ff = sensor_ff;
      dut.sensor_us = sensor_us;
      dut.debye_ff = debye_ff;
      dut.debye_tau_ps = debye_tau_ps;
    end
    $fclose(schedule);
    #(stop_ns - $realtime);
    status = trace;
    trace = 0;
    $fclose(status);
    $finish;
  end
endmodule
