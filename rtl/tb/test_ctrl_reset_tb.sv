`timescale 1ns / 1ps

// Reset test of test_ctrl: no output may be X or Z once rst_n is asserted
module test_ctrl_reset_tb;

  logic clk = 1'b0;
  logic stopped_clk = 1'b0;
  logic rst_n = 1'b1;

  // Serial inputs of each copy
  logic driven_sen = 1'b0;
  logic driven_sdi = 1'b0;
  logic unknown_sen = 1'bx;
  logic unknown_sdi = 1'bx;
  logic floating_sen = 1'bz;
  logic floating_sdi = 1'bz;
  logic shifting_sen = 1'b1;
  logic shifting_sdi = 1'b0;

  wire [7:0] driven;
  wire [7:0] unknown;
  wire [7:0] floating;
  wire [7:0] shifting;
  wire [7:0] unclocked;

  int    unknown_bits = 0;
  int    seed = 11;
  string step;

  test_ctrl driven_copy (
      .clk(clk), .rst_n(rst_n), .sen(driven_sen), .sdi(driven_sdi),
      .mission(driven[7]), .test_i(driven[6]), .test_q(driven[5]), .mon_x(driven[4]),
      .mon_g(driven[3]), .mon_t(driven[2]), .pd(driven[1]), .word_error(driven[0])
  );

  test_ctrl unknown_copy (
      .clk(clk), .rst_n(rst_n), .sen(unknown_sen), .sdi(unknown_sdi),
      .mission(unknown[7]), .test_i(unknown[6]), .test_q(unknown[5]), .mon_x(unknown[4]),
      .mon_g(unknown[3]), .mon_t(unknown[2]), .pd(unknown[1]), .word_error(unknown[0])
  );

  test_ctrl floating_copy (
      .clk(clk), .rst_n(rst_n), .sen(floating_sen), .sdi(floating_sdi),
      .mission(floating[7]), .test_i(floating[6]), .test_q(floating[5]), .mon_x(floating[4]),
      .mon_g(floating[3]), .mon_t(floating[2]), .pd(floating[1]), .word_error(floating[0])
  );

  test_ctrl shifting_copy (
      .clk(clk), .rst_n(rst_n), .sen(shifting_sen), .sdi(shifting_sdi),
      .mission(shifting[7]), .test_i(shifting[6]), .test_q(shifting[5]), .mon_x(shifting[4]),
      .mon_g(shifting[3]), .mon_t(shifting[2]), .pd(shifting[1]), .word_error(shifting[0])
  );

  // This copy never sees a clock edge, so only the asynchronous reset can set it.
  test_ctrl unclocked_copy (
      .clk(stopped_clk), .rst_n(rst_n), .sen(driven_sen), .sdi(driven_sdi),
      .mission(unclocked[7]), .test_i(unclocked[6]), .test_q(unclocked[5]), .mon_x(unclocked[4]),
      .mon_g(unclocked[3]), .mon_t(unclocked[2]), .pd(unclocked[1]), .word_error(unclocked[0])
  );

  always #5 clk = ~clk;

  always @(negedge clk) shifting_sdi = 1'($random(seed));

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

  task automatic count_unknown(input string copy, input logic [7:0] outputs);
    for (int index = 7; index >= 0; index--) begin
      if ($isunknown(outputs[index])) begin
        unknown_bits++;
        $display("UNKNOWN at %0.1f ns, %s, %s copy: %s is %b", $realtime, step, copy,
                 output_name(index), outputs[index]);
      end
    end
  endtask

  task automatic check_all();
    count_unknown("driven", driven);
    count_unknown("unknown", unknown);
    count_unknown("floating", floating);
    count_unknown("shifting", shifting);
    count_unknown("unclocked", unclocked);
  endtask

  initial begin
    // Power-up, words in flight, reset asserted between clock edges
    #23 rst_n = 1'b0;

    step = "1 ns into reset";
    #1 check_all();

    step = "reset held";
    repeat (8) begin
      @(clk);
      #1 check_all();
    end

    // Serial inputs settle one cycle before release, so X on sen never reaches the registers
    @(negedge clk);
    {unknown_sen, unknown_sdi, floating_sen, floating_sdi} = 4'b0000;
    check_all();

    @(negedge clk);
    rst_n = 1'b1;

    step = "after release";
    repeat (10) begin
      @(clk);
      #1 check_all();
    end

    // A short word on the shifting copy sets word_error, which must come out as a known 1
    @(negedge clk);
    shifting_sen = 1'b0;
    step = "after a short word";
    repeat (4) begin
      @(clk);
      #1 check_all();
    end

    $display("reset_unknown_outputs = %0d", unknown_bits);
    $display("test_ctrl_reset_tb finished");
    $finish;
  end

endmodule
