// Sequencer reset test
`timescale 1ns/1ps

module tb_seq_reset;
  localparam real T_CLK = 31.25;
  localparam int CASES = 7;

  // One sequencer a case, each starting with every flop unknown
  logic [CASES-1:0]      en, mode, clk, bias_ok;
  logic [CASES-1:0][3:0] cnt;
  wire  [CASES-1:0]      fc, mode_q, ready;
  bit   [CASES-1:0]      armed = '0;

  for (genvar i = 0; i < CASES; i++) begin : bench
    lna_seq dut (.EN(en[i]), .MODE(mode[i]), .CLK(clk[i]), .CNT(cnt[i]), .BIAS_OK(bias_ok[i]),
                 .FC(fc[i]), .MODE_Q(mode_q[i]), .READY(ready[i]));
  end

  int unknown = 0, samples = 0;

  function automatic void sample(input int i, input string when);
    int bad;
    bad = $isunknown(fc[i]) + $isunknown(mode_q[i]) + $isunknown(ready[i]);
    samples++;
    unknown += bad;
    if (bad != 0)
      $display("UNKNOWN t=%0.3f ns case %0d %s: FC=%b MODE_Q=%b READY=%b (EN=%b CLK=%b BIAS_OK=%b MODE=%b)",
               $realtime, i, when, fc[i], mode_q[i], ready[i], en[i], clk[i], bias_ok[i], mode[i]);
  endfunction

  // Sample every armed case 1 ps after an output change, once the instant has settled, and
  // eight times a cycle
  always @(fc or mode_q or ready) begin
    #0.001;
    for (int i = 0; i < CASES; i++)
      if (armed[i]) sample(i, "after a change");
  end

  initial forever begin
    #(T_CLK / 8);
    for (int i = 0; i < CASES; i++)
      if (armed[i]) sample(i, "periodic");
  end

  // Run a clock for the cases that have one
  bit [CASES-1:0] clock_running = '0;
  logic clock = 1'b0;
  initial forever begin
    #(T_CLK / 2);
    clock = ~clock;
    for (int i = 0; i < CASES; i++)
      if (clock_running[i]) clk[i] = clock;
  end

  // Reset one case: EN falls from what it was, and the check starts
  task automatic reset(input int i);
    en[i] = 1'b0;
    armed[i] = 1'b1;
  endtask

  initial begin
    $display("seq_reset: %0d power-up cases, reset by EN low", CASES);

    // Power up each case its own way
    #1;
    $display("seq_reset: reset with the clock running, stopped low and stopped high");
    mode[0] = 1'b0; bias_ok[0] = 1'b0; cnt[0] = 4'd2; clock_running[0] = 1'b1;
    reset(0);
    clk[1] = 1'b0;
    reset(1);
    clk[2] = 1'b1; mode[2] = 1'b1; bias_ok[2] = 1'b1; cnt[2] = 4'd15;
    reset(2);

    $display("seq_reset: reset after running unreset, and with BIAS_OK unknown");
    mode[3] = 1'b1; bias_ok[3] = 1'b1; cnt[3] = 4'd0; clock_running[3] = 1'b1;
    en[3] = 1'b1;
    en[6] = 1'b1; clock_running[6] = 1'b1; mode[6] = 1'b0; cnt[6] = 4'd3;
    #(5 * T_CLK);
    reset(3);
    reset(6);

    $display("seq_reset: reset on a clock edge, and before the clock starts");
    mode[4] = 1'b0; bias_ok[4] = 1'b0; cnt[4] = 4'd1;
    @(posedge clock);
    clock_running[4] = 1'b1;
    clk[4] = 1'b1;
    reset(4);
    #(3 * T_CLK);
    reset(5);
    #(4 * T_CLK);
    mode[5] = 1'b1; bias_ok[5] = 1'b0; cnt[5] = 4'd4; clock_running[5] = 1'b1;

    // Hold reset a few cycles, then wake every case with known inputs
    #(4 * T_CLK);
    $display("seq_reset: wake from reset, MODE change, power down");
    for (int i = 0; i < CASES; i++) begin
      mode[i] = i[0];
      cnt[i] = i[3:0];
      bias_ok[i] = 1'b0;
      clock_running[i] = 1'b1;
    end
    @(negedge clock);
    #3 en = '1;
    #50 bias_ok = '1;
    #(30 * T_CLK);
    mode = ~mode;
    #(30 * T_CLK);
    en = '0;
    bias_ok = '0;
    #(4 * T_CLK);

    $display("seq_reset: %0d samples, %0d unknown", samples, unknown);
    $finish;
  end

  // Bound the run by a count of clock cycles
  initial begin
    #(T_CLK * 1000);
    $fatal(1, "seq_reset: did not finish");
  end
endmodule
