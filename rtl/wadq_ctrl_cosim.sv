// Controller ports as vectors for d_cosim
`timescale 1ns/1ps

module wadq_ctrl_cosim (
  input  logic [11:0] pins_in,
  output logic [24:0] pins_low,
  output logic [24:0] pins_high
);

  logic [15:0] ch, pol;
  logic [5:0]  trim1, trim2;
  logic        cmpclk, swap, drven, refen, ready, fault;

  // The drivers take one CH a ring, so the whole circuit runs in rotation
  wadq_ctrl ctrl (
    .clk   (pins_in[0]),
    .rst_n (pins_in[1]),
    .en    (pins_in[2]),
    .di    (pins_in[6:3]),
    .dq    (pins_in[10:7]),
    .mode  (2'd0),
    .comp  (pins_in[11]),
    .*
  );

  // ngspice's bridge loses bits of a port wider than 32, so the outputs are split in two
  assign {pins_high, pins_low} = {fault, ready, refen, drven, swap, cmpclk, trim2, trim1, pol, ch};

endmodule
