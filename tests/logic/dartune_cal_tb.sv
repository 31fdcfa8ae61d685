// Self-checking testbench of dartune_cal around a behavioural oscillator.

`timescale 1ns / 1fs

module dartune_cal_tb;

  localparam real LIMIT_NS     = 360.0;
  localparam real TARGET_GHZ   = 4.0;
  localparam real ERROR_PCT    = 6.0;
  localparam int  PHASES       = 6;
  localparam int  HELD         = 0;
  localparam int  FIXED        = 1;
  localparam int  FOLLOW       = 2;

  logic       clk_ref = 1'b0;
  logic       rst_n   = 1'b0;
  logic       clk_div;
  logic [3:0] trim;
  logic       osc_en, pre_en, cal_done;

  dartune_cal dut (.*);

  // 100 MHz reference, rising at 5 ns + k * 10 ns
  always #5.0 clk_ref = ~clk_ref;

  // Oscillator
  // In FOLLOW mode the output follows f0 * (16 + code) / 24, in FIXED mode it
  // stays at fixed_ghz. clk_div is the output divided by four and starts
  // start_phase after both enables are high.

  int  mode        = HELD;
  real fixed_ghz   = 4.0;
  real f0_ghz      = 4.3;
  real start_phase = 0.0;
  real half_ns;

  function automatic real output_ghz(input logic [3:0] code);
    return (mode == FIXED) ? fixed_ghz : f0_ghz * (16.0 + code) / 24.0;
  endfunction

  wire running = osc_en && pre_en && (mode != HELD);

  always begin
    clk_div = 1'b0;
    wait (running);
    #(start_phase);
    while (running) begin
      half_ns = 2.0 / output_ghz(trim);
      clk_div = 1'b1;
      #(half_ns);
      clk_div = 1'b0;
      #(half_ns);
    end
  end

  // Unknown outputs, checked on every reference edge after the first
  int unknown_outputs = 0;

  always @(clk_ref)
    if ($realtime > 6.0 && (^{trim, osc_en, pre_en, cal_done} === 1'bx))
      unknown_outputs++;

  // Counts read by the sequencer
  int counts[$];

  always @(posedge clk_ref)
    if (dut.state == 2'd2) counts.push_back(int'(dut.count));

  // One calibration from a release just after a reference edge
  real release_ns, done_ns;

  task automatic calibrate(output logic [3:0] code, output real elapsed_ns);
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    counts.delete();
    #0.1;
    rst_n      = 1'b1;
    release_ns = $realtime;
    fork : wait_done
      begin
        wait (cal_done);
        done_ns = $realtime;
      end
      begin
        #(2.0 * LIMIT_NS);
        done_ns = 1.0e9;
      end
    join_any
    disable wait_done;
    code       = trim;
    elapsed_ns = done_ns - release_ns;
    repeat (2) @(posedge clk_ref);
  endtask

  function automatic void report(input string name, input bit pass);
    if (pass) $display("ok %s", name);
    else      $display("not ok %s", name);
  endfunction

  // Counts over start phases
  task automatic check_counts(input string name, input real ghz, input int low, input int high);
    logic [3:0] code;
    real        elapsed;
    bit         pass = 1;
    mode      = FIXED;
    fixed_ghz = ghz;
    for (int i = 0; i < PHASES; i++) begin
      start_phase = 0.17 * i;
      calibrate(code, elapsed);
      if (counts.size() != 5) pass = 0;
      foreach (counts[j])
        if (counts[j] < low || counts[j] > high) begin
          pass = 0;
          $display("# %s phase %0.2f ns window %0d count %0d", name, start_phase, j, counts[j]);
        end
    end
    report(name, pass);
  endtask

  // Calibration against the oscillator model
  task automatic check_calibration(input string name, input real f0, output logic [3:0] code);
    real elapsed, ghz, error_pct;
    mode        = FOLLOW;
    f0_ghz      = f0;
    start_phase = 0.3;
    calibrate(code, elapsed);
    ghz       = output_ghz(code);
    error_pct = 100.0 * (ghz - TARGET_GHZ) / TARGET_GHZ;
    $display("# %s code %0d %0.3f GHz error %0.2f %% done after %0.1f ns",
             name, code, ghz, error_pct, elapsed);
    report(name, cal_done && elapsed < LIMIT_NS && error_pct < ERROR_PCT && error_pct > -ERROR_PCT);
  endtask

  logic [3:0] clean_code;

  initial begin
    logic [3:0] code;
    real        elapsed;
    bit         pass;

    // counts at fixed frequencies (38.75, 50, 62.5 and 77.5 cycles)
    check_counts("count_3g1", 3.1, 38, 39);
    check_counts("count_4g0", 4.0, 50, 50);
    check_counts("count_5g0", 5.0, 62, 63);
    check_counts("count_6g2", 6.2, 77, 78);

    // calibration over the reachable range of f0
    check_calibration("calibrate_f0_3g25", 3.25, code);
    check_calibration("calibrate_f0_5g9", 5.9, code);
    check_calibration("calibrate_f0_4g3", 4.3, clean_code);

    // reset in mid-calibration
    pass = 1;
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    #0.1 rst_n = 1'b1;
    #150.0 rst_n = 1'b0;
    #1.0;
    if (osc_en || pre_en || cal_done || trim != 4'd8) pass = 0;
    #20.0;
    if (osc_en || pre_en || cal_done || trim != 4'd8) pass = 0;
    release_ns = $realtime;
    #0.3 rst_n = 1'b1;
    fork : wait_restart
      wait (cal_done);
      #(2.0 * LIMIT_NS);
    join_any
    disable wait_restart;
    elapsed = $realtime - release_ns;
    $display("# reset_mid_calibration code %0d done after %0.1f ns", trim, elapsed);
    report("reset_mid_calibration", pass && cal_done && trim == clean_code && elapsed < LIMIT_NS);

    // held clk_div
    mode = HELD;
    calibrate(code, elapsed);
    report("held_clk_div", code == 4'd15 && cal_done && !pre_en && elapsed < LIMIT_NS);

    // prescaler off and oscillator on after calibration
    mode = FOLLOW;
    calibrate(code, elapsed);
    report("enables_after_calibration", osc_en && !pre_en && cal_done);

    $display("# unknown outputs %0d", unknown_outputs);
    report("no_unknown_outputs", unknown_outputs == 0);
    $finish;
  end

endmodule
