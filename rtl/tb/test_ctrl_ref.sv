`timescale 1ns / 1ps

// Reference model of the test controller, told each reset and each finished word
module test_ctrl_ref (
    output logic mission,
    output logic test_i,
    output logic test_q,
    output logic mon_x,
    output logic mon_g,
    output logic mon_t,
    output logic pd,
    output logic word_error
);

  // Setting held between words
  int   mode;
  int   monitor;
  logic power_down;
  logic error;

  task automatic apply_reset();
    mode       = 0;
    monitor    = 0;
    power_down = 1'b0;
    error      = 1'b0;
  endtask

  // The word arrives first bit first, so bits[length - 1] is the first bit on sdi.
  task automatic apply_word(input logic [63:0] bits, input int length);
    int key;
    int new_mode;

    key      = 4 * bits[7] + 2 * bits[6] + bits[5];
    new_mode = 2 * bits[1] + bits[0];

    if (length != 8 || key != 5 || new_mode == 3) begin
      error = 1'b1;
    end else begin
      mode       = new_mode;
      monitor    = 2 * bits[3] + bits[2];
      power_down = bits[4];
      error      = 1'b0;
    end
  endtask

  // Outputs
  always @* begin
    {mission, test_i, test_q} = 3'b000;
    case (mode)
      0: mission = 1'b1;
      1: test_i = 1'b1;
      2: test_q = 1'b1;
      default: ;
    endcase

    {mon_x, mon_g, mon_t} = 3'b000;
    case (monitor)
      1: mon_x = 1'b1;
      2: mon_g = 1'b1;
      3: mon_t = 1'b1;
      default: ;
    endcase

    pd         = power_down;
    word_error = error;
  end

endmodule
