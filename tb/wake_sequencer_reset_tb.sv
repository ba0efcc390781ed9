`timescale 1ns / 1ps

module wake_sequencer_reset_tb;

  localparam real Period = 100.0;
  localparam int Hold = 10;
  localparam int Wake = 100;
  localparam int Cases = 4;

  // cases: pd low or high during reset, clock running or stopped
  localparam logic [Cases-1:0] PdHigh = 4'b1010;
  localparam logic [Cases-1:0] ClockStopped = 4'b1100;

  logic clk = 1'b1;
  logic stopped_clk = 1'b1;
  logic hold_stopped = 1'b1;
  logic rst_n = 1'b1;
  logic [Cases-1:0] pd = '0;
  logic [Cases-1:0] precharge;
  logic [Cases-1:0] fast_reset;
  logic [Cases-1:0] ready;

  always #(Period / 2) clk = ~clk;
  always #(Period / 2) if (!hold_stopped) stopped_clk = ~stopped_clk;

  for (genvar index = 0; index < Cases; index++) begin : dut
    wake_sequencer sequencer (
        .clk       (ClockStopped[index] ? stopped_clk : clk),
        .rst_n     (rst_n),
        .pd        (pd[index]),
        .precharge (precharge[index]),
        .fast_reset(fast_reset[index]),
        .ready     (ready[index])
    );
  end

  int checks = 0;
  int unknown[Cases];
  int unknown_outputs = 0;

  function automatic int unknown_bits(input logic [2:0] outputs);
    int count;
    count = 0;
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) count++;
    return count;
  endfunction

  function automatic string case_name(input int index);
    string pd_state;
    string clock_state;
    pd_state = PdHigh[index] ? "high" : "low";
    clock_state = ClockStopped[index] ? "stopped" : "running";
    return {"pd ", pd_state, ", clock ", clock_state};
  endfunction

  task automatic check();
    checks++;
    for (int index = 0; index < Cases; index++) begin
      int count;
      count = unknown_bits({precharge[index], fast_reset[index], ready[index]});
      if (count > 0 && unknown[index] == 0)
        $display("unknown output at %0.1f ns, %s: precharge %b, fast_reset %b, ready %b", $realtime,
                 case_name(index), precharge[index], fast_reset[index], ready[index]);
      unknown[index] += count;
      unknown_outputs += count;
    end
  endtask

  task automatic run(input int periods);
    repeat (periods) begin
      #60.0 check();
      #40.0;
    end
  endtask

  always @(negedge rst_n) #1.0 check();

  // Inputs change 30 ns after a rising edge. The test stops if an output is
  // known before reset, because it could then miss what it counts.
  initial begin
    #(Period + 30.0);
    for (int index = 0; index < Cases; index++)
      if (unknown_bits({precharge[index], fast_reset[index], ready[index]}) != 3)
        $fatal(1, "outputs known before reset, %s", case_name(index));

    pd = PdHigh;
    rst_n = 1'b0;
    run(Hold);

    rst_n = 1'b1;
    run(Hold);

    pd = '0;
    hold_stopped = 1'b0;
    run(Wake);

    for (int index = 0; index < Cases; index++)
      $display("%s: %0d checks, %0d unknown outputs", case_name(index), checks, unknown[index]);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
