`timescale 1ns/1ps
`default_nettype none
// wake_seq: wake-up sequencer of gayal-front. Holds the bias fast-charge
// switch closed (fc = 1) in sleep and for N_FC clock cycles after wake-up,
// then opens it and stops its own clock.
//
// Sleep = PD high or RST_N low (reset is treated as sleep). Sleep, however
// short, asynchronously sets both synchroniser flops and fc and clears the
// counter, so every PD or reset pulse runs a full count (review R7).
// Release (PD low and RST_N high) goes through the two synchroniser flops;
// fc then stays 1 for N_FC cycles and falls on the (N_FC + 2)-th rising CLK
// edge after the release.
//
// Clock gate (review R1): the flops see CLK only from the release of PD or
// RST_N until fc opens; no flop toggles in sleep or while active. The gate
// is a latch transparent while CLK is low and an AND, written in RTL (the
// stock platform lists sg13g2_lgcp_1 as dont_use).
//
// Interface rule: after RST_N rises with PD low (or PD falls), CLK must run
// for at least N_FC + 3 cycles; a reset while active restarts the count, as
// sleep does.
module wake_seq #(
    // From the model (model/n_fc.txt, make nfc): VB1 and VB3 settle within
    // 2 mV 196 ns after the release at ss_cold, the slowest corner, and fc
    // opens no earlier than N_FC + 1 periods of 31.25 ns after it (a release
    // just before a rising edge), so N_FC = 6 leaves 22 ns.
    parameter int N_FC = 6
) (
    input  logic clk,    // 32 MHz from the bench; may stop in sleep
    input  logic rst_n,  // active-low reset, treated as sleep
    input  logic pd,     // 1 = sleep
    output logic fc      // 1 = fast-charge switch closed
);

  localparam int CW = (N_FC > 1) ? $clog2(N_FC) : 1;

  logic          sleep;     // asynchronous set of every flop
  logic [1:0]    sync;      // release synchroniser, sync[1] is its output
  logic [CW-1:0] cnt;       // cycles of fc held after the release
  logic          en;        // clock wanted: released and fc still closed
  logic          en_l;      // en latched while clk is low
  logic          gclk;      // gated clock of every flop

  assign sleep = pd | ~rst_n;

  // Asynchronous term in en is needed to start a stopped clock: a release
  // near a rising CLK edge can at worst disturb sync[0] (the first
  // synchroniser stage); every other flop has D = Q on that first edge.
  assign en = fc & ~sleep;

  always_latch begin
    if (!clk) en_l = en;
  end

  assign gclk = clk & en_l;

  // Asynchronous set, synchronous release (D = 0 once sleep has gone).
  always_ff @(posedge gclk or posedge sleep) begin
    if (sleep) sync <= 2'b11;
    else       sync <= {sync[0], 1'b0};
  end

  // Count N_FC cycles after sync[1] falls; fc falls on the last one.
  always_ff @(posedge gclk or posedge sleep) begin
    if (sleep) begin
      cnt <= '0;
      fc  <= 1'b1;
    end else if (!sync[1]) begin
      if (cnt == CW'(N_FC - 1)) fc  <= 1'b0;
      else                      cnt <= cnt + 1'b1;
    end
  end

endmodule

`default_nettype wire
