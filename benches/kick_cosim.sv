// ---------------------------------------------------------------------------
// kick_cosim.sv: kick_test on two d_cosim vectors
// ---------------------------------------------------------------------------

// ivlng advances Icarus in whole time units, so a unit of 1 ps keeps the
// flops' edges within a picosecond of the analog time.
`timescale 1ps / 1ps

// d_cosim maps the first node of each bracket to the highest bit.
module kick_cosim (
    input  wire [6:0] pins_in,
    output wire [2:0] pins_out
);

  kick_test controller (
      .tclk   (pins_in[6]),
      .trst_n (pins_in[5]),
      .test   (pins_in[4]),
      .shift  (pins_in[3]),
      .sdi    (pins_in[2]),
      .start  (pins_in[1]),
      .pg_t   (pins_in[0]),
      .done   (pins_out[2]),
      .pass   (pins_out[1]),
      .sdo    (pins_out[0])
  );

endmodule
