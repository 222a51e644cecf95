// Wake-up sequencer
`timescale 1ns/1ps

module lna_seq (
    input  logic       EN,       // 1 = on; 0 = asynchronous reset and clock stop
    input  logic       MODE,     // 1 = high sensitivity, 0 = low power (asynchronous)
    input  logic       CLK,      // bench clock, 32 MHz
    input  logic [3:0] CNT,      // hold after the bias is up, in CLK cycles (values below 4 count 4)
    input  logic       BIAS_OK,  // from bias_gen: reference running (asynchronous)
    output logic       FC,       // fast-charge switches closed
    output logic       MODE_Q,   // mode applied to bias_gen
    output logic       READY     // hold over, gain settled
);

  // Clock root: CLK gated by EN
  // Synthesis takes the kit cell by name with EN on pin A, the NMOS next to the output, so that a
  // running CLK charges no node from VDD while powered down.
  logic gclk;
`ifdef SYNTHESIS
  sg13g2_and2_1 u_clk_gate (.X(gclk), .A(EN), .B(CLK));
`else
  assign gclk = CLK & EN;
`endif

  // Asynchronous resets
  // BIAS_OK low also clears the count, so flops that power up with done = 1 still give FC = 1.
  logic rst_en_n, rst_bias_n;
  assign rst_en_n   = EN;
  assign rst_bias_n = EN & BIAS_OK;

  // BIAS_OK synchroniser
  logic bias_s1, bias_s2;
  always_ff @(posedge gclk or negedge rst_bias_n)
    if (!rst_bias_n) begin
      bias_s1 <= 1'b0;
      bias_s2 <= 1'b0;
    end else begin
      bias_s1 <= 1'b1;
      bias_s2 <= bias_s1;
    end

  // MODE synchroniser and the applied mode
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

  // Hold of max(CNT, 4) edges
  // A shorter hold opened the switches while VB still slewed (low mode, ss_cold), and the gain then
  // trailed READY by 150 ns, so CNT below 4 counts 4.
  localparam logic [3:0] MIN_HOLD = 4'd4;
  logic [3:0] target;
  assign target = (CNT < MIN_HOLD) ? MIN_HOLD : CNT;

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
      ready_q <= done;         // one edge after FC falls: the gates settle after the switches' charge injection
      if (bias_s2 && !done) begin
        count <= count + 4'd1;
        done  <= ({1'b0, count} + 5'd1 >= {1'b0, target});
      end
    end

  assign FC     = EN & ~done;
  assign READY  = ready_q;
  assign MODE_Q = mode_q;

endmodule
