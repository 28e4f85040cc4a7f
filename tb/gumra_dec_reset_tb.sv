`timescale 1ps/1ps

module gumra_dec_reset_tb;

  localparam int Period = 4000;
  localparam int Settle = 100;

  logic       clk_w;
  logic       rst_n;
  logic [5:0] code;
  logic [9:0] en;

  logic       running;
  int         checks;
  int         unknowns;

  gumra_dec dut (.*);

  always #(Period / 2)
    if (running)
      clk_w = ~clk_w;

  task automatic check(input string where);
    int bad = $countbits(en, 1'bx, 1'bz);

    checks++;
    unknowns += bad;
    if (bad != 0)
      $display("%0d unknown outputs at %0t ps (%s): en %b", bad, $time, where, en);
  endtask

  // Put X in the register, as at power-up, so that en stays unknown unless reset clears it.
  // A register that reset leaves alone then shows up as unknown outputs.
  task automatic unknown_state;
    force dut.en = 'x;
    #1;
    release dut.en;
    if ($countbits(en, 1'bx) != 10)
      $fatal(1, "en did not take the unknown state: %b", en);
  endtask

  // clock stopped where it stands, code unknown, then reset
  task automatic stop_into_reset(input string where);
    running = 1'b0;
    code = 'x;
    unknown_state;
    #Settle;
    rst_n = 1'b0;
    #1;
    check(where);
  endtask

  task automatic release_reset(input logic [5:0] word);
    code = word;
    #Settle;
    check("valid code, reset still asserted");

    rst_n = 1'b1;
    #Settle;
    check("just after release");
  endtask

  task automatic run_clock;
    if (!running) begin
      clk_w = 1'b0;
      running = 1'b1;
    end
    repeat (2) @(posedge clk_w);
    #Settle;
    check("two edges after release");
  endtask

  initial begin
    running = 1'b0;
    clk_w = 1'b0;
    code = 'x;

    // power-up, clock stopped low
    #Settle;
    rst_n = 1'b0;
    #1;
    check("power-up reset, clock stopped");
    #(Period * 2);
    check("power-up reset, later");
    release_reset(6'd37);
    run_clock;

    // clock running, code unknown
    @(negedge clk_w);
    code = 'x;
    unknown_state;
    #(Period / 4);
    rst_n = 1'b0;
    #1;
    check("reset asserted, clock running");
    repeat (2) @(posedge clk_w);
    #Settle;
    check("reset over two edges with code unknown");
    @(negedge clk_w);
    release_reset(6'd21);
    run_clock;

    // clock stopped high
    @(posedge clk_w);
    stop_into_reset("reset asserted, clock stopped high");
    #(Period * 2);
    check("reset held, clock stopped high");
    release_reset(6'd50);
    run_clock;

    // clock unknown and floating
    @(negedge clk_w);
    stop_into_reset("reset asserted, clock stopped low");
    clk_w = 1'bx;
    #Settle;
    check("reset held, clock unknown");
    clk_w = 1'bz;
    #Settle;
    check("reset held, clock floating");
    clk_w = 1'b0;
    #Settle;
    release_reset(6'd63);
    run_clock;

    // reset on a rising edge
    // rst_n falls in the same time step as clk_w rises with an unknown code, so the order in which
    // the simulator takes the two events must not matter.
    code = 'x;
    unknown_state;
    @(posedge clk_w);
    rst_n = 1'b0;
    #1;
    check("reset asserted on a rising edge");
    @(posedge clk_w);
    #Settle;
    check("reset held over the next edge");
    @(negedge clk_w);
    release_reset(6'd8);
    run_clock;

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // a test that stalls ends without its count
  initial begin
    #(Period * 1000);
    $display("reset test did not finish within 1000 word periods");
    $fatal(1);
  end

endmodule
