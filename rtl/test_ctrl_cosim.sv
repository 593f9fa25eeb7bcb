`timescale 1ns / 1ps

// Test controller with its pins gathered into two vectors for ngspice d_cosim
module test_ctrl_cosim (
    input  wire [3:0] pins_in,
    output wire [7:0] pins_out
);

  // pins_in:  clk rst_n sen sdi
  // pins_out: mission test_i test_q mon_x mon_g mon_t pd word_error
  test_ctrl core (
      .clk       (pins_in[3]),
      .rst_n     (pins_in[2]),
      .sen       (pins_in[1]),
      .sdi       (pins_in[0]),
      .mission   (pins_out[7]),
      .test_i    (pins_out[6]),
      .test_q    (pins_out[5]),
      .mon_x     (pins_out[4]),
      .mon_g     (pins_out[3]),
      .mon_t     (pins_out[2]),
      .pd        (pins_out[1]),
      .word_error(pins_out[0])
  );

endmodule
