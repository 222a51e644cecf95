// Sequencer smoke bench
// Prints "lna_seq_smoke: N passed, N failed" and calls $fatal on a failure.
`timescale 1ns/1ps

module tb_lna_seq;
  localparam real TCLK = 31.25;          // 32 MHz

  logic       EN, BIAS_OK;                 // start unknown, then 0: the first reset
  logic       MODE = 1'b0, CLK = 1'b0;
  logic [3:0] CNT = 4'd0;
  wire        FC, MODE_Q, READY;

  lna_seq dut (.EN, .MODE, .CLK, .CNT, .BIAS_OK, .FC, .MODE_Q, .READY);

  always #(TCLK / 2) CLK = ~CLK;

  int n_pass = 0, n_fail = 0;
  bit armed = 1'b0;                      // x/z monitor on once the first reset has been applied

  task automatic fail(input string msg);
    n_fail++;
    $display("FAIL t=%0.3f ns: %s (EN=%b BIAS_OK=%b MODE=%b FC=%b READY=%b MODE_Q=%b)",
             $realtime, msg, EN, BIAS_OK, MODE, FC, READY, MODE_Q);
  endtask

  task automatic expect3(input logic fc, input logic rdy, input logic mq, input string msg);
    if (FC === fc && READY === rdy && MODE_Q === mq) n_pass++;
    else fail($sformatf("%s: want FC=%b READY=%b MODE_Q=%b", msg, fc, rdy, mq));
  endtask

  // Any x/z on an output after reset fails, checked on every output change and at each edge.
  always @(FC or READY or MODE_Q or posedge CLK)
    if (armed && ($isunknown(FC) || $isunknown(READY) || $isunknown(MODE_Q)))
      fail("x/z on an output");

  // MODE_Q may change only together with READY = 0 (same edge), never while READY stays 1.
  always @(MODE_Q)
    if (armed) begin
      #0.001;
      if (READY !== 1'b0) fail("MODE_Q changed with READY = 1");
    end

  // Step to 2 ns after the next rising CLK edge (outputs settled, inputs may change).
  task automatic tick();
    @(posedge CLK);
    #2;
  endtask

  // Power down: EN low resets at once, whatever the clock does.
  task automatic power_down();
    @(negedge CLK);
    #3;
    EN = 1'b0;
    BIAS_OK = 1'b0;
    #0.5;
    expect3(1'b0, 1'b0, 1'b0, "EN low resets at once");
    repeat (3) tick();
    expect3(1'b0, 1'b0, 1'b0, "stays reset with CLK running and EN low");
  endtask

  // Wake with the given mode and count; BIAS_OK rises bias_edges edges after EN. Checks every
  // edge until the expected READY edge plus two. hold = max(CNT, 4).
  // Edge 1 is the first after EN. MODE_Q = mode from edge 3. BIAS_OK before edge b:
  // synchroniser out at b+1, count edges b+2 .. b+1+hold, FC falls at edge b+1+hold (later if a
  // mode load, edge 3 when mode = 1, restarts the count after the synchroniser), READY one edge
  // after FC falls.
  task automatic wake(input logic mode, input logic [3:0] cnt, input int bias_edges);
    int hold, b, fc_edge, rdy_edge, e;
    hold = (cnt < 4) ? 4 : cnt;
    CNT = cnt;
    MODE = mode;
    @(negedge CLK);
    #3;
    EN = 1'b1;
    #0.5;
    expect3(1'b1, 1'b0, 1'b0, "FC rises with EN before any clock");
    b = bias_edges + 1;
    fc_edge = b + 1 + hold;
    if (mode && 3 > b + 1) fc_edge = 3 + hold;    // a mode load after the synchroniser restarts
    rdy_edge = fc_edge + 1;
    for (e = 1; e <= rdy_edge + 2; e++) begin
      if (e == bias_edges + 1) begin
        // raise BIAS_OK between edge e-1 and edge e
        #10 BIAS_OK = 1'b1;
      end
      tick();
      expect3(e < fc_edge, e >= rdy_edge, (e >= 3) ? mode : 1'b0,
              $sformatf("wake mode=%0b CNT=%0d edge %0d (FC falls at %0d, READY at %0d)",
                        mode, cnt, e, fc_edge, rdy_edge));
    end
  endtask

  // MODE change while READY = 1: READY falls within three edges, MODE_Q loads and FC rises on
  // that edge, the count restarts, FC falls hold edges later and READY returns one edge after.
  task automatic mode_change_after_ready(input logic newmode, input int hold);
    int e;
    @(negedge CLK);
    #5;
    MODE = newmode;
    for (e = 1; e <= 3 + hold + 2; e++) begin
      tick();
      // MODE before edge 1: s1 at 1, s2 at 2, MODE_Q and restart at 3, FC falls at 3 + hold,
      // READY again at 3 + hold + 1
      expect3(e >= 3 && e < 3 + hold, e < 3 || e > 3 + hold, (e >= 3) ? newmode : ~newmode,
              $sformatf("MODE->%0b after READY, edge %0d", newmode, e));
    end
  endtask

  initial begin
    int k, e, hold, restart;
    $display("lna_seq smoke bench");
    // Start: everything unknown; EN and BIAS_OK falling from x to 0 are the reset.
    #0.5;
    EN = 1'b0;
    BIAS_OK = 1'b0;
    #0.5;
    armed = 1'b1;
    expect3(1'b0, 1'b0, 1'b0, "reset with EN low at start");
    repeat (2) tick();

    // 1. Wake in low mode, CNT = 0 (counts 4), and CNT = 4.
    wake(1'b0, 4'd0, 3);
    power_down();
    wake(1'b0, 4'd4, 3);
    power_down();
    // High mode, CNT = 4, BIAS_OK before edge 1: synchroniser out at 2, count from 3, but the
    // mode load at edge 3 restarts it (FC falls at 7, not 6; READY at 8).
    wake(1'b1, 4'd4, 0);
    // 2. MODE change after READY, both ways.
    mode_change_after_ready(1'b0, 4);
    mode_change_after_ready(1'b1, 4);
    power_down();

    // 3. EN dropping mid-hold, then a full wake again.
    CNT = 4'd6;
    MODE = 1'b0;
    @(negedge CLK); #3; EN = 1'b1;
    #20 BIAS_OK = 1'b1;
    repeat (5) tick();
    expect3(1'b1, 1'b0, 1'b0, "mid-hold before EN drops");
    power_down();
    wake(1'b0, 4'd6, 2);
    power_down();

    // 4. A MODE change landing in each cycle of a hold (CNT = 5) restarts the count from its
    // load edge L; MODE set before edge L - 2. Without it FC falls at edge 7 (hold edges 3..7)
    // and READY rises at 8; L = 3..7 lands in the hold, L = 8 on the edge READY would rise
    // (READY stays 0), L = 9, 10 after READY (READY falls at L). With the load, FC falls at
    // L + 5 and READY rises at L + 6.
    for (k = 0; k < 8; k++) begin
      CNT = 4'd5;
      hold = 5;
      MODE = 1'b0;
      restart = 3 + k;
      @(negedge CLK); #3; EN = 1'b1;
      #10 BIAS_OK = 1'b1;                // before edge 1: synchroniser out at edge 2
      for (e = 1; e <= restart + hold + 2; e++) begin
        if (e == restart - 2) begin
          @(negedge CLK);
          MODE = 1'b1;
        end
        tick();
        expect3(!((e >= 7 && e < restart) || e >= restart + hold),
                (e >= 8 && e < restart) || e > restart + hold, (e >= restart) ? 1'b1 : 1'b0,
                $sformatf("MODE load at edge %0d, edge %0d", restart, e));
      end
      power_down();
    end

    // 5. Start with EN high and done forced to 1 while BIAS_OK is low (flops after a supply
    // ramp). The asynchronous BIAS_OK reset clears done; READY stays 0 until the bias is up.
    EN = 1'b1;
    MODE = 1'b0;
    CNT = 4'd3;
    BIAS_OK = 1'b0;
    @(negedge CLK);
    force dut.done = 1'b1;
    #1;
    expect3(1'b0, 1'b0, 1'b0, "done forced to 1 with BIAS_OK low: READY stays 0");
    release dut.done;                    // RTL keeps the forced 1 until the next clock edge
    tick();
    expect3(1'b1, 1'b0, 1'b0, "done forced to 1 with BIAS_OK low: cleared at the first edge");
    repeat (4) begin
      tick();
      expect3(1'b1, 1'b0, 1'b0, "done forced to 1: held while BIAS_OK is low");
    end
    @(negedge CLK); BIAS_OK = 1'b1;      // synchroniser out at edge 2; CNT = 3 counts 4: FC falls at 6, READY at 7
    for (e = 1; e <= 9; e++) begin
      tick();
      expect3(e < 6, e >= 7, 1'b0, $sformatf("after forced done, edge %0d", e));
    end
    // 6. BIAS_OK dropping while READY = 1 restarts the hold (the reset of done).
    #3 BIAS_OK = 1'b0;
    #0.5;
    expect3(1'b1, 1'b0, 1'b0, "BIAS_OK low clears READY at once");
    power_down();

    $display("lna_seq_smoke: %0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "lna_seq smoke bench failed");
    $finish;
  end

  // Limit by count of clock cycles, not by wall time.
  initial begin
    #(TCLK * 2000);
    $fatal(1, "lna_seq smoke bench did not finish");
  end
endmodule
