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
  localparam int  MAX_KEYS = 256;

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

  // Loss of an ind_q10 coil, in series at every frequency
  function automatic real coil_loss(input string inductance);
    return 2.0 * PI * param("f0_hz") * param(inductance) / param("q_ind");
  endfunction

  // Source side of the die's LG pin: the port, the bondwire, Lg and the gate trunk in series
  function automatic real source_z_re();
    return param("rs_ohm") + param("rbw_ohm") + coil_loss("lg_h") + param("rg_ohm");
  endfunction

  function automatic real source_z_im(input real w);
    return w * (param("lbw_h") + param("lg_h"));
  endfunction

  // The die at its pins of one side (0 LG, 1 S, 2 D, 3 RFOUT): Y = G + jwC for each entry, per mode, with
  // the switches open or closed
  function automatic string pin_letter(input int pin);
    if (pin == 0) return "g";
    if (pin == 1) return "s";
    if (pin == 2) return "d";
    return "o";
  endfunction

  function automatic string die_key(input logic closed, input int row, input int column);
    return {closed ? "yfc_" : "y_", pin_letter(row), pin_letter(column)};
  endfunction

  // Node matrix of one side, row-major: the die's Y and the elements off the die at its pins. S_CM and LDC,
  // where the coils meet, are the pair's virtual grounds: the tail and the die's 18 Ohm common-mode load
  // carry no differential current.
  real node_re[16], node_im[16];

  function automatic void add_shunt(input int pin, input real zr, input real zi);
    node_re[5 * pin] += c_div_re(1.0, 0.0, zr, zi);
    node_im[5 * pin] += c_div_im(1.0, 0.0, zr, zi);
  endfunction

  function automatic void build_nodes(input logic high, input logic closed, input int k, input real w);
    for (int row = 0; row < 4; row++)
      for (int column = 0; column < 4; column++) begin
        node_re[4 * row + column] = mode_param(die_key(closed, row, column), high, "g_s");
        node_im[4 * row + column] = w * mode_param(die_key(closed, row, column), high, "c_f");
      end

    // LG: the source side; S: the source trunk and Ls to S_CM; D: Ld to LDC
    add_shunt(0, source_z_re(), source_z_im(w));
    add_shunt(1, param("rst_ohm") + coil_loss("ls_h"), w * param("ls_h"));
    add_shunt(2, coil_loss("ld_h"), w * param("ld_h"));

    // RFOUT: the output port and the mixer's load
    node_re[15] += 1.0 / param("rs_ohm") + param($sformatf("load%0d_y_re", k));
    node_im[15] += param($sformatf("load%0d_y_im", k));
  endfunction

  // Transimpedance from a current into a pin to the voltage at RFOUT, into zout: the node matrix solved for
  // a unit current, by Gaussian elimination with row pivoting
  real work_re[16], work_im[16], rhs_re[4], rhs_im[4];
  real zout_re, zout_im;

  function automatic void output_z(input int pin);
    int pivot;
    real fr, fi, tr, ti, sr, si;
    for (int i = 0; i < 16; i++) begin
      work_re[i] = node_re[i];
      work_im[i] = node_im[i];
    end
    for (int i = 0; i < 4; i++) begin
      rhs_re[i] = (i == pin) ? 1.0 : 0.0;
      rhs_im[i] = 0.0;
    end

    // Eliminate below each pivot
    for (int column = 0; column < 4; column++) begin
      pivot = column;
      for (int row = column + 1; row < 4; row++)
        if (c_abs(work_re[4 * row + column], work_im[4 * row + column]) >
            c_abs(work_re[4 * pivot + column], work_im[4 * pivot + column])) pivot = row;
      if (pivot != column) begin
        for (int i = 0; i < 4; i++) begin
          tr = work_re[4 * column + i];
          ti = work_im[4 * column + i];
          work_re[4 * column + i] = work_re[4 * pivot + i];
          work_im[4 * column + i] = work_im[4 * pivot + i];
          work_re[4 * pivot + i] = tr;
          work_im[4 * pivot + i] = ti;
        end
        tr = rhs_re[column];
        ti = rhs_im[column];
        rhs_re[column] = rhs_re[pivot];
        rhs_im[column] = rhs_im[pivot];
        rhs_re[pivot] = tr;
        rhs_im[pivot] = ti;
      end
      for (int row = column + 1; row < 4; row++) begin
        fr = c_div_re(work_re[4 * row + column], work_im[4 * row + column], work_re[5 * column],
                      work_im[5 * column]);
        fi = c_div_im(work_re[4 * row + column], work_im[4 * row + column], work_re[5 * column],
                      work_im[5 * column]);
        for (int i = column; i < 4; i++) begin
          work_re[4 * row + i] -= c_mul_re(fr, fi, work_re[4 * column + i], work_im[4 * column + i]);
          work_im[4 * row + i] -= c_mul_im(fr, fi, work_re[4 * column + i], work_im[4 * column + i]);
        end
        rhs_re[row] -= c_mul_re(fr, fi, rhs_re[column], rhs_im[column]);
        rhs_im[row] -= c_mul_im(fr, fi, rhs_re[column], rhs_im[column]);
      end
    end

    // Substitute back from the last row
    for (int row = 3; row >= 0; row--) begin
      sr = rhs_re[row];
      si = rhs_im[row];
      for (int i = row + 1; i < 4; i++) begin
        sr -= c_mul_re(work_re[4 * row + i], work_im[4 * row + i], rhs_re[i], rhs_im[i]);
        si -= c_mul_im(work_re[4 * row + i], work_im[4 * row + i], rhs_re[i], rhs_im[i]);
      end
      rhs_re[row] = c_div_re(sr, si, work_re[5 * row], work_im[5 * row]);
      rhs_im[row] = c_div_im(sr, si, work_re[5 * row], work_im[5 * row]);
    end
    zout_re = rhs_re[3];
    zout_im = rhs_im[3];
  endfunction

  // S21 = 2 vout per volt of EMF on one side: the EMF drives LG through the source side, a Norton current
  // of 1 / Zsrc
  function automatic real s21_at(input logic high, input logic closed, input int k);
    real w;
    w = 2.0 * PI * param($sformatf("load%0d_freq_hz", k));
    build_nodes(high, closed, k, w);
    output_z(0);
    return db20(2.0 * c_abs(zout_re, zout_im) / c_abs(source_z_re(), source_z_im(w)));
  endfunction

  // Least S21 over the band's three load frequencies
  function automatic real s21_band_min(input logic high);
    real least, value;
    least = s21_at(high, 1'b0, 0);
    for (int k = 1; k < 3; k++) begin
      value = s21_at(high, 1'b0, k);
      if (value < least) least = value;
    end
    return least;
  endfunction

  // F = 1 + each source's output noise over the port's, 4 k T0 Rs |Zog / Zsrc|^2. The source side's loss
  // is in series with the port; the source trunk and Ls's loss drive S through their branch, Ld's loss D;
  // the die's noise current leaves D and enters S, as a channel between them does.
  function automatic real noise_figure(input logic high);
    real w, hot, signal, zgr, zgi, zsr, zsi, zdr, zdi, bs, bd, f_series, f_source, f_drain, f_channel;
    w = 2.0 * PI * param("f0_hz");
    build_nodes(high, 1'b0, 1, w);
    output_z(0);
    zgr = zout_re;
    zgi = zout_im;
    output_z(1);
    zsr = zout_re;
    zsi = zout_im;
    output_z(2);
    zdr = zout_re;
    zdi = zout_im;
    hot = param("temp_k") / T0;
    signal = (zgr * zgr + zgi * zgi) / (source_z_re() ** 2 + source_z_im(w) ** 2);
    bs = (param("rst_ohm") + coil_loss("ls_h")) ** 2 + (w * param("ls_h")) ** 2;
    bd = coil_loss("ld_h") ** 2 + (w * param("ld_h")) ** 2;
    f_series = hot * (param("rbw_ohm") + coil_loss("lg_h") + param("rg_ohm")) / param("rs_ohm");
    f_source = hot * (param("rst_ohm") + coil_loss("ls_h")) * (zsr * zsr + zsi * zsi) /
               (bs * signal * param("rs_ohm"));
    f_drain = hot * coil_loss("ld_h") * (zdr * zdr + zdi * zdi) / (bd * signal * param("rs_ohm"));
    f_channel = mode_param("sid", high, "a2hz") * ((zdr - zsr) ** 2 + (zdi - zsi) ** 2) /
                (signal * 4.0 * K_BOLTZMANN * T0 * param("rs_ohm"));
    return 10.0 * $log10(1.0 + f_series + f_source + f_drain + f_channel);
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
