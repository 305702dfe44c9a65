// Real-number model of the receive channel's I path, with the offset loop that cal_ctrl drives.
`timescale 1ns / 1ps

module rx_channel_model (
    input  logic       bias_en,
    input  logic       lna_en,
    input  logic       comp_en,
    input  logic       strobe,
    input  logic [5:0] code,
    input  logic       half,
    input  var real    rf_i,      // envelope of the available voltage at rf_in, in phase with lo_ip (V)
    input  var real    rf_q,      // and in quadrature; the I quad takes only the in-phase part
    output logic       comp,      // 1 when the output is above zero
    output real        bb_out     // bb_p - bb_n (V)
);

  localparam real Pi = 3.141592653589793;
  localparam real StepNs = 1.0;
  localparam real MixerFactor = 1.4142135623730951 / Pi;  // 25% mixer, circulating per side amplitude

  // PARAMETERS
  // Every value comes from the file named by +model_params, written by the model bench from its
  // block runs (or stated there with its reason). A missing name stops the simulation.
  string names[0:63];
  real   values[0:63];
  integer count = 0;

  real gm_rf;          // switch current per available input volt, switches held on (S)
  real gate_gain;      // differential LNA gate voltage per available input volt
  real k3;             // LNA third-order term over the linear one, at the gates (1/V^2)
  real y_mix;          // switch current per differential volt at the mixer input (S)
  real zt0;            // TIA transimpedance at DC, 2 Rf (ohm)
  real pole_hz;        // TIA pole
  real zin;            // TIA differential input impedance at 1 MHz (ohm)
  real zin_dc;         // and at 1 kHz, for the DC terms
  real g_mix;          // running mixer's conductance between the TIA inputs (S)
  real i_selfmix;      // circulating current that the running LO adds, LNA off (A)
  real dac_mid;        // output at mid-scale, half unit off (V)
  real lsb_up;         // output step per code above mid-scale (V)
  real lsb_down;       // output step per code below mid-scale (V)
  real half_step;      // output step of the half unit (V)
  real ota_sigma;      // OTA input offset, one sigma (V)
  real comp_sigma;     // comparator input offset, one sigma (V)
  real leak_in;        // LO leakage at rf_in, in phase with lo_ip (V)
  real ota_offset;     // OTA input offset in use (V)
  real comp_offset;    // comparator input offset in use (V)
  real t_bias;         // bias start-up after bias_en (ns)
  real t_lna;          // LNA settling time constant after lna_en (ns)

  // TIA output stage, from the DC sweep of the TIA with the mixer attached
  real tia_limit_pos;  // output limit with bb_p above bb_n (V)
  real tia_limit_neg;  // and with bb_n above bb_p, as a magnitude (V)
  real tia_knee;       // sharpness of the limiting
  real tia_soft;       // third-order term, -tia_soft/(2 tia_knee) per V^2 of output (1/V^2)

  function automatic real param(input string name);
    for (int i = 0; i < count; i++) begin
      if (names[i] == name) return values[i];
    end
    $fatal(1, "model parameter %s is missing", name);
    return 0.0;
  endfunction

  task automatic read_params();
    string path, line, name;
    real value;
    integer fd;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "no +model_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(fd)) begin
      if ($fgets(line, fd) > 0 && $sscanf(line, "%s = %f", name, value) == 2) begin
        names[count] = name;
        values[count] = value;
        count++;
      end
    end
    $fclose(fd);

    gm_rf       = param("gm_rf_s");
    gate_gain   = param("gate_gain");
    k3          = param("k3_per_v2");
    y_mix       = param("y_mix_s");
    zt0         = param("zt0_ohm");
    pole_hz     = param("pole_hz");
    zin         = param("zin_ohm");
    zin_dc      = param("zin_dc_ohm");
    g_mix       = param("g_mix_s");
    i_selfmix   = param("i_selfmix_a");
    dac_mid     = param("dac_mid_v");
    lsb_up      = param("lsb_up_v");
    lsb_down    = param("lsb_down_v");
    half_step   = param("half_step_v");
    ota_sigma   = param("ota_sigma_v");
    comp_sigma  = param("comp_sigma_v");
    leak_in     = param("leak_in_v");
    t_bias      = param("t_bias_ns");
    t_lna       = param("t_lna_ns");
  endtask

  task automatic read_tia_params();
    tia_limit_pos = param("tia_limit_pos_v");
    tia_limit_neg = param("tia_limit_neg_v");
    tia_knee      = param("tia_knee");
    tia_soft      = param("tia_soft_per_v2");
    if (tia_limit_pos <= 0.0 || tia_limit_neg <= 0.0 || tia_knee < 1.0)
      $fatal(1, "TIA limits %g and %g V with knee %g cannot shape the output", tia_limit_pos, tia_limit_neg, tia_knee);
  endtask

  // STATE
  logic lna_held_off;   // +lna_off: the LNA stays off whatever lna_en says
  real  offset_sign;    // +negative: the offsets and the leakage take their negative side
  real  bias_since;     // time at which bias_en rose
  logic bias_ok;
  real  lna_gain;       // 0 off, 1 settled
  real  v_gate, i_rf, i_leak, i_tia, v_dac, v_offset, v_target;
  real  v_linear;       // one-pole TIA output before its output stage (V)

  initial begin
    read_params();
    read_tia_params();
    lna_held_off = $test$plusargs("lna_off");
    offset_sign = $test$plusargs("negative") ? -1.0 : 1.0;
    leak_in = offset_sign * leak_in;
    place_offsets(offset_sign * 3.0);
    bias_since = 0.0;
    bias_ok = 1'b0;
    lna_gain = 0.0;
    v_linear = 0.0;
    bb_out = 0.0;
    comp = 1'b0;
  end

  always @(posedge bias_en) bias_since = $realtime;

  // DAC, OFFSETS AND LEAKAGE
  // The OTA's and comparator's offsets at the point of the given number of sigmas where their sum
  // at the output is largest: each takes its share in proportion to its own variance there.
  task automatic place_offsets(input real sigmas);
    real ota_out, total;
    ota_out = ota_sigma * (1.0 + zt0 * g_mix);
    total = $sqrt(ota_out ** 2 + comp_sigma ** 2);
    ota_offset = total > 0.0 ? sigmas * ota_sigma * ota_out / total : 0.0;
    comp_offset = total > 0.0 ? sigmas * comp_sigma * comp_sigma / total : 0.0;
  endtask

  // DAC range left once the search has reached the comparator's threshold, LNA off (V)
  function automatic real trim_margin();
    real needed;
    needed = -comp_offset - (dac_mid + zt0 * i_selfmix + ota_offset * (1.0 + zt0 * g_mix));
    return needed >= 0.0 ? 31.0 * lsb_up - needed : 32.0 * lsb_down + needed;
  endfunction

  function automatic real dac_output(input logic [5:0] c, input logic h);
    real steps = real'(c) - 32.0;
    return dac_mid + (steps >= 0.0 ? lsb_up : lsb_down) * steps + (h ? half_step : 0.0);
  endfunction

  // TIA OUTPUT STAGE
  // The DC transfer fitted to the sweep; the filter before it holds every frequency dependence.
  function automatic real tia_output(input real linear);
    real ratio = linear / (linear >= 0.0 ? tia_limit_pos : tia_limit_neg);
    return linear / $pow(1.0 + tia_soft * linear * linear + $pow(ratio * ratio, tia_knee), 0.5 / tia_knee);
  endfunction

  // TIME STEP
  always #(StepNs) begin
    bias_ok = bias_en && ($realtime - bias_since >= t_bias);

    if (bias_ok && lna_en && !lna_held_off) lna_gain = lna_gain + (1.0 - lna_gain) * StepNs / t_lna;
    else lna_gain = 0.0;

    // balun and LNA with the third-order term
    v_gate = gate_gain * $sqrt((rf_i + leak_in) ** 2 + rf_q ** 2);
    i_rf = lna_gain * gm_rf * (rf_i + leak_in) * (1.0 + 0.75 * k3 * v_gate * v_gate);

    // the leakage alone, which mixes down to DC
    v_gate = gate_gain * leak_in;
    i_leak = lna_gain * gm_rf * leak_in * (1.0 + 0.75 * k3 * v_gate * v_gate);

    // 25% mixer; its own conductance shunts the TIA input, whose impedance rises with frequency.
    // i_selfmix holds the mixer-input leakage's self-mixing, measured with the LNA off.
    i_tia = MixerFactor * ((i_rf - i_leak) / (1.0 + g_mix * zin) + i_leak / (1.0 + g_mix * zin_dc))
            + i_selfmix;

    v_dac = dac_output(code, half);
    v_offset = ota_offset * (1.0 + zt0 * g_mix);
    v_target = zt0 * i_tia + v_dac + v_offset;

    // one-pole TIA, clamped to zero in power-down
    if (bias_ok) v_linear = v_linear + (v_target - v_linear) * (1.0 - $exp(-2.0 * Pi * pole_hz * StepNs * 1e-9));
    else v_linear = 0.0;
    bb_out = tia_output(v_linear);
  end

  // COMPARATOR
  always @(posedge strobe) begin
    if (comp_en && bias_ok) comp <= #1 (bb_out + comp_offset > 0.0);
  end

  always @(negedge comp_en) comp <= 1'b0;

endmodule
