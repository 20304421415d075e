// d_cosim wrapper for ngspice, one input and one output vector

module chusplit_cosim (
  input  wire [6:0]   din,
  output wire [123:0] dout
);

  // The register port is for the model's benches and stays out of the decks
  wire [31:0] unused_reg_data;

  chusplit_logic logic_unit (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .cal_en     (din[2]),
    .dp_a       (din[3]),
    .dn_a       (din[4]),
    .dp_b       (din[5]),
    .dn_b       (din[6]),
    .track      (dout[0]),
    .cmp_en     (dout[1]),
    .hi_a       (dout[20:2]),
    .lo_a       (dout[39:21]),
    .hi_b       (dout[58:40]),
    .lo_b       (dout[77:59]),
    .dout       (dout[89:78]),
    .dout_ovr   (dout[90]),
    .dout_valid (dout[91]),
    .code_a     (dout[107:92]),
    .code_b     (dout[123:108]),
    .reg_addr   (6'd0),
    .reg_data   (unused_reg_data)
  );

endmodule
