`timescale 1ns/1ps
`default_nettype none
// Reset test of wake_seq from power-up with unknown inputs and flops.
module wake_seq_reset_tb;

  localparam int LANES = 3;

  localparam realtime T_CLK     = 31.25;
  localparam realtime T_RESET   = 40.0;
  localparam realtime T_PD_LOW  = 200.0;
  localparam realtime T_START_2 = 255.0;
  localparam realtime T_RELEASE = 300.0;
  localparam realtime T_START_1 = 380.0;
  localparam realtime T_END     = 1000.0;

  logic             clk_free = 1'b0;
  logic             rst_n;
  logic             pd;
  logic [LANES-1:0] run = '0;
  wire  [LANES-1:0] clk;
  wire  [LANES-1:0] fc;

  int unknown_outputs = 0;
  int samples         = 0;
  int wakeups         = 0;

  always #(T_CLK / 2) clk_free = ~clk_free;

  // lane 0: CLK running from power-up
  // lane 1: CLK stopped low through the reset and its release, started later
  // lane 2: CLK unknown through the reset, started before the release
  assign clk[0] = clk_free;
  assign clk[1] = run[1] ? clk_free : 1'b0;
  assign clk[2] = run[2] ? clk_free : 1'bx;

  for (genvar i = 0; i < LANES; i++) begin : lane
    wake_seq dut (.clk(clk[i]), .rst_n(rst_n), .pd(pd), .fc(fc[i]));
  end

  // Lanes start their clocks while clk_free is low, so the start is no edge.
  initial begin
    #(T_RESET);
    rst_n = 1'b0;
    #(T_PD_LOW - T_RESET);
    pd = 1'b0;
    #(T_START_2 - T_PD_LOW);
    run[2] = 1'b1;
    #(T_RELEASE - T_START_2);
    rst_n = 1'b1;
    #(T_START_1 - T_RELEASE);
    run[1] = 1'b1;
  end

  // X or Z on fc, every nanosecond from the reset on
  initial begin
    #(T_RESET + 0.5);
    forever begin
      for (int i = 0; i < LANES; i++) begin
        samples++;
        if ($isunknown(fc[i])) begin
          if (unknown_outputs < 10)
            $display("unknown: lane %0d at %0.3f ns: fc %b", i, $realtime, fc[i]);
          unknown_outputs++;
        end
      end
      #1;
    end
  end

  initial begin
    #(T_END);
    for (int i = 0; i < LANES; i++) begin
      if (fc[i] === 1'b0) wakeups++;
      else $display("no wake-up: lane %0d: fc %b at %0.3f ns", i, fc[i], $realtime);
    end
    $display("reset_samples = %0d", samples);
    $display("reset_wakeups = %0d", wakeups);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

`default_nettype wire
