`timescale 1ps/1ps

// d_cosim maps the first node of a bridge list to the leftmost bit, hence the ascending ranges
module gumra_dec_cosim (
  input  wire [0:7] pins_in,
  output wire [0:9] pins_out
);

  wire [9:0] en;

  gumra_dec dec (
    .clk_w (pins_in[0]),
    .rst_n (pins_in[1]),
    .code  ({pins_in[7], pins_in[6], pins_in[5], pins_in[4], pins_in[3], pins_in[2]}),
    .en    (en)
  );

  for (genvar k = 0; k < 10; k++) begin : g_out
    assign pins_out[k] = en[k];
  end

endmodule
