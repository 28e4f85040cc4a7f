`timescale 1ps/1ps

module gumra_dec_trace_tb;

  localparam int Period = 4000;
  localparam int Settle = 200;

  logic       clk_w = 1'b0;
  logic       rst_n = 1'b1;
  logic [5:0] code  = '0;
  wire  [0:9] pins_out;

  gumra_dec_cosim dut (
    .pins_in  ({clk_w, rst_n, code[0], code[1], code[2], code[3], code[4], code[5]}),
    .pins_out (pins_out)
  );

  always #(Period / 2) clk_w = ~clk_w;

  task automatic show(input string step);
    $display("%-8s rst_n %b code %2d en %b", step, rst_n, code, pins_out);
  endtask

  // one word a cycle, changed on the falling edge and read after the rising one
  task automatic word(input int value);
    @(negedge clk_w) code = 6'(value);
    @(posedge clk_w) #Settle;
    show("word");
  endtask

  initial begin
    // reset at start
    // rst_n falls after time zero because the RTL register resets on the edge, whereas the cell model
    // already resets on a level that is low from the start.
    #(Settle / 2) rst_n = 1'b0;
    #Settle show("reset");
    @(negedge clk_w) rst_n = 1'b1;
    @(posedge clk_w) #Settle show("release");

    // every code up and down
    for (int value = 0; value < 64; value++)
      word(value);
    for (int value = 63; value >= 0; value--)
      word(value);
    word(63);
    word(0);

    // reset between edges and across an edge
    word(63);
    #(Period / 4) rst_n = 1'b0;
    #Settle show("assert");
    @(posedge clk_w) #Settle show("held");
    @(negedge clk_w) rst_n = 1'b1;
    #Settle show("release");
    @(posedge clk_w) #Settle show("clocked");

    $finish;
  end

endmodule
