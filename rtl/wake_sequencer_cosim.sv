// d_cosim maps the first bridge bit of each list to the msb of its vector,
// and vlnggen may reorder single ports, so both sides are packed in one vector.
module wake_sequencer_cosim (
    input  logic [2:0] digital_in,
    output logic [2:0] digital_out
);

  wake_sequencer sequencer (
      .clk       (digital_in[2]),
      .rst_n     (digital_in[1]),
      .pd        (digital_in[0]),
      .precharge (digital_out[2]),
      .fast_reset(digital_out[1]),
      .ready     (digital_out[0])
  );

endmodule
