// LNA model bench
`timescale 1ns/1ps

module tb_lna_model #(parameter int CNT = 2);
  localparam real TCLK = 31.25;

  logic en = 1'b0, mode = 1'b1, clk = 1'b0;
  logic fc, mode_q, ready, bias_ok;
  real  s21_db, s21_final_db, nf_db, idd_ma;

  lna_seq sequencer (.EN(en), .MODE(mode), .CLK(clk), .CNT(4'(CNT)), .BIAS_OK(bias_ok), .FC(fc),
                     .MODE_Q(mode_q), .READY(ready));

  lna_model model (.en, .mode_q, .fc, .bias_ok, .s21_db, .s21_final_db, .nf_db,
                                      .idd_ma);

  always #(TCLK / 2) clk = ~clk;

  // Wake from power-down in one mode: EN to READY, which must come with S21 within 1 dB; an early
  // READY counts the whole window, as the wake bench does
  task automatic wake(input logic high, output real wake_ns, output real ready_ns);
    real t_en, t_ready, t_inside;
    bit in_band;
    mode = high;
    en = 1'b0;
    #(6 * TCLK);
    @(posedge clk);
    #1.0;
    en = 1'b1;
    t_en = $realtime;
    t_ready = -1.0;
    t_inside = -1.0;
    repeat (3200) begin
      #0.25;
      if (ready && t_ready < 0.0) t_ready = $realtime;
      in_band = (s21_db > s21_final_db - 1.0) && (s21_db < s21_final_db + 1.0);
      if (!in_band) t_inside = -1.0;
      else if (t_inside < 0.0) t_inside = $realtime;
    end
    if (t_ready < 0.0 || t_inside < 0.0)
      $fatal(1, "tb_lna_model: %s-mode wake did not finish", high ? "high" : "low");
    ready_ns = t_ready - t_en;
    wake_ns = (t_ready >= t_inside) ? t_ready - t_en : 800.0;
  endtask

  real wake_high_ns, wake_low_ns, ready_high_ns, ready_low_ns;
  real idd_pd_ma, idd_high_ma, idd_low_ma, s21_high_db, s21_low_db, nf_high_db, nf_low_db;

  initial begin
    // Power-down current
    #(4 * TCLK);
    idd_pd_ma = idd_ma;
    $display("model: power-down read");

    // High mode
    wake(1'b1, wake_high_ns, ready_high_ns);
    s21_high_db = s21_final_db;
    nf_high_db = nf_db;
    idd_high_ma = idd_ma;
    $display("model: high-mode wake done");

    // Low mode
    wake(1'b0, wake_low_ns, ready_low_ns);
    s21_low_db = s21_final_db;
    nf_low_db = nf_db;
    idd_low_ma = idd_ma;
    $display("model: low-mode wake done");

    // Figures, one a line
    $display("s21_model_high_db = %.4f", s21_high_db);
    $display("s21_model_low_db = %.4f", s21_low_db);
    $display("s21_model_band_high_db = %.4f", model.s21_band_min(1'b1));
    $display("s21_model_band_low_db = %.4f", model.s21_band_min(1'b0));
    $display("s21_model_fc_high_db = %.4f", model.s21_fc_high_db);
    $display("s21_model_fc_low_db = %.4f", model.s21_fc_low_db);
    $display("nf_model_high_db = %.4f", nf_high_db);
    $display("nf_model_low_db = %.4f", nf_low_db);
    $display("idd_model_high_ma = %.4f", idd_high_ma);
    $display("idd_model_low_ma = %.4f", idd_low_ma);
    $display("idd_model_pd_ua = %.5f", 1.0e3 * idd_pd_ma);
    $display("p_high_mw = %.4f", idd_high_ma * model.param("vdd_v"));
    $display("ready_model_ns = %.2f", ready_high_ns);
    $display("ready_model_ns = %.2f", ready_low_ns);
    $display("wake_model_ns = %.2f", wake_high_ns);
    $display("wake_model_ns = %.2f", wake_low_ns);
    $finish;
  end

endmodule
