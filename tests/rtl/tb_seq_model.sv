// Sequencer with the LNA model
`timescale 1ns/1ps

// Icarus cannot pass a parameter on to a string parameter below it, so the file is a macro
`ifndef LNA_PARAMS
`define LNA_PARAMS "model/lna_model_tt.params"
`endif

module tb_seq_model;
  localparam real T_CLK = 31.25;
  localparam real SETTLE = 0.1;
  localparam int MAX_EDGES = 64;
  localparam int PHASES = 32;

  logic       EN, MODE = 1'b0, CLK = 1'b0;
  logic [3:0] CNT = 4'd0;
  wire        FC, MODE_Q, READY, BIAS_OK;
  real        s21_db, s21_final_db, nf_db, idd_ma;

  lna_seq dut (.EN, .MODE, .CLK, .CNT, .BIAS_OK, .FC, .MODE_Q, .READY);

  lna_model #(.PARAMS(`LNA_PARAMS)) amplifier (
      .en(EN), .mode_q(MODE_Q), .fc(FC), .bias_ok(BIAS_OK),
      .s21_db, .s21_final_db, .nf_db, .idd_ma);

  // Clock, stoppable at either level
  bit clock_running = 1'b1;
  initial forever begin
    #(T_CLK / 2);
    if (clock_running) CLK = ~CLK;
  end

  wire gated_clock = CLK & EN;

  int failures = 0, checks = 0, wakes = 0;
  bit armed = 1'b0;

  function automatic string state();
    return $sformatf("EN=%b MODE=%b CNT=%0d BIAS_OK=%b FC=%b MODE_Q=%b READY=%b",
                     EN, MODE, CNT, BIAS_OK, FC, MODE_Q, READY);
  endfunction

  function automatic void fail(input string message);
    failures++;
    $display("FAIL t=%0.3f ns: %s", $realtime, message);
  endfunction

  function automatic void check(input bit ok, input string message);
    checks++;
    if (!ok) fail(message);
  endfunction

  function automatic bit gain_settled();
    return (s21_db - s21_final_db <= 1.0) && (s21_final_db - s21_db <= 1.0);
  endfunction

  // Event times
  int  edge_count = 0;
  real edge_time = -1.0, en_time = -1.0, bias_rise_time = -1.0;
  bit  first_edge_race = 1'b0;

  always @(EN) en_time = $realtime;

  always @(posedge BIAS_OK) bias_rise_time = $realtime;

  // Reference sequence. A race between EN or BIAS_OK and the clock edge gives two legal
  // outcomes each: variant bit 0 has the DUT miss the edge at EN's rise, bit 1 see BIAS_OK an
  // edge late. A wake fails only if no allowed variant matches it at every edge.
  int         bias_edge;
  bit         bias_race;
  logic [1:0] mode_pipe [4];
  logic       mode_expected [4];
  int         load_edge [4];
  int         mismatches [4];
  string      first_mismatch [4];
  bit         wake_open = 1'b0;
  int         mode_deadline = -1;
  int         wake_count;
  logic       wake_mode;
  real        wake_time;

  function automatic void reference_reset();
    edge_count = 0;
    bias_edge = -1;
    bias_race = 1'b0;
    mode_deadline = -1;
    for (int v = 0; v < 4; v++) begin
      mode_pipe[v] = 2'b00;
      mode_expected[v] = 1'b0;
      load_edge[v] = 0;
      mismatches[v] = 0;
      first_mismatch[v] = "";
    end
  endfunction

  function automatic bit variant_allowed(input int v);
    return (!v[0] || first_edge_race) && (!v[1] || bias_race);
  endfunction

  // Close a wake against its best variant
  function automatic void reference_close();
    int best;
    if (!wake_open) return;
    wake_open = 1'b0;
    best = 0;
    for (int v = 1; v < 4; v++)
      if (variant_allowed(v) && mismatches[v] < mismatches[best]) best = v;
    check(mismatches[best] == 0,
          $sformatf("wake at CNT=%0d MODE=%0b from %0.3f ns differs from the reference at %0d edges, %s",
                    wake_count, wake_mode, wake_time, mismatches[0], first_mismatch[0]));
  endfunction

  always @(EN) begin
    reference_close();
    reference_reset();
    wake_open = armed && EN;
    wake_count = CNT;
    wake_mode = MODE;
    wake_time = $realtime;
  end

  // Sample inputs at each edge, compare outputs just after it. The #0 lets the EN and
  // BIAS_OK blocks of the same instant run first; the DUT's flops update later still.
  always @(posedge gated_clock) begin : reference_step
    int n, hold, sync, start;
    logic mode_in, fc_expected, ready_expected;
    #0;
    edge_count++;
    edge_time = $realtime;
    n = edge_count;
    if (n == 1) first_edge_race = (edge_time == en_time);
    hold = (CNT < 4'd4) ? 4 : CNT;
    if (bias_edge < 0 && BIAS_OK === 1'b1) begin
      bias_edge = n;
      bias_race = (bias_rise_time == $realtime);
    end
    for (int v = 0; v < 4; v++) begin
      mode_in = (v[0] && n == 1) ? 1'b0 : MODE;
      if (mode_pipe[v][1] !== mode_expected[v]) load_edge[v] = n;
      mode_expected[v] = mode_pipe[v][1];
      mode_pipe[v] = {mode_pipe[v][0], mode_in};
    end
    #(SETTLE);
    if (wake_open && EN) begin
      for (int v = 0; v < 4; v++) begin
        if (bias_edge < 0) begin
          fc_expected = 1'b1;
          ready_expected = 1'b0;
        end else begin
          sync = bias_edge + (v[1] ? 2 : 1);
          start = (sync > load_edge[v]) ? sync : load_edge[v];
          fc_expected = (n < start + hold);
          ready_expected = (n >= start + hold + 1);
        end
        if (FC !== fc_expected || READY !== ready_expected || MODE_Q !== mode_expected[v]) begin
          if (mismatches[v] == 0)
            first_mismatch[v] = $sformatf("edge %0d want FC=%b READY=%b MODE_Q=%b got %b %b %b",
                                          n, fc_expected, ready_expected, mode_expected[v],
                                          FC, READY, MODE_Q);
          mismatches[v]++;
        end
      end

      // Check READY falls within three clock cycles of a MODE change
      if (n == mode_deadline) begin
        mode_deadline = -1;
        check(READY === 1'b0 && MODE_Q === MODE,
              {"READY still 1 three clock cycles after a MODE change (", state(), ")"});
      end
    end
  end

  always @(MODE)
    if (armed && EN && READY === 1'b1) mode_deadline = edge_count + 3;

  // Check no unknown output
  always @(FC or READY or MODE_Q or posedge CLK)
    if (armed)
      check(!($isunknown(FC) || $isunknown(READY) || $isunknown(MODE_Q)),
            {"x or z on an output (", state(), ")"});

  // Check outputs move only with a clock edge or EN
  always @(FC or READY or MODE_Q)
    if (armed) begin
      #0;
      check($realtime == edge_time || $realtime == en_time,
            {"output moved with no clock edge (", state(), ")"});
    end

  // Check EN acts at once
  always @(EN)
    if (armed) begin
      #(SETTLE);
      if (EN) check(FC === 1'b1 && READY === 1'b0, {"FC and READY at EN's rise (", state(), ")"});
      else check(FC === 1'b0 && READY === 1'b0 && MODE_Q === 1'b0,
                 {"reset at EN's fall (", state(), ")"});
    end

  // Check READY one edge after FC falls, with the gain settled
  int  fc_fall_edge = -1;
  real ready_time = -1.0;
  bit  gain_reported = 1'b0;

  always @(negedge FC) if (EN) fc_fall_edge = edge_count;

  always @(posedge READY) begin
    ready_time = $realtime;
    gain_reported = 1'b0;
    if (armed) begin
      check(fc_fall_edge == edge_count - 1 && edge_time == $realtime,
            $sformatf("READY rose at edge %0d, FC fell at edge %0d", edge_count, fc_fall_edge));
      check(gain_settled(),
            $sformatf("READY rose with S21 %0.2f dB, final %0.2f dB (CNT=%0d MODE_Q=%b, %0.3f ns after EN)",
                      s21_db, s21_final_db, CNT, MODE_Q, $realtime - wake_time));
      if (!gain_settled()) gain_reported = 1'b1;
    end
  end

  // Check the gain holds while READY is 1
  always @(s21_db or s21_final_db)
    if (armed && READY === 1'b1 && !gain_settled() && !gain_reported) begin
      #0.001;
      if (READY === 1'b1 && !gain_settled()) begin
        gain_reported = 1'b1;
        fail($sformatf("S21 %0.2f dB, final %0.2f dB while READY = 1", s21_db, s21_final_db));
      end
    end

  // Check MODE_Q never moves under READY = 1
  always @(MODE_Q)
    if (armed) begin
      #0.001;
      check(READY !== 1'b1, {"MODE_Q changed with READY = 1 (", state(), ")"});
    end

  // Track when the gain last entered its 1 dB band
  real gain_time = -1.0;
  bit  in_band = 1'b0;

  always @(s21_db or s21_final_db or EN) begin
    if (!EN) begin
      in_band = 1'b0;
      gain_time = -1.0;
    end else if (gain_settled() && !in_band) begin
      in_band = 1'b1;
      gain_time = $realtime;
    end else if (!gain_settled()) begin
      in_band = 1'b0;
    end
  end

  // Wait a count of edges of the gated clock
  task automatic edges(input int count);
    repeat (count) @(posedge gated_clock);
  endtask

  // Phase of EN after a rising clock edge; half a step keeps EN off the edge itself
  function automatic real phase_ns(input int phase);
    return (phase + 0.5) * T_CLK / PHASES;
  endfunction

  task automatic power_up(input logic mode, input logic [3:0] count, input int phase);
    MODE = mode;
    CNT = count;
    @(posedge CLK);
    #(phase_ns(phase));
    EN = 1'b1;
    wakes++;
  endtask

  task automatic power_down(input int phase);
    @(posedge CLK);
    #(phase_ns(phase));
    EN = 1'b0;
    repeat (2) @(posedge CLK);
  endtask

  // Wait for READY, bounded by a count of edges
  task automatic wait_ready(input string what);
    int n;
    n = 0;
    while (READY !== 1'b1 && n < MAX_EDGES) begin
      @(posedge gated_clock);
      #(SETTLE);
      n++;
    end
    check(READY === 1'b1, $sformatf("%s: no READY within %0d edges", what, MAX_EDGES));
  endtask

  // Change MODE after a rising edge, at a phase
  task automatic change_mode(input logic mode, input int phase);
    @(posedge gated_clock);
    #(phase_ns(phase));
    MODE = mode;
  endtask

  task automatic sweep();
    real ready_ns, gain_ns;
    $display("sweep: %0d counts, 2 modes, %0d phases", 16, PHASES);
    for (int count = 0; count < 16; count++)
      for (int mode = 0; mode < 2; mode++)
        for (int phase = 0; phase < PHASES; phase++) begin
          power_up(mode[0], count[3:0], phase);
          wait_ready($sformatf("sweep CNT=%0d MODE=%0d phase %0d", count, mode, phase));
          edges(8);
          ready_ns = (ready_time >= en_time) ? ready_time - en_time : -1.0;
          gain_ns = in_band ? gain_time - en_time : -1.0;
          check(in_band, "gain not within 1 dB 8 edges after READY");
          $display("wake CNT=%0d MODE=%0d phase=%0d ready_ns=%0.3f gain_ns=%0.3f",
                   count, mode, phase, ready_ns, gain_ns);
          power_down((phase * 7) % PHASES);
        end
  endtask

  initial begin
    int phase;
    $display("seq_model: sequencer with the LNA model, parameters %s", `LNA_PARAMS);
    // Reset by EN falling from unknown: an EN held at 0 from time 0 gives the flops no edge
    #1 EN = 1'b0;
    @(posedge CLK);
    armed = 1'b1;
    power_down(3);

    if ($test$plusargs("sweep")) begin
      sweep();
    end else begin
      // Wake at every CNT in both modes, at every fourth phase
      $display("seq_model: wake at every CNT, both modes, 8 phases each");
      for (int count = 0; count < 16; count++)
        for (int mode = 0; mode < 2; mode++)
          for (int k = 0; k < 8; k++) begin
            phase = (4 * k + count + 2 * mode) % PHASES;
            power_up(mode[0], count[3:0], phase);
            wait_ready($sformatf("CNT=%0d MODE=%0d phase %0d", count, mode, phase));
            edges(3);
            power_down((phase + 9) % PHASES);
          end

      // Change MODE after READY, both ways
      $display("seq_model: MODE changes after READY");
      for (int k = 0; k < 4; k++) begin
        power_up(1'b0, k == 3 ? 4'd15 : k[3:0], 11 + k);
        wait_ready("before a MODE change");
        change_mode(1'b1, 5 + k);
        wait_ready("after MODE 0 to 1");
        change_mode(1'b0, 20 + k);
        wait_ready("after MODE 1 to 0");
        edges(2);
        power_down(k);
      end

      // Change MODE in every cycle of a hold, both ways
      $display("seq_model: MODE changes in every cycle of a hold");
      for (int mode = 0; mode < 2; mode++)
        for (int cycle = 1; cycle <= 14; cycle++) begin
          power_up(mode[0], 4'd5, (cycle * 3) % PHASES);
          edges(cycle - 1);
          change_mode(~mode[0], (cycle * 11) % PHASES);
          wait_ready($sformatf("MODE change in cycle %0d", cycle));
          edges(2);
          power_down(cycle);
        end

      // Drop EN in every cycle of a hold
      $display("seq_model: EN dropping mid-hold");
      for (int cycle = 1; cycle <= 10; cycle++) begin
        power_up(1'b1, 4'd4, (cycle * 5) % PHASES);
        edges(cycle);
        #(phase_ns((cycle * 13) % PHASES));
        EN = 1'b0;
        repeat (2) @(posedge CLK);
      end
      power_up(1'b1, 4'd4, 9);
      wait_ready("wake after EN dropped mid-hold");
      power_down(9);

      // Stop the clock just after EN, mid-hold and after READY, high and low
      $display("seq_model: stopped clock");
      for (int level = 0; level < 2; level++)
        for (int stage = 0; stage < 3; stage++) begin
          power_up(1'b1, 4'd6, 17 + stage);
          if (stage == 1) edges(5);
          if (stage == 2) wait_ready("before the clock stops");
          if (level == 1) @(posedge CLK);
          else @(negedge CLK);
          #1;
          clock_running = 1'b0;
          #(40 * T_CLK);
          if (stage == 2)
            check(READY === 1'b1, {"READY held while the clock is stopped (", state(), ")"});
          else
            check(READY === 1'b0 && FC === 1'b1,
                  {"FC held while the clock is stopped (", state(), ")"});
          clock_running = 1'b1;
          wait_ready("after the clock resumed");
          edges(2);
          power_down(stage + level);
        end

      // Drop EN and wake again with the clock stopped
      power_up(1'b0, 4'd3, 4);
      edges(4);
      @(negedge CLK);
      clock_running = 1'b0;
      #5 EN = 1'b0;
      #20 EN = 1'b1;
      #(20 * T_CLK);
      check(FC === 1'b1 && READY === 1'b0,
            {"FC held in a wake begun with the clock stopped (", state(), ")"});
      clock_running = 1'b1;
      wait_ready("wake begun with the clock stopped");
      power_down(6);
    end

    $display("seq_model: %0d wakes, %0d checks, %0d failures", wakes, checks, failures);
    $finish;
  end

  // Bound the run by a count of clock cycles
  initial begin
    #(T_CLK * 80000);
    $fatal(1, "seq_model: did not finish");
  end
endmodule
