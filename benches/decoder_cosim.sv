`timescale 1ns / 1ps

// ivlng carries each port in one 32-bit word and maps the listed nets to the
// ports in declaration order, top bit first, so no port is wider than 32 bits
module decoder_cosim (
  input  logic [1:0]  control,
  input  logic [29:0] q_upper,
  input  logic [29:0] q_lower,
  output logic [5:0]  code
);

  decoder core (
    .clk   (control[0]),
    .rst_n (control[1]),
    .q     ({q_upper, q_lower}),
    .code  (code)
  );

endmodule
