`timescale 1ns / 1ps

// Self-checking testbench of test_ctrl against its reference model
module test_ctrl_tb;

  localparam logic [2:0] KEY = 3'b101;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic sen = 1'b0;
  logic sdi = 1'b0;

  // mission, test_i, test_q, mon_x, mon_g, mon_t, pd, word_error
  wire [7:0] got;
  wire [7:0] want;

  int    checks = 0;
  int    failures = 0;
  bit    checking = 1'b0;
  string step = "power-up";
  int    seed = 7;

  test_ctrl dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .sen       (sen),
      .sdi       (sdi),
      .mission   (got[7]),
      .test_i    (got[6]),
      .test_q    (got[5]),
      .mon_x     (got[4]),
      .mon_g     (got[3]),
      .mon_t     (got[2]),
      .pd        (got[1]),
      .word_error(got[0])
  );

  test_ctrl_ref model (
      .mission   (want[7]),
      .test_i    (want[6]),
      .test_q    (want[5]),
      .mon_x     (want[4]),
      .mon_g     (want[3]),
      .mon_t     (want[2]),
      .pd        (want[1]),
      .word_error(want[0])
  );

  always #5 clk = ~clk;

  function automatic string output_name(input int index);
    case (index)
      7: return "mission";
      6: return "test_i";
      5: return "test_q";
      4: return "mon_x";
      3: return "mon_g";
      2: return "mon_t";
      1: return "pd";
      default: return "word_error";
    endcase
  endfunction

  function automatic logic [7:0] word(input logic [2:0] key, input logic power_down,
                                      input logic [1:0] monitor, input logic [1:0] mode);
    return {key, power_down, monitor, mode};
  endfunction

  // Checks
  task automatic compare();
    for (int index = 7; index >= 0; index--) begin
      checks++;
      if (got[index] !== want[index]) begin
        failures++;
        $display("FAIL at %0.1f ns, %s: %s is %b, the model has %b", $realtime, step,
                 output_name(index), got[index], want[index]);
      end
    end
  endtask

  always @(posedge clk) begin
    #2;
    if (checking) compare();
  end

  // Tester
  task automatic idle(input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      sen = 1'b0;
      sdi = 1'($random(seed));
    end
  endtask

  // The first bit on sdi is bits[length - 1].
  task automatic shift_in(input logic [63:0] bits, input int length);
    for (int index = length - 1; index >= 0; index--) begin
      @(negedge clk);
      sen = 1'b1;
      sdi = bits[index];
    end
  endtask

  // The controller takes the word at the first rising edge that samples sen low.
  task automatic end_word(input logic [63:0] bits, input int length);
    @(negedge clk);
    sen = 1'b0;
    sdi = 1'($random(seed));
    @(posedge clk);
    model.apply_word(bits, length);
  endtask

  // gap is the number of cycles that sen stays low after the word
  task automatic send(input logic [63:0] bits, input int length, input int gap);
    step = $sformatf("%0d-bit word ", length);
    for (int index = length - 1; index >= 0; index--) step = {step, bits[index] ? "1" : "0"};
    shift_in(bits, length);
    end_word(bits, length);
    idle(gap - 1);
  endtask

  // A rejected word must keep the setting and raise word_error.
  task automatic send_bad(input logic [63:0] bits, input int length);
    logic [7:0] previous;
    previous = got;
    send(bits, length, 4);
    checks++;
    if (got !== {previous[7:1], 1'b1}) begin
      failures++;
      $display("FAIL at %0.1f ns, %s: outputs went from %b to %b", $realtime, step, previous, got);
    end
  endtask

  task automatic hold_reset(input int cycles);
    @(negedge clk);
    rst_n = 1'b0;
    model.apply_reset();
    repeat (cycles - 1) begin
      @(negedge clk);
      sdi = 1'($random(seed));
    end
  endtask

  initial begin
    logic [7:0] good;
    logic [7:0] other;

    // Power-up reset
    @(negedge clk);
    rst_n = 1'b0;
    model.apply_reset();
    checking = 1'b1;
    idle(3);
    rst_n = 1'b1;
    idle(3);

    // Every legal word
    for (int mode = 0; mode < 3; mode++)
      for (int monitor = 0; monitor < 4; monitor++)
        for (int power_down = 0; power_down < 2; power_down++)
          send(word(KEY, 1'(power_down), 2'(monitor), 2'(mode)), 8, 4);

    // Back-to-back words, sen low for one cycle between them
    send(word(KEY, 1'b1, 2'd3, 2'd2), 8, 1);
    send(word(KEY, 1'b0, 2'd1, 2'd1), 8, 1);
    send(word(KEY, 1'b1, 2'd2, 2'd0), 8, 1);
    send(word(KEY, 1'b0, 2'd0, 2'd2), 8, 1);
    send(word(3'b100, 1'b1, 2'd1, 2'd1), 8, 1);
    send(word(KEY, 1'b1, 2'd1, 2'd1), 8, 1);
    send(word(KEY, 1'b0, 2'd3, 2'd3), 8, 1);
    send(word(KEY, 1'b0, 2'd3, 2'd2), 8, 4);

    // Short and long words
    good = word(KEY, 1'b1, 2'd2, 2'd2);
    send(good, 8, 4);
    send_bad(1'b1, 1);
    send_bad(1'b0, 1);
    send(good, 8, 4);
    send_bad({1'b0, good}, 9);
    send_bad({good, 1'b1}, 9);
    send(good, 8, 4);
    send_bad({good, good}, 16);
    send_bad({good, good, good}, 24);
    send(word(KEY, 1'b0, 2'd1, 2'd1), 8, 4);

    // The shift register still holds the last word's final 1, so this 7-bit
    // word fills it with a legal pattern. Only the bit count may reject it.
    other = word(KEY, 1'b1, 2'd3, 2'd2);
    send_bad(other, 7);
    send_bad(other, 7);
    send(other, 8, 4);

    // Wrong keys
    for (int key = 0; key < 8; key++)
      if (key != KEY) send_bad(word(3'(key), 1'b0, 2'd1, 2'd1), 8);
    send(word(KEY, 1'b0, 2'd1, 2'd1), 8, 4);

    // Mode 11
    send_bad(word(KEY, 1'b0, 2'd0, 2'd3), 8);
    send(word(KEY, 1'b0, 2'd3, 2'd0), 8, 4);
    send_bad(word(KEY, 1'b1, 2'd2, 2'd3), 8);
    send_bad(word(KEY, 1'b0, 2'd3, 2'd3), 8);
    send(word(KEY, 1'b1, 2'd1, 2'd2), 8, 4);

    // Reset inside a word, with the word dropped at release
    good = word(KEY, 1'b1, 2'd2, 2'd1);
    send_bad(word(3'b001, 1'b1, 2'd2, 2'd1), 8);
    step = "reset inside a word, sen low at release";
    shift_in(good >> 4, 4);
    hold_reset(3);
    @(negedge clk);
    rst_n = 1'b1;
    sen = 1'b0;
    idle(4);

    // Reset inside a word, the rest of the word shifted after release
    send(good, 8, 4);
    step = "reset inside a word, four bits after release";
    shift_in(good >> 4, 4);
    hold_reset(3);
    @(negedge clk);
    rst_n = 1'b1;
    sdi = good[3];
    shift_in(good, 3);
    end_word(good, 4);
    idle(3);

    // Reset inside a word, a whole word shifted after release
    send(word(KEY, 1'b0, 2'd2, 2'd2), 8, 4);
    step = "reset inside a word, eight bits after release";
    shift_in(good >> 3, 5);
    hold_reset(2);
    @(negedge clk);
    rst_n = 1'b1;
    sdi = good[7];
    shift_in(good, 7);
    end_word(good, 8);
    idle(3);

    // A reset pulse between clock edges, with sen held high across it
    send(word(KEY, 1'b1, 2'd3, 2'd2), 8, 4);
    step = "reset pulse between edges";
    shift_in(good >> 5, 3);
    @(posedge clk);
    #1 rst_n = 1'b0;
    model.apply_reset();
    #0.5 compare();
    #0.5 rst_n = 1'b1;
    shift_in(good, 8);
    end_word(good, 8);
    idle(3);

    // Error raised and cleared
    send(word(KEY, 1'b0, 2'd1, 2'd0), 8, 4);
    send_bad(word(3'b111, 1'b1, 2'd3, 2'd1), 8);
    send_bad(word(KEY, 1'b1, 2'd3, 2'd1), 6);
    send(word(KEY, 1'b0, 2'd2, 2'd2), 8, 4);
    send_bad(word(KEY, 1'b1, 2'd2, 2'd3), 8);
    send(word(KEY, 1'b0, 2'd0, 2'd0), 8, 8);

    checking = 1'b0;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("test_ctrl_tb finished");
    $finish;
  end

endmodule
