module wake_sequencer #(
    parameter int PrechargeCycles = 20,
    parameter int FastResetCycles = 40,
    parameter int ReadyCycles     = 60
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic precharge,
    output logic fast_reset,
    output logic ready
);

  localparam int CountWidth = $clog2(ReadyCycles + 1);

  logic                  clear_n;
  logic [1:0]            sync;
  logic                  awake;
  logic [CountWidth-1:0] count;
  logic [CountWidth-1:0] count_next;

  assign clear_n = rst_n & ~pd;
  assign awake   = sync[1];

  // release synchroniser
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};
  end

  // Starting the count at 1 makes it the number of clock periods since the
  // first edge that sampled the release, synchroniser edges included.
  always_comb begin
    count_next = count;
    if (awake && count != CountWidth'(ReadyCycles)) count_next = count + 1'b1;
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) count <= CountWidth'(1);
    else          count <= count_next;
  end

  // Every flop after the first stage loads its own reset value on the first
  // edge after release, so the asynchronous release needs no recovery margin.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      precharge  <= 1'b1;
      fast_reset <= 1'b1;
      ready      <= 1'b0;
    end else begin
      precharge  <= count_next < CountWidth'(PrechargeCycles);
      fast_reset <= count_next < CountWidth'(FastResetCycles);
      ready      <= count_next >= CountWidth'(ReadyCycles);
    end
  end

endmodule
