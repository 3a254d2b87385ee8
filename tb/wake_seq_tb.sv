`timescale 1ns/1ps
`default_nettype none
// Self-checking bench of wake_seq against its own reference model.
module wake_seq_tb;

  // Typed here on purpose, not taken from the DUT, so that an off-by-one in
  // the RTL (its count or its parameter default) shows up as a mismatch.
  localparam int N_FC        = 6;
  localparam int SYNC_STAGES = 2;
  localparam int OPEN_EDGE   = SYNC_STAGES + N_FC;

  localparam realtime T_CLK = 31.25;

  // Times after a rising edge: 2 and 17.6 ns put a 12 ns pulse wholly in the
  // high and the low phase (falling edge at 15.625 ns).
  localparam realtime IN_HIGH = 2.0;
  localparam realtime IN_LOW  = 17.6;
  localparam realtime SHORT   = 12.0;

  logic clk     = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n;
  logic pd;
  wire  fc;

  wire  sleep = pd | ~rst_n;

  int    failures     = 0;
  int    cases        = 0;
  int    gated_sleep  = 0;
  int    gated_active = 0;
  string case_name    = "power_up";
  int    case_start   = 0;

  // The DUT keeps its own default N_FC: the bench checks the committed value.
  wake_seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .fc(fc));

  // CLK on a fixed grid; it stops at whatever level it has while clk_run is low
  always #(T_CLK / 2) if (clk_run) clk = ~clk;

  // reference model
  int   ref_edges = 0;
  logic ref_fc;

  always @(posedge clk or posedge sleep) begin
    if (sleep)                      ref_edges <= 0;
    else if (ref_edges < OPEN_EDGE) ref_edges <= ref_edges + 1;
  end

  assign ref_fc = (ref_edges < OPEN_EDGE);

  // rising CLK edge on which the DUT's fc fell, counted from the release
  int edges_since_release = 0;
  int opened_at           = -1;

  always @(posedge clk or posedge sleep) begin
    if (sleep) begin
      edges_since_release = 0;
      opened_at = -1;
    end else begin
      edges_since_release++;
    end
  end

  always @(negedge fc) opened_at = edges_since_release;

  // gated-clock edges in sleep and with fc open
  always @(posedge dut.gclk) begin
    if (sleep === 1'b1)   gated_sleep++;
    else if (fc === 1'b0) gated_active++;
  end

  // comparison
  task automatic compare(input string where);
    if (fc !== ref_fc) begin
      failures++;
      $display("mismatch: case %s, %s at %0.3f ns: fc %b, reference %b",
               case_name, where, $realtime, fc, ref_fc);
    end
  endtask

  always @(posedge clk) #1 compare("rising CLK");
  always @(negedge clk) #1 compare("falling CLK");
  always @(pd or rst_n) #1 compare("PD or RST_N");

  task automatic check_opened();
    if (fc !== 1'b0 || opened_at != OPEN_EDGE) begin
      failures++;
      $display("failed: case %s at %0.3f ns: fc %b, opened on rising edge %0d after the release, expected %0d",
               case_name, $realtime, fc, opened_at, OPEN_EDGE);
    end
  endtask

  // stimulus helpers
  task automatic begin_case(input string name);
    if (cases > 0)
      $display("case %s: %0d failures", case_name, failures - case_start);
    case_name  = name;
    case_start = failures;
    cases++;
  endtask

  task automatic edges(input int n, input realtime delay);
    repeat (n) @(posedge clk);
    #(delay);
  endtask

  task automatic sleep_for(input int n, input realtime release_delay);
    edges(1, 7.0);
    pd = 1'b1;
    edges(n, release_delay);
    pd = 1'b0;
  endtask

  // Wait one edge past the opening edge, then check it.
  task automatic finish_count();
    edges(OPEN_EDGE + 1, 7.0);
    check_opened();
  endtask

  // CLK stops at the level it has `stop_at` ns after an edge, RST_N pulses, then CLK restarts
  task automatic reset_with_clock_stopped(input realtime stop_at);
    edges(5, stop_at);
    clk_run = 1'b0;
    #40;
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
    #50;
    clk_run = 1'b1;
    finish_count();
  endtask

  task automatic pd_pulse(input realtime width);
    pd = 1'b1;
    #(width);
    pd = 1'b0;
  endtask

  initial begin
    // power-up in sleep
    #2;
    rst_n = 1'b0;
    pd    = 1'b1;
    edges(3, 9.0);
    rst_n = 1'b1;

    // full counts, long sleep and long active with CLK running
    begin_case("full_count_high_phase");
    sleep_for(40, 7.0);
    finish_count();
    edges(40, 7.0);

    begin_case("full_count_low_phase");
    sleep_for(5, 23.0);
    finish_count();

    // PD raised again k edges after the release
    for (int k = N_FC - 1; k <= N_FC + 3; k++) begin
      begin_case($sformatf("pd_again_after_%0d", k));
      sleep_for(3, 7.0);
      edges(k, 9.0);
      pd = 1'b1;
      edges(3, 23.0);
      pd = 1'b0;
      finish_count();
    end

    begin_case("pd_during_count");
    sleep_for(3, 7.0);
    edges(4, 23.0);
    pd = 1'b1;
    edges(2, 11.0);
    pd = 1'b0;
    finish_count();

    // PD pulses shorter than a clock period
    begin_case("pd_pulse_high_phase_active");
    edges(3, IN_HIGH);
    pd_pulse(SHORT);
    finish_count();

    begin_case("pd_pulse_low_phase_active");
    edges(3, IN_LOW);
    pd_pulse(SHORT);
    finish_count();

    begin_case("pd_pulse_high_phase_count");
    sleep_for(3, 7.0);
    edges(4, IN_HIGH);
    pd_pulse(SHORT);
    finish_count();

    begin_case("pd_pulse_low_phase_count");
    sleep_for(3, 7.0);
    edges(4, IN_LOW);
    pd_pulse(SHORT);
    finish_count();

    // reset in the count
    begin_case("reset_mid_count");
    sleep_for(3, 7.0);
    edges(4, 23.0);
    rst_n = 1'b0;
    #45;
    rst_n = 1'b1;
    finish_count();

    begin_case("reset_pulse_mid_count");
    sleep_for(3, 7.0);
    edges(4, IN_LOW);
    rst_n = 1'b0;
    #(SHORT);
    rst_n = 1'b1;
    finish_count();

    // reset_from_active: fc open, PD low
    begin_case("reset_from_active_clk_running");
    edges(5, 23.0);
    rst_n = 1'b0;
    edges(3, 9.0);
    rst_n = 1'b1;
    finish_count();

    begin_case("reset_from_active_clk_stopped_low");
    reset_with_clock_stopped(23.0);

    begin_case("reset_from_active_clk_stopped_high");
    reset_with_clock_stopped(5.0);

    // PD and RST_N overlapping; the later release starts the count
    begin_case("pd_and_reset_overlap");
    edges(2, 7.0);
    pd = 1'b1;
    edges(2, 23.0);
    rst_n = 1'b0;
    edges(2, 9.0);
    pd = 1'b0;
    edges(2, 23.0);
    rst_n = 1'b1;
    finish_count();
    edges(3, 7.0);

    $display("case %s: %0d failures", case_name, failures - case_start);

    if (gated_sleep != 0 || gated_active != 0) begin
      failures++;
      $display("failed: gated clock edges in sleep %0d, with fc open %0d", gated_sleep, gated_active);
    end

    $display("cases = %0d", cases);
    $display("gated_edges_sleep = %0d", gated_sleep);
    $display("gated_edges_active = %0d", gated_active);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #100_000;
    $fatal(1, "wake_seq_tb: time-out in case %s", case_name);
  end

endmodule

`default_nettype wire
