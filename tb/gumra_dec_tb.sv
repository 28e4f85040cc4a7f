`timescale 1ps/1ps

module gumra_dec_tb;

  localparam int Period = 4000;
  localparam int Settle = 100;

  logic       clk_w = 1'b0;
  logic       rst_n = 1'b1;
  logic [5:0] code  = '0;
  logic [9:0] en;

  logic [9:0] held;
  time        last_edge;
  int         checks;
  int         failures;

  gumra_dec dut (.*);

  always #(Period / 2) clk_w = ~clk_w;

  // reference model
  // The word's units fill the 8-unit cells in order and then the binary cells from the largest,
  // so the model follows the array's weights rather than the comparisons in the RTL.
  function automatic logic [9:0] expected(input int units);
    logic [9:0] cells = '0;
    int         left  = units;

    for (int k = 0; k < 7; k++)
      if (left >= 8) begin
        cells[3 + k] = 1'b1;
        left -= 8;
      end

    for (int b = 2; b >= 0; b--)
      if (left >= (1 << b)) begin
        cells[b] = 1'b1;
        left -= 1 << b;
      end

    return cells;
  endfunction

  task automatic check(input logic [9:0] want, input string where);
    checks++;
    if (en !== want) begin
      failures++;
      if (failures <= 20)
        $display("mismatch at %0t ps (%s): code %0d, en %b, expected %b", $time, where, code, en, want);
    end
  endtask

  // en moves on a rising edge or on reset only
  always @(posedge clk_w) last_edge = $time;

  always @(en)
    if (rst_n === 1'b1 && $time != last_edge) begin
      failures++;
      if (failures <= 20)
        $display("mismatch at %0t ps: en changed to %b between clock edges", $time, en);
    end

  // one word
  // The code changes on the falling edge. en must still hold the last word just before the next
  // rising edge and must show the new word just after it.
  task automatic word(input int next);
    @(negedge clk_w);
    code = 6'(next);
    #(Period / 2 - Settle);
    check(held, "held before the edge");

    @(posedge clk_w);
    #Settle;
    check(expected(next), "one edge after the word");
    held = expected(next);
  endtask

  task automatic pulse_reset;
    @(negedge clk_w);
    #(Period / 4);
    rst_n = 1'b0;
    #Settle;
    check('0, "reset asserted");

    code = '0;
    @(posedge clk_w);
    #Settle;
    check('0, "reset held over an edge");

    @(negedge clk_w);
    rst_n = 1'b1;
    held = '0;
    #Settle;
    check('0, "reset released");
  endtask

  initial begin
    pulse_reset;

    // every code, up and down
    for (int c = 0; c < 64; c++)
      word(c);
    for (int c = 63; c >= 0; c--)
      word(c);

    // tx bench, from reset
    pulse_reset;
    for (int c = 8; c <= 56; c += 8)
      word(c);
    word(63);

    // word bench
    word(7);
    word(8);
    word(55);
    word(56);
    word(63);
    word(0);

    // step bench
    word(63);
    word(0);

    // every code to every code
    for (int from = 0; from < 64; from++)
      for (int to = 0; to < 64; to++) begin
        word(from);
        word(to);
      end

    // reset from full scale
    word(63);
    pulse_reset;
    word(5);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that stalls ends without its count
  initial begin
    #(Period * 20000);
    $display("bench did not finish within 20000 word periods");
    $fatal(1);
  end

endmodule
