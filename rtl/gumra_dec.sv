`timescale 1ps/1ps

module gumra_dec (
  input  logic       clk_w,
  input  logic       rst_n,
  input  logic [5:0] code,
  output logic [9:0] en
);

  // binary lsb cells, then one thermometer bit per msb step
  logic [9:0] en_next;

  assign en_next[2:0] = code[2:0];

  for (genvar k = 0; k < 7; k++) begin : g_therm
    assign en_next[3 + k] = code[5:3] > 3'(k);
  end

  always_ff @(posedge clk_w or negedge rst_n)
    if (!rst_n)
      en <= '0;
    else
      en <= en_next;

endmodule
