`timescale 1ns / 1ps

module wake_sequencer_tb;

  localparam real Period = 100.0;
  localparam int PrechargePeriods = 20;
  localparam int FastResetPeriods = 40;
  localparam int ReadyPeriods = 60;
  localparam real SettledVolts = 5.0e-3;
  localparam int LongPowerDown = 2000;
  localparam int Wake = 100;
  localparam int Hold = 10;
  localparam int ShownFailures = 20;

  // drive times within a period
  localparam real EarlyDrive = 30.0;
  localparam real LateDrive = 70.0;
  localparam real CheckTime = 90.0;

  logic clk = 1'b1;
  logic running = 1'b1;
  logic rst_n = 1'b1;
  logic pd = 1'b0;
  logic precharge;
  logic fast_reset;
  logic ready;
  real  out;

  wake_sequencer sequencer (
      .clk       (clk),
      .rst_n     (rst_n),
      .pd        (pd),
      .precharge (precharge),
      .fast_reset(fast_reset),
      .ready     (ready)
  );

  crest_model model (
      .pd        (pd),
      .precharge (precharge),
      .fast_reset(fast_reset),
      .trim      (5'b10000),
      .out       (out)
  );

  // Rising edges fall on whole periods. Stopping the clock at EarlyDrive holds
  // it high and at LateDrive holds it low, and a restart keeps the same grid.
  always #(Period / 2) if (running) clk = ~clk;

  // reference phase
  int edges = 0;

  always @(posedge clk or posedge pd or negedge rst_n) begin
    if (pd || !rst_n) edges <= 0;
    else edges <= edges + 1;
  end

  // Edge 1 samples the release, so a phase that lasts N periods from that
  // edge still holds after edge N and ends at edge N + 1.
  function automatic logic expected_precharge();
    return edges <= PrechargePeriods;
  endfunction

  function automatic logic expected_fast_reset();
    return edges <= FastResetPeriods;
  endfunction

  function automatic logic expected_ready();
    return edges > ReadyPeriods;
  endfunction

  function automatic real baseline_error();
    real error;
    error = out - model.Baseline;
    return error < 0.0 ? -error : error;
  endfunction

  // checks
  string test_name = "power-up";
  int test_checks = 0;
  int test_output_failures = 0;
  int test_settling_failures = 0;
  int total_checks = 0;
  int failures = 0;
  real worst_ready_error = 0.0;

  task automatic fail(input string what, input bit settling = 1'b0);
    failures++;
    if (settling) test_settling_failures++;
    else test_output_failures++;
    if (failures <= ShownFailures)
      $display("failure at %0.1f ns, %s, %0d edges after release: %s", $realtime, test_name, edges, what);
  endtask

  task automatic check();
    test_checks++;
    if (precharge !== expected_precharge())
      fail($sformatf("precharge %b, expected %b", precharge, expected_precharge()));
    if (fast_reset !== expected_fast_reset())
      fail($sformatf("fast_reset %b, expected %b", fast_reset, expected_fast_reset()));
    if (ready !== expected_ready()) fail($sformatf("ready %b, expected %b", ready, expected_ready()));
    if (ready === 1'b1 && baseline_error() > worst_ready_error) worst_ready_error = baseline_error();
    if (ready === 1'b1 && baseline_error() > SettledVolts)
      fail($sformatf("ready with out %0.2f mV from baseline", 1.0e3 * baseline_error()), 1'b1);
  endtask

  initial begin
    #CheckTime;
    forever begin
      check();
      #Period;
    end
  end

  always @(posedge ready) begin
    if (baseline_error() > worst_ready_error) worst_ready_error = baseline_error();
    if (baseline_error() > SettledVolts)
      fail($sformatf("ready rose with out %0.2f mV from baseline", 1.0e3 * baseline_error()), 1'b1);
  end

  // Every test starts and ends at EarlyDrive, so each period in it holds one check.
  task automatic start_test(input string name);
    test_name = name;
    test_checks = 0;
    test_output_failures = 0;
    test_settling_failures = 0;
  endtask

  task automatic end_test();
    $display("%s: %0d clock checks, %0d output failures, %0d settling failures", test_name, test_checks,
             test_output_failures, test_settling_failures);
    total_checks += test_checks;
  endtask

  task automatic run(input int periods);
    #(periods * Period);
  endtask

  task automatic power_down(input int periods);
    pd = 1'b1;
    run(periods);
    pd = 1'b0;
  endtask

  task automatic interrupt_by_pd(input string phase, input int after);
    start_test({"pd asserted during ", phase});
    power_down(Hold);
    run(after);
    power_down(Hold);
    run(Wake);
    end_test();
  endtask

  task automatic interrupt_by_reset(input string phase, input int after);
    start_test({"rst_n asserted during ", phase});
    power_down(Hold);
    run(after);
    rst_n = 1'b0;
    run(Hold);
    rst_n = 1'b1;
    run(Wake);
    end_test();
  endtask

  // pulse of the given width, starting at the given time after EarlyDrive
  task automatic short_pulse(input string phase, input int after, input real delay, input real width);
    start_test($sformatf("%0.0f ns pd pulse during %s", width, phase));
    power_down(Hold);
    run(after);
    #delay pd = 1'b1;
    #width pd = 1'b0;
    #(Period - delay - width);
    run(Wake);
    end_test();
  endtask

  // Reset is asserted after time zero, because a clear at time zero can come
  // before the flops wait for it.
  initial begin
    #EarlyDrive;

    start_test("release after a long power-down");
    rst_n = 1'b0;
    pd = 1'b1;
    run(Hold);
    rst_n = 1'b1;
    run(LongPowerDown);
    pd = 1'b0;
    run(Wake);
    end_test();

    interrupt_by_pd("the synchroniser", 1);
    interrupt_by_pd("precharge", 10);
    interrupt_by_pd("fast_reset", 30);
    interrupt_by_pd("the wait for ready", 50);
    interrupt_by_pd("ready", 80);

    start_test("rst_n asserted during power-down");
    pd = 1'b1;
    run(Hold);
    rst_n = 1'b0;
    run(Hold);
    rst_n = 1'b1;
    run(Hold);
    pd = 1'b0;
    run(Wake);
    end_test();

    interrupt_by_reset("the synchroniser", 1);
    interrupt_by_reset("precharge", 10);
    interrupt_by_reset("fast_reset", 30);
    interrupt_by_reset("the wait for ready", 50);
    interrupt_by_reset("ready", 80);

    short_pulse("precharge", 10, 0.0, 40.0);
    short_pulse("fast_reset", 30, 0.0, 40.0);
    short_pulse("the wait for ready", 50, 0.0, 40.0);
    short_pulse("ready", 80, 0.0, 40.0);
    short_pulse("ready, across a rising edge", 80, LateDrive - EarlyDrive, 50.0);
    short_pulse("ready", 80, 0.0, 1.0);

    start_test("clock stopped low during fast_reset");
    power_down(Hold);
    run(30);
    #(LateDrive - EarlyDrive) running = 1'b0;
    #(Period - LateDrive + EarlyDrive);
    run(50);
    #(LateDrive - EarlyDrive) running = 1'b1;
    #(Period - LateDrive + EarlyDrive);
    run(Wake);
    end_test();

    start_test("clock stopped high in ready, pd asserted and released");
    power_down(Hold);
    run(80);
    running = 1'b0;
    run(20);
    power_down(20);
    run(20);
    running = 1'b1;
    run(Wake);
    end_test();

    $display("%0d clock checks, out at most %0.3f mV from baseline while ready", total_checks,
             1.0e3 * worst_ready_error);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
