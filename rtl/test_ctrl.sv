`timescale 1ns / 1ps

// Serial test controller of the receive front end. The tester shifts an
// 8-bit word in MSB first while sen is high, and we take it when sen falls.
// A word with the right length, key and a legal mode replaces the stored
// setting. Any other word leaves the setting alone and raises word_error
// until the next good word.
module test_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic sen,
    input  logic sdi,
    output logic mission,
    output logic test_i,
    output logic test_q,
    output logic mon_x,
    output logic mon_g,
    output logic mon_t,
    output logic pd,
    output logic word_error
);

  localparam logic [2:0] KEY = 3'b101;
  localparam int unsigned WORD_BITS = 8;

  localparam logic [1:0] MODE_MISSION = 2'b00;
  localparam logic [1:0] MODE_TEST_I = 2'b01;
  localparam logic [1:0] MODE_TEST_Q = 2'b10;

  localparam logic [1:0] MONITOR_X = 2'b01;
  localparam logic [1:0] MONITOR_G = 2'b10;
  localparam logic [1:0] MONITOR_T = 2'b11;

  // The count stops one past a full word, so a long word never aliases to 8.
  localparam logic [3:0] COUNT_LIMIT = 4'(WORD_BITS + 1);

  logic [7:0] shift;
  logic [3:0] count;
  logic       sen_seen;

  logic       word_done;
  logic       word_good;
  logic [1:0] word_mode;
  logic [1:0] word_monitor;

  // Word fields
  assign word_mode    = shift[1:0];
  assign word_monitor = shift[3:2];

  assign word_done = sen_seen && !sen;
  assign word_good = (count == 4'(WORD_BITS)) && (shift[7:5] == KEY)
                     && (word_mode != 2'b11);

  // Shift register and bit count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shift    <= '0;
      count    <= '0;
      sen_seen <= 1'b0;
    end else begin
      sen_seen <= sen;
      if (sen) begin
        shift <= {shift[6:0], sdi};
        if (count != COUNT_LIMIT) count <= count + 4'd1;
      end else begin
        count <= '0;
      end
    end
  end

  // Stored setting
  // The decodes are registered so that the analog switches see clean flop
  // outputs, never a glitch from two mode bits changing together.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mission    <= 1'b1;
      test_i     <= 1'b0;
      test_q     <= 1'b0;
      mon_x      <= 1'b0;
      mon_g      <= 1'b0;
      mon_t      <= 1'b0;
      pd         <= 1'b0;
      word_error <= 1'b0;
    end else if (word_done) begin
      if (word_good) begin
        mission    <= word_mode == MODE_MISSION;
        test_i     <= word_mode == MODE_TEST_I;
        test_q     <= word_mode == MODE_TEST_Q;
        mon_x      <= word_monitor == MONITOR_X;
        mon_g      <= word_monitor == MONITOR_G;
        mon_t      <= word_monitor == MONITOR_T;
        pd         <= shift[4];
        word_error <= 1'b0;
      end else begin
        word_error <= 1'b1;
      end
    end
  end

endmodule
