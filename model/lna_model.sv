// LNA real-number model
`timescale 1ns/1ps

module lna_model #(parameter string PARAMS = "lna_model.params") (
  input  logic en,            // lna_top EN (1 = on)
  input  logic mode_q,        // mode applied to bias_gen by the sequencer (1 = high sensitivity)
  input  logic fc,            // fast-charge switches closed (sequencer's FC)
  output logic bias_ok,       // bias reference running: rises t_startup after en rises, falls with en
  output real  s21_db,        // S21 at 2.44 GHz now, following the gate bias and the switches (dB)
  output real  s21_final_db,  // settled S21 at 2.44 GHz of the applied mode (dB)
  output real  nf_db,         // settled noise figure at 2.44 GHz of the applied mode (dB)
  output real  idd_ma         // supply current now (mA); power-down current while en = 0
);

  localparam real PI = 3.141592653589793;
  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real STEP_NS = 0.25;
  localparam int  MAX_KEYS = 128;

  // Parameter file
  string key_names [MAX_KEYS];
  real   key_values[MAX_KEYS];
  int    key_count = 0;

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" ||
                             text[last] == "\r")) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  bit loaded = 1'b0;

  function automatic void read_params(input string path);
    int fd, count, hash;
    string line, name, rest;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lna_model: cannot open parameter file %s", path);
    while ($fgets(line, fd) > 0) begin
      // Drop comments and blank lines
      hash = -1;
      for (int i = 0; i < line.len(); i++)
        if (hash < 0 && line[i] == "#") hash = i;
      if (hash == 0) line = "";
      else if (hash > 0) line = line.substr(0, hash - 1);
      line = trim(line);
      if (line.len() == 0) continue;

      // Take exactly one name and one number
      rest = "";
      count = $sscanf(line, "%s = %f%s", name, value, rest);
      if (count != 2)
        $fatal(1, "lna_model: unreadable line in %s: '%s'", path, line);
      for (int i = 0; i < key_count; i++)
        if (key_names[i] == name) $fatal(1, "lna_model: key '%s' twice in %s", name, path);
      if (key_count >= MAX_KEYS) $fatal(1, "lna_model: too many keys in %s", path);
      key_names[key_count] = name;
      key_values[key_count] = value;
      key_count++;
    end
    $fclose(fd);
    loaded = 1'b1;
  endfunction

  function automatic real param(input string name);
    if (!loaded) read_params(PARAMS);
    for (int i = 0; i < key_count; i++)
      if (key_names[i] == name) return key_values[i];
    $fatal(1, "lna_model: key '%s' missing from %s", name, PARAMS);
    return 0.0;
  endfunction

  // Per-mode key: STEM_high_UNIT or STEM_low_UNIT
  function automatic real mode_param(input string stem, input logic high, input string unit);
    string name;
    if (high) name = {stem, "_high"};
    else name = {stem, "_low"};
    if (unit != "") name = {name, "_", unit};
    return param(name);
  endfunction

  // Complex arithmetic on (re, im) pairs
  function automatic real c_mul_re(input real ar, ai, br, bi);
    return ar * br - ai * bi;
  endfunction

  function automatic real c_mul_im(input real ar, ai, br, bi);
    return ar * bi + ai * br;
  endfunction

  function automatic real c_div_re(input real ar, ai, br, bi);
    return (ar * br + ai * bi) / (br * br + bi * bi);
  endfunction

  function automatic real c_div_im(input real ar, ai, br, bi);
    return (ai * br - ar * bi) / (br * br + bi * bi);
  endfunction

  function automatic real c_abs(input real ar, ai);
    return $sqrt(ar * ar + ai * ai);
  endfunction

  function automatic real db20(input real magnitude);
    return 20.0 * $log10(magnitude);
  endfunction

  // Input series network: bondwire, Lg with its loss, Cin
  function automatic real series_re(input real w);
    return param("rbw_ohm") + 2.0 * PI * param("f0_hz") * param("lg_h") / param("q_ind");
  endfunction

  function automatic real series_im(input real w);
    return w * (param("lbw_h") + param("lg_h")) - 1.0 / (w * param("cin_f"));
  endfunction

  // Core as a three-port (0 gate, 1 source, 2 drain): Y = G + jwC for each entry, per mode
  function automatic string port_letter(input int port);
    if (port == 0) return "g";
    if (port == 1) return "s";
    return "d";
  endfunction

  function automatic real core_g(input logic high, input int row, input int column);
    return mode_param({"y_", port_letter(row), port_letter(column)}, high, "g_s");
  endfunction

  function automatic real core_c(input logic high, input int row, input int column);
    return mode_param({"y_", port_letter(row), port_letter(column)}, high, "c_f");
  endfunction

  // Gate's outer node G (between Cin and the gate trunk): the port through the series network, shunted by
  // the gate's wire load. Thevenin EMF per volt of source EMF 1 / (1 + Zp Yw), impedance Zp / (1 + Zp Yw),
  // with Zp = Rs + series network and Yw = jw Cw.
  function automatic real outer_den_re(input real w);
    return 1.0 - w * param("cw_g_f") * series_im(w);
  endfunction

  function automatic real outer_den_im(input real w);
    return w * param("cw_g_f") * (param("rs_ohm") + series_re(w));
  endfunction

  // Everything from the core's gate pin out: the gate trunk and the outer node, Zg = Rg + Zp / (1 + Zp Yw)
  function automatic real gate_z_re(input real w);
    return param("rg_ohm") + c_div_re(param("rs_ohm") + series_re(w), series_im(w), outer_den_re(w),
                                      outer_den_im(w));
  endfunction

  function automatic real gate_z_im(input real w);
    return c_div_im(param("rs_ohm") + series_re(w), series_im(w), outer_den_re(w), outer_den_im(w));
  endfunction

  // Node matrix of one side, row-major: the core at its own pins, and the terminations
  real node_re[9], node_im[9];

  function automatic void build_nodes(input logic high, input logic closed, input int k, input real w);
    real zr, zi, yr, yi;
    for (int row = 0; row < 3; row++)
      for (int column = 0; column < 3; column++) begin
        node_re[3 * row + column] = core_g(high, row, column);
        node_im[3 * row + column] = w * core_c(high, row, column);
      end

    // Gate: the port network through the gate trunk, and the closed switches' shunt (measured at the pin)
    zr = gate_z_re(w);
    zi = gate_z_im(w);
    node_re[0] += c_div_re(1.0, 0.0, zr, zi);
    node_im[0] += c_div_im(1.0, 0.0, zr, zi);
    if (closed) begin
      node_re[0] += mode_param("gfc", high, "s");
      node_im[0] += w * mode_param("cfc", high, "f");
    end

    // Cex between gate and source, taken at the core's pins: its 0.1 pF is some 650 Ohm beside the
    // trunks' few Ohm
    node_im[0] += w * param("cex_f");
    node_im[1] -= w * param("cex_f");
    node_im[3] -= w * param("cex_f");
    node_im[4] += w * param("cex_f");

    // Source: to the common source node (a virtual ground for the pair), Zs = Rst + 1 / (Yw + 1 / (r_Ls +
    // jw Ls)), the source trunk, then Ls with its loss and the source's wire load across it
    zr = 2.0 * PI * param("f0_hz") * param("ls_h") / param("q_ind");
    zi = w * param("ls_h");
    yr = c_div_re(1.0, 0.0, zr, zi);
    yi = c_div_im(1.0, 0.0, zr, zi) + w * param("cw_s_f");
    zr = param("rst_ohm") + c_div_re(1.0, 0.0, yr, yi);
    zi = c_div_im(1.0, 0.0, yr, yi);
    node_re[4] += c_div_re(1.0, 0.0, zr, zi);
    node_im[4] += c_div_im(1.0, 0.0, zr, zi);

    // Drain: the tap and the drain's wire load
    node_re[8] += param($sformatf("tap%0d_y_re", k));
    node_im[8] += param($sformatf("tap%0d_y_im", k)) + w * param("cw_d_f");
  endfunction

  // Minor M[a] M[b] - M[c] M[d] of the node matrix
  function automatic real minor_re(input int a, b, c, d);
    return c_mul_re(node_re[a], node_im[a], node_re[b], node_im[b]) -
           c_mul_re(node_re[c], node_im[c], node_re[d], node_im[d]);
  endfunction

  function automatic real minor_im(input int a, b, c, d);
    return c_mul_im(node_re[a], node_im[a], node_re[b], node_im[b]) -
           c_mul_im(node_re[c], node_im[c], node_re[d], node_im[d]);
  endfunction

  // Determinant, expanded along the first row
  function automatic real det_re();
    return c_mul_re(node_re[0], node_im[0], minor_re(4, 8, 5, 7), minor_im(4, 8, 5, 7)) -
           c_mul_re(node_re[1], node_im[1], minor_re(3, 8, 5, 6), minor_im(3, 8, 5, 6)) +
           c_mul_re(node_re[2], node_im[2], minor_re(3, 7, 4, 6), minor_im(3, 7, 4, 6));
  endfunction

  function automatic real det_im();
    return c_mul_im(node_re[0], node_im[0], minor_re(4, 8, 5, 7), minor_im(4, 8, 5, 7)) -
           c_mul_im(node_re[1], node_im[1], minor_re(3, 8, 5, 6), minor_im(3, 8, 5, 6)) +
           c_mul_im(node_re[2], node_im[2], minor_re(3, 7, 4, 6), minor_im(3, 7, 4, 6));
  endfunction

  // Norton current into the core's gate pin per volt of source EMF: the outer node's EMF over Zg,
  // 1 / ((1 + Zp Yw) Zg)
  function automatic real drive_re(input real w);
    return c_div_re(1.0, 0.0, c_mul_re(outer_den_re(w), outer_den_im(w), gate_z_re(w), gate_z_im(w)),
                    c_mul_im(outer_den_re(w), outer_den_im(w), gate_z_re(w), gate_z_im(w)));
  endfunction

  function automatic real drive_im(input real w);
    return c_div_im(1.0, 0.0, c_mul_re(outer_den_re(w), outer_den_im(w), gate_z_re(w), gate_z_im(w)),
                    c_mul_im(outer_den_re(w), outer_den_im(w), gate_z_re(w), gate_z_im(w)));
  endfunction

  // S21 = 2 H vd per volt of EMF on one side; Cramer's rule gives vd = I (M21 M32 - M22 M31) / det M
  function automatic real s21_at(input logic high, input logic closed, input int k);
    real w, ir, ii, nr, ni, vr, vi, hr, hi;
    w = 2.0 * PI * param($sformatf("tap%0d_freq_hz", k));
    build_nodes(high, closed, k, w);
    ir = drive_re(w);
    ii = drive_im(w);
    nr = c_mul_re(ir, ii, minor_re(3, 7, 4, 6), minor_im(3, 7, 4, 6));
    ni = c_mul_im(ir, ii, minor_re(3, 7, 4, 6), minor_im(3, 7, 4, 6));
    vr = c_div_re(nr, ni, det_re(), det_im());
    vi = c_div_im(nr, ni, det_re(), det_im());
    hr = param($sformatf("tap%0d_h_re", k));
    hi = param($sformatf("tap%0d_h_im", k));
    return db20(2.0 * c_abs(c_mul_re(vr, vi, hr, hi), c_mul_im(vr, vi, hr, hi)));
  endfunction

  // Zin at the port plane, 2.44 GHz: series network + 1 / (Yw + 1 / (Rg + Zc)), with the core's gate pin
  // impedance Zc = vg / (I - vg / Zg), vg = I (M22 M33 - M23 M32) / det M
  function automatic real zin_part(input logic high, input logic imaginary);
    real w, ir, ii, nr, ni, vr, vi, dr, di, yr, yi, zr, zi;
    w = 2.0 * PI * param("f0_hz");
    build_nodes(high, 1'b0, 1, w);
    ir = drive_re(w);
    ii = drive_im(w);
    nr = c_mul_re(ir, ii, minor_re(4, 8, 5, 7), minor_im(4, 8, 5, 7));
    ni = c_mul_im(ir, ii, minor_re(4, 8, 5, 7), minor_im(4, 8, 5, 7));
    vr = c_div_re(nr, ni, det_re(), det_im());
    vi = c_div_im(nr, ni, det_re(), det_im());
    dr = ir - c_div_re(vr, vi, gate_z_re(w), gate_z_im(w));
    di = ii - c_div_im(vr, vi, gate_z_re(w), gate_z_im(w));
    zr = param("rg_ohm") + c_div_re(vr, vi, dr, di);
    zi = c_div_im(vr, vi, dr, di);
    yr = c_div_re(1.0, 0.0, zr, zi);
    yi = c_div_im(1.0, 0.0, zr, zi) + w * param("cw_g_f");
    if (imaginary) return series_im(w) + c_div_im(1.0, 0.0, yr, yi);
    return series_re(w) + c_div_re(1.0, 0.0, yr, yi);
  endfunction

  // Least S21 over the band's three tap frequencies
  function automatic real s21_band_min(input logic high);
    real least, value;
    least = s21_at(high, 1'b0, 0);
    for (int k = 1; k < 3; k++) begin
      value = s21_at(high, 1'b0, k);
      if (value < least) least = value;
    end
    return least;
  endfunction

  // F = 1 + (T/T0) R_loss/Rs + S_id |Rs + Zin|^2 (w Cgs)^2 / (gm^2 4 k T0 Rs), gm = |Ydg|, Cgs = Im Ygg / w
  // with the gate's wire load; R_loss is the bondwire's, Lg's and Ls's and the gate and source trunks' loss
  function automatic real noise_figure(input logic high);
    real w, rs, gm, cgs, rloss, tr, ti, f_loss, f_channel;
    w = 2.0 * PI * param("f0_hz");
    rs = param("rs_ohm");
    gm = c_abs(core_g(high, 2, 0), w * core_c(high, 2, 0));
    cgs = core_c(high, 0, 0) + param("cw_g_f") + param("cex_f");
    rloss = param("rbw_ohm") + w * (param("lg_h") + param("ls_h")) / param("q_ind") + param("rg_ohm") +
            param("rst_ohm");
    tr = rs + zin_part(high, 1'b0);
    ti = zin_part(high, 1'b1);
    f_loss = (param("temp_k") / T0) * rloss / rs;
    f_channel = mode_param("sid", high, "a2hz") * (tr * tr + ti * ti) * (w * cgs) ** 2 /
                (gm * gm * 4.0 * K_BOLTZMANN * T0 * rs);
    return 10.0 * $log10(1.0 + f_loss + f_channel);
  endfunction

  // Settled figures of both modes
  real s21_high_db, s21_low_db, s21_fc_high_db, s21_fc_low_db, nf_high_db, nf_low_db;
  bit figures_done = 1'b0;

  initial begin
    if (!loaded) read_params(PARAMS);
    s21_high_db = s21_at(1'b1, 1'b0, 1);
    s21_low_db = s21_at(1'b0, 1'b0, 1);
    s21_fc_high_db = s21_at(1'b1, 1'b1, 1);
    s21_fc_low_db = s21_at(1'b0, 1'b1, 1);
    nf_high_db = noise_figure(1'b1);
    nf_low_db = noise_figure(1'b0);
    figures_done = 1'b1;
  end

  // Unknown inputs count as low
  logic high_mode, switches_closed;
  assign high_mode = (mode_q === 1'b1);
  assign switches_closed = (fc === 1'b1);

  // Bias reference: BIAS_OK t_startup after EN, cleared with EN
  initial bias_ok = 1'b0;

  always @(posedge en) begin : startup
    #(param("t_startup_ns"));
    if (en) bias_ok = 1'b1;
  end

  always @(negedge en) begin
    disable startup;
    bias_ok = 1'b0;
  end

  // Gate-bias error (V below the applied mode's gate voltage) and the switches' share of the gain
  real gate_error_v = 0.0;
  real switch_gain = 1.0;
  logic mode_seen = 1'b0;

  // Per-mode constants of the time steps, index 1 = high mode
  real gate_v[2], tau_fc_ns[2], tau_rb_ns[2], slew_v_per_ns[2], gain_slope[2], idd_mode_ma[2];
  real fc_share[2];
  real idd_pd_ma, tau_open_ns;

  // Gates start from the power-down rail
  always @(posedge bias_ok) begin
    wait (figures_done);
    gate_error_v = gate_v[high_mode];
    mode_seen = high_mode;
  end

  // One step of the gate error: the mirror's slew rate or the network's time constant, the slower
  function automatic real gate_step(input real error_v, input real tau_ns, input real slew_v_per_ns);
    real settle, slew;
    settle = error_v * (1.0 - $exp(-STEP_NS / tau_ns));
    slew = slew_v_per_ns * STEP_NS;
    if (settle > slew) return slew;
    if (settle < -slew) return -slew;
    return settle;
  endfunction

  // Gain now: the settled gain less the gate error's share (gm's slope), times the switches' share
  function automatic real gain_now();
    real relative, settled;
    if (en !== 1'b1 || bias_ok !== 1'b1) return 1.0e-5;
    settled = 10.0 ** ((high_mode ? s21_high_db : s21_low_db) / 20.0);
    relative = 1.0 - gain_slope[high_mode] * gate_error_v / gate_v[high_mode];
    if (relative < 1.0e-5) relative = 1.0e-5;
    return settled * relative * switch_gain;
  endfunction

  // Step the gate and switch states
  initial begin
    s21_db = -100.0;
    s21_final_db = 0.0;
    nf_db = 0.0;
    idd_ma = 0.0;
    wait (figures_done);

    // Read the step constants once
    for (int m = 0; m < 2; m++) begin
      gate_v[m] = mode_param("gate", m == 1, "v");
      tau_fc_ns[m] = mode_param("tau_fc", m == 1, "ns");
      tau_rb_ns[m] = mode_param("tau_rb", m == 1, "ns");
      slew_v_per_ns[m] = mode_param("slew", m == 1, "v_per_ns");
      gain_slope[m] = mode_param("gain_slope", m == 1, "");
      idd_mode_ma[m] = mode_param("idd", m == 1, "ma");
    end
    fc_share[1] = 10.0 ** ((s21_fc_high_db - s21_high_db) / 20.0);
    fc_share[0] = 10.0 ** ((s21_fc_low_db - s21_low_db) / 20.0);
    idd_pd_ma = param("idd_pd_ma");
    tau_open_ns = param("tau_open_ns");

    forever begin
      real tau, switch_target;

      // A mode change moves the gate target by the modes' gate voltage difference
      if (bias_ok && high_mode !== mode_seen) begin
        gate_error_v += gate_v[high_mode] - gate_v[mode_seen];
        mode_seen = high_mode;
      end

      // Settle through the switches or through Rb
      tau = switches_closed ? tau_fc_ns[high_mode] : tau_rb_ns[high_mode];
      if (bias_ok)
        gate_error_v -= gate_step(gate_error_v, tau, slew_v_per_ns[high_mode]);
      else gate_error_v = 0.0;

      // Move the switches' share of the gain towards its closed or open value
      switch_target = switches_closed ? fc_share[high_mode] : 1.0;
      switch_gain += (switch_target - switch_gain) * (1.0 - $exp(-STEP_NS / tau_open_ns));

      // Drive the outputs
      s21_db = db20(gain_now());
      s21_final_db = high_mode ? s21_high_db : s21_low_db;
      nf_db = high_mode ? nf_high_db : nf_low_db;
      idd_ma = (en === 1'b1 && bias_ok === 1'b1) ? idd_mode_ma[high_mode] : idd_pd_ma;
      #(STEP_NS);
    end
  end

endmodule
