// lna_seq: wake-up sequencer of the Cerulean-wake LNA.
//
// EN low resets everything asynchronously (FC = 0, MODE_Q = 0, READY = 0) and stops the clock
// (CLK AND EN at the clock root, one kit AND cell in the gate-level netlist).
// FC = EN & ~done, so FC rises with EN before any clock edge. READY is a flip-flop that follows
// done one clock edge later: the gain settles about 2 ns after the fast-charge switches open
// (their charge injection; with FC = 1 the gain is about 8 dB low), so READY rises one CLK cycle
// after FC falls, when the gain it promises is there.
// BIAS_OK and MODE pass two flip-flops each. The BIAS_OK synchroniser, the counter, done and READY
// are also reset asynchronously while BIAS_OK is low, so flops that power up with done = 1 after a
// supply ramp still give FC = 1, READY = 0 until the bias is up.
// Once BIAS_OK is synchronised, max(CNT, 1) clock edges later done = 1 (FC = 0), and one edge after
// that READY = 1.
// Whenever the synchronised MODE differs from MODE_Q (during the hold or after it), one clock edge
// loads MODE_Q, restarts the count from zero and clears done and READY (FC = 1, READY = 0), so the
// bias never moves while READY = 1 and a late MODE change gets a full hold of its own.
`timescale 1ns/1ps

module lna_seq (
    input  logic       EN,       // 1 = on; 0 = asynchronous reset and clock stop
    input  logic       MODE,     // 1 = high sensitivity, 0 = low power (asynchronous)
    input  logic       CLK,      // bench clock, 32 MHz
    input  logic [3:0] CNT,      // hold after the bias is up, in CLK cycles (0 means 1)
    input  logic       BIAS_OK,  // from bias_gen: reference running (asynchronous)
    output logic       FC,       // fast-charge switches closed
    output logic       MODE_Q,   // mode applied to bias_gen
    output logic       READY     // hold over, gain settled
);

  // Clock root: CLK gated by EN. Synthesis (SYNTHESIS is defined by Yosys's readers) takes the
  // kit cell by name, with EN on pin A (the NAND's NMOS next to its output, at 0 while powered
  // down) and CLK on pin B (the NMOS at VSS), so a running CLK charges no node from VDD.
  logic gclk;
`ifdef SYNTHESIS
  sg13g2_and2_1 u_clk_gate (.X(gclk), .A(EN), .B(CLK));
`else
  assign gclk = CLK & EN;
`endif

  // Asynchronous resets: EN alone; EN and BIAS_OK for the bias synchroniser, counter, done and
  // READY.
  logic rst_en_n, rst_bias_n;
  assign rst_en_n   = EN;
  assign rst_bias_n = EN & BIAS_OK;

  // BIAS_OK synchroniser (reset synchroniser form: D = 1, cleared while BIAS_OK is low).
  logic bias_s1, bias_s2;
  always_ff @(posedge gclk or negedge rst_bias_n)
    if (!rst_bias_n) begin
      bias_s1 <= 1'b0;
      bias_s2 <= 1'b0;
    end else begin
      bias_s1 <= 1'b1;
      bias_s2 <= bias_s1;
    end

  // MODE synchroniser and the applied mode.
  logic mode_s1, mode_s2, mode_q;
  always_ff @(posedge gclk or negedge rst_en_n)
    if (!rst_en_n) begin
      mode_s1 <= 1'b0;
      mode_s2 <= 1'b0;
      mode_q  <= 1'b0;
    end else begin
      mode_s1 <= MODE;
      mode_s2 <= mode_s1;
      mode_q  <= mode_s2;      // loads whenever the synchronised MODE differs
    end

  logic mode_chg;
  assign mode_chg = mode_s2 ^ mode_q;

  // Hold length: max(CNT, 1) edges after the bias synchroniser output is 1.
  logic [3:0] target;
  assign target = (CNT == 4'd0) ? 4'd1 : CNT;

  logic [3:0] count;
  logic       done, ready_q;
  always_ff @(posedge gclk or negedge rst_bias_n)
    if (!rst_bias_n) begin
      count   <= 4'd0;
      done    <= 1'b0;
      ready_q <= 1'b0;
    end else if (mode_chg) begin
      count   <= 4'd0;         // a new mode gets a full hold of its own
      done    <= 1'b0;
      ready_q <= 1'b0;         // READY falls on the edge where MODE_Q loads
    end else begin
      ready_q <= done;         // one edge after FC falls: the gain has settled
      if (bias_s2 && !done) begin
        count <= count + 4'd1;
        done  <= ({1'b0, count} + 5'd1 >= {1'b0, target});
      end
    end

  assign FC     = EN & ~done;
  assign READY  = ready_q;
  assign MODE_Q = mode_q;

endmodule
