`timescale 1ns / 1ps

// Real-number model of the BILHARM front end. At every drive edge and strobe it
// takes the IF phase from the last edges of drv_clk and lo_clk, solves the bridge
// as a three-node network at each odd drive harmonic, converts each harmonic to
// n times the beat through the square-wave mixer and the IF amplifier's response,
// and steps the comparator's input low-pass in time. comp is decided on strobe.
module bilharm_model (
    input  wire       drv_clk,
    input  wire       lo_clk,
    input  wire [5:0] t,
    input  wire       round,
    input  wire       range,
    input  wire       strobe,
    output reg        comp
);

  localparam real PI = 3.14159265358979;
  localparam int HIGHEST_HARMONIC = 9;

  // set by the bench
  real sensor_ff = 0.0;
  real sensor_us = 0.0;
  // Debye branch of the sensor, a series C and R with time constant tau (0 leaves it out)
  real debye_ff = 0.0;
  real debye_tau_ps = 0.0;
  real offset_v = 0.0;
  real noise_v = 0.0;

  // read by the bench
  real if_diff = 0.0;
  real comp_in = 0.0;
  // complex IF amplitude (V) of harmonic n at n times the beat, after the last update
  real if_re[1:HIGHEST_HARMONIC];
  real if_im[1:HIGHEST_HARMONIC];
  // triggered after every update, so a bench that reads on a drive edge gets this edge's values
  event updated;

  // parameters, in the parameter file's units
  localparam int COUNT = 43;
  string names[COUNT] = '{
      "range",
      "arm_sense_ff", "arm_ref_ff", "couple_sense_ff", "couple_ref_ff", "couple_sr_ff",
      "sense_node_ff", "sense_node_us", "ref_node_ff", "ref_node_us", "out_node_ff", "out_node_us",
      "wiring_sense_ff", "wiring_ref_ff", "wiring_out_ff",
      "bank_fixed_ff", "bank_lossy_ff", "bank_tau_ps",
      "step_fixed_ff", "step_lossy_ff", "step_tau_ps",
      "half_fixed_ff", "half_lossy_ff", "half_tau_ps",
      "floor_fixed_ff", "floor_lossy_ff", "floor_tau_ps",
      "if_transimpedance_ohm", "if_f0_mhz", "if_q",
      "lowpass_mhz", "lowpass_gain",
      "mixer_us", "mixer_ff", "mixer_tau_ps",
      "summing_us", "summing_ff", "outn_self_ff", "outn_self_us",
      "drive_delay_ps", "drive_edge_ps", "drive_swing_v", "lo_delay_ps"};
  real value[COUNT];
  bit loaded = 0;

  // The harmonics are solved again only when what they depend on changes, so a
  // long search costs little between code changes.
  real solved[8];
  bit solved_valid = 0;

  function automatic int index_of(input string name);
    for (int i = 0; i < COUNT; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real p(input string name);
    int i;
    i = index_of(name);
    if (i < 0) $fatal(1, "bilharm_model: no parameter %s", name);
    return value[i];
  endfunction

  task automatic load(input string path);
    int file, status, i, line_number;
    bit seen[COUNT];
    string line, name, rest;
    real number;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "bilharm_model: cannot open parameter file %s", path);
    for (i = 0; i < COUNT; i++) seen[i] = 0;
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      line_number++;
      if (status == 0) continue;
      status = $sscanf(line, "%s", name);
      if (status < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      status = $sscanf(line, "%s %f %s", name, number, rest);
      if (status != 2) $fatal(1, "bilharm_model: %s line %0d is not 'name value': %s", path, line_number, line);
      i = index_of(name);
      if (i < 0) $fatal(1, "bilharm_model: %s line %0d names no parameter: %s", path, line_number, name);
      value[i] = number;
      seen[i] = 1;
    end
    $fclose(file);
    for (i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "bilharm_model: %s lacks parameter %s", path, names[i]);
    loaded = 1;
    solved_valid = 0;
  endtask

  initial begin
    string path;
    comp = 0;
    for (int n = 1; n <= HIGHEST_HARMONIC; n++) begin
      if_re[n] = 0.0;
      if_im[n] = 0.0;
    end
    if ($value$plusargs("model_params=%s", path)) load(path);
  end

  // complex arithmetic on (re, im) pairs

  task automatic cmul(input real ar, input real ai, input real br, input real bi, output real cr, output real ci);
    cr = ar * br - ai * bi;
    ci = ar * bi + ai * br;
  endtask

  task automatic cdiv(input real ar, input real ai, input real br, input real bi, output real cr, output real ci);
    real d;
    d = br * br + bi * bi;
    cr = (ar * br + ai * bi) / d;
    ci = (ai * br - ar * bi) / d;
  endtask

  // jw (C_fixed + C_lossy / (1 + jw tau)), w in rad/s, C in fF, tau in ps
  task automatic lossy_admittance(input real omega, input real fixed_ff, input real lossy_ff,
                                  input real tau_ps, output real yr, output real yi);
    real lr, li;
    cdiv(lossy_ff * 1e-15, 0.0, 1.0, omega * tau_ps * 1e-12, lr, li);
    cmul(0.0, omega, fixed_ff * 1e-15 + lr, li, yr, yi);
  endtask

  // Admittance of the sensor, the trim bank at its code and the mixer's input

  task automatic sensor_admittance(input real omega, output real yr, output real yi);
    real dr, di;
    yr = sensor_us * 1e-6;
    yi = omega * sensor_ff * 1e-15;
    if (debye_ff > 0.0) begin
      lossy_admittance(omega, 0.0, debye_ff, debye_tau_ps, dr, di);
      yr += dr;
      yi += di;
    end
  endtask

  task automatic bank_admittance(input real omega, input int code, input bit half, output real yr, output real yi);
    real sr, si, hr, hi;
    lossy_admittance(omega, p("bank_fixed_ff"), p("bank_lossy_ff"), p("bank_tau_ps"), yr, yi);
    lossy_admittance(omega, p("step_fixed_ff"), p("step_lossy_ff"), p("step_tau_ps"), sr, si);
    lossy_admittance(omega, p("half_fixed_ff"), p("half_lossy_ff"), p("half_tau_ps"), hr, hi);
    yr += code * sr + (half ? hr : 0.0);
    yi += code * si + (half ? hi : 0.0);
  endtask

  task automatic mixer_admittance(input real omega, output real yr, output real yi);
    cdiv(p("mixer_us") * 1e-6, 0.0, 1.0, omega * p("mixer_tau_ps") * 1e-12, yr, yi);
    yi += omega * p("mixer_ff") * 1e-15;
  endtask

  // Each mixer port is a branch Zm to the summing nodes' common mode Zc, which
  // the loop does not hold at the drive frequency. outp sees its branch in
  // series with Zc in parallel with the other branch and outn's dummy arms (Zn).
  // Returns outp's load admittance and, per volt at outp, the difference of the
  // two ports' currents that the mixer commutates.
  task automatic mixer_load(input real omega, output real yr, output real yi, output real dr, output real di);
    real zmr, zmi, zcr, zci, znr, zni, tr, ti, ur, ui, pr, pi_, vcr, vci, inr, ini;
    mixer_admittance(omega, tr, ti);
    cdiv(1.0, 0.0, tr, ti, zmr, zmi);
    cdiv(1.0, 0.0, p("summing_us") * 1e-6, omega * p("summing_ff") * 1e-15, zcr, zci);
    cdiv(1.0, 0.0, p("outn_self_us") * 1e-6, omega * (p("outn_self_ff") + p("wiring_out_ff")) * 1e-15, znr, zni);

    // Zc || (Zm + Zn), then the series branch
    cmul(zcr, zci, zmr + znr, zmi + zni, tr, ti);
    cdiv(tr, ti, zcr + zmr + znr, zci + zmi + zni, pr, pi_);
    cdiv(1.0, 0.0, zmr + pr, zmi + pi_, yr, yi);

    // common-mode node and outn's current, per volt at outp
    cmul(yr, yi, zmr, zmi, tr, ti);
    vcr = 1.0 - tr;
    vci = -ti;
    cdiv(-vcr, -vci, zmr + znr, zmi + zni, inr, ini);
    dr = yr - inr;
    di = yi - ini;
  endtask

  // Bridge: nodal equations of sense (s), ref (r) and outp (o) at one frequency,
  // driven by dp = vd and dn = -vd, solved for outp by Cramer's rule, with the
  // mixer's load at outp. Returns the
  // difference of the currents into the mixer's two ports. The dummy arms leave
  // outn with no drive of its own.
  //   [ds     -j sr  -j cs] [vs]   [ j as vd]     ds = ys + j (as + cs + sr)
  //   [-j sr  dr     -j cr] [vr] = [-j ar vd]     dr = yr + j (ar + cr + sr)
  //   [-j cs  -j cr  do   ] [vo]   [ 0      ]     do = yo + j (cs + cr)
  task automatic bridge_current(input real omega, input real vdr, input real vdi, input int code, input bit half,
                                output real ir, output real ii);
    real as_, ar_, cs, cr, sr;
    real dsr, dsi, drr, dri, dor, doi, tr, ti, ur, ui;
    real bsr, bsi, brr, bri, detr, deti, numr, numi, vor, voi, lr, li;
    as_ = omega * p("arm_sense_ff") * 1e-15;
    ar_ = omega * p("arm_ref_ff") * 1e-15;
    cs = omega * p("couple_sense_ff") * 1e-15;
    cr = omega * p("couple_ref_ff") * 1e-15;
    sr = omega * p("couple_sr_ff") * 1e-15;

    // diagonal: each node's shunt admittance and its arm and couplings
    sensor_admittance(omega, dsr, dsi);
    lossy_admittance(omega, p("floor_fixed_ff"), p("floor_lossy_ff"), p("floor_tau_ps"), tr, ti);
    dsr += tr + p("sense_node_us") * 1e-6;
    dsi += ti + omega * (p("sense_node_ff") + p("wiring_sense_ff")) * 1e-15 + as_ + cs + sr;
    bank_admittance(omega, code, half, drr, dri);
    drr += p("ref_node_us") * 1e-6;
    dri += omega * (p("ref_node_ff") + p("wiring_ref_ff")) * 1e-15 + ar_ + cr + sr;
    mixer_load(omega, dor, doi, lr, li);
    dor += p("out_node_us") * 1e-6;
    doi += omega * (p("out_node_ff") + p("wiring_out_ff")) * 1e-15 + cs + cr;
    cmul(0.0, as_, vdr, vdi, bsr, bsi);
    cmul(0.0, -ar_, vdr, vdi, brr, bri);

    // det = ds (dr do + cr^2) + sr^2 do + cs^2 dr + 2 j sr cr cs
    cmul(drr, dri, dor, doi, tr, ti);
    cmul(dsr, dsi, tr + cr * cr, ti, detr, deti);
    detr += sr * sr * dor + cs * cs * drr;
    deti += sr * sr * doi + cs * cs * dri + 2.0 * sr * cr * cs;

    // numerator of vo = bs (j cs dr - sr cr) + br (j cr ds - sr cs)
    cmul(bsr, bsi, -cs * dri - sr * cr, cs * drr, numr, numi);
    cmul(brr, bri, -cr * dsi - sr * cs, cr * dsr, ur, ui);
    numr += ur;
    numi += ui;
    cdiv(numr, numi, detr, deti, vor, voi);
    cmul(vor, voi, lr, li, ir, ii);
  endtask

  // IF amplifier: transimpedance over a second-order denominator
  task automatic if_response(input real frequency, output real zr, output real zi);
    real ratio;
    ratio = frequency / (p("if_f0_mhz") * 1e6);
    cdiv(p("if_transimpedance_ohm"), 0.0, 1.0 - ratio * ratio, ratio / p("if_q"), zr, zi);
  endtask

  // Clock edges

  realtime drive_rise = -1.0, drive_period = 0.0, lo_rise = -1.0, lo_period = 0.0;
  realtime last_update = 0.0;
  real last_target = 0.0;
  int last_code = 0;
  bit last_half = 0;

  // Decision noise. Icarus's $dist_normal from a small seed gives correlated
  // successive draws for the first hundred or so (0.16 over the first 200 from
  // seed 17), so the draws come from xorshift32 and Box-Muller.
  int unsigned random_state = 1;

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return (real'(random_state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    real first;
    first = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * uniform());
  endfunction

  always @(posedge drv_clk) begin
    if (drive_rise >= 0) drive_period = $realtime - drive_rise;
    drive_rise = $realtime;
  end

  always @(posedge lo_clk) begin
    if (lo_rise >= 0) lo_period = $realtime - lo_rise;
    lo_rise = $realtime;
  end

  // Phasors of every odd harmonic at the IF, for the present code and sensor
  task automatic harmonics();
    real fdrive, fif, omega, amplitude, spread, shape, vdr, vdi, ir, ii, zr, zi, cr, ci;
    fdrive = 1e9 / drive_period;
    fif = 1e9 / lo_period - fdrive;
    for (int n = 1; n <= HIGHEST_HARMONIC; n += 2) begin
      omega = 2.0 * PI * n * fdrive;

      // square drive of the buffer's swing, harmonic n carries 1/n, softened by its edges
      spread = PI * n * fdrive * p("drive_edge_ps") * 1e-12;
      shape = spread > 0.0 ? $sin(spread) / spread : 1.0;
      amplitude = 2.0 * p("drive_swing_v") / (PI * n) * shape;
      vdr = 0.0;
      vdi = -amplitude;
      bridge_current(omega, vdr, vdi, last_code, last_half, ir, ii);

      // square-wave LO: harmonic n lands at n times the beat with weight 2/(pi n)
      cr = -2.0 / (PI * n) * ii;
      ci = -2.0 / (PI * n) * ir;
      if_response(n * fif, zr, zi);
      cmul(zr, zi, cr, ci, vdr, vdi);
      if_re[n] = vdr;
      if_im[n] = vdi;
    end
  endtask

  function automatic bit moved(input real was, input real now);
    return $abs(now - was) > 1e-6 * $abs(was) + 1e-12;
  endfunction

  task automatic update();
    realtime now;
    real drive_phase, lo_phase, beat, target, decay;
    real inputs[8];
    bit changed;
    now = $realtime;
    if (!loaded || drive_period <= 0 || lo_period <= 0) return;
    if (range !== 1'bx && range !== 1'bz && range != (p("range") > 0.5))
      $fatal(1, "bilharm_model: range is %b but the parameters are for range %0d", range, int'(p("range")));
    if (!$isunknown(t)) last_code = t;
    if (!$isunknown(round)) last_half = round;
    inputs[0] = last_code;
    inputs[1] = last_half;
    inputs[2] = sensor_ff;
    inputs[3] = sensor_us;
    inputs[4] = debye_ff;
    inputs[5] = debye_tau_ps;
    inputs[6] = drive_period;
    inputs[7] = lo_period;
    changed = !solved_valid;
    for (int i = 0; i < 8; i++) changed |= moved(solved[i], inputs[i]);
    if (changed) begin
      harmonics();
      for (int i = 0; i < 8; i++) solved[i] = inputs[i];
      solved_valid = 1;
    end

    drive_phase = 2.0 * PI * (now - drive_rise - p("drive_delay_ps") * 1e-3) / drive_period;
    lo_phase = 2.0 * PI * (now - lo_rise - p("lo_delay_ps") * 1e-3) / lo_period;
    beat = lo_phase - drive_phase;
    if_diff = 0.0;
    for (int n = 1; n <= HIGHEST_HARMONIC; n += 2)
      if_diff += if_re[n] * $cos(n * beat) - if_im[n] * $sin(n * beat);

    // comparator input low-pass, driven by ifn - ifp
    target = -p("lowpass_gain") * if_diff;
    decay = $exp(-(now - last_update) * 1e-9 * 2.0 * PI * p("lowpass_mhz") * 1e6);
    comp_in = 0.5 * (target + last_target) + (comp_in - 0.5 * (target + last_target)) * decay;
    last_target = target;
    last_update = now;
    -> updated;
  endtask

  always @(drv_clk) update();

  always @(posedge strobe) begin
    real sample;
    update();
    sample = noise_v > 0.0 ? noise_v * gaussian() : 0.0;
    comp <= (comp_in + offset_v + sample) > 0.0;
  end

endmodule
