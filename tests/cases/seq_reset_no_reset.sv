// Sequencer stand-in with an unreset READY flop
`timescale 1ns/1ps

module lna_seq (
    input  logic       EN,
    input  logic       MODE,
    input  logic       CLK,
    input  logic [3:0] CNT,
    input  logic       BIAS_OK,
    output logic       FC,
    output logic       MODE_Q,
    output logic       READY
);

  logic gclk, mode_q, ready_q;
  assign gclk = CLK & EN;

  always_ff @(posedge gclk or negedge EN)
    if (!EN) mode_q <= 1'b0;
    else mode_q <= MODE;

  // READY's flop has no reset: unknown until the first clock edge with EN high
  always_ff @(posedge gclk)
    ready_q <= BIAS_OK;

  assign FC = EN & ~ready_q;
  assign MODE_Q = mode_q;
  assign READY = ready_q;

endmodule
