// Flat-vector wrapper of trim_search for the ngspice d_cosim model on Icarus.

`timescale 1ns / 1ps

module trim_cosim (
  input  logic [9:0] din,
  output logic [9:0] dout
);

  logic [4:0] code;
  logic       th, cmp_en, cmp_rst, done, fail;

  trim_search search (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .start   (din[2]),
    .cmp     (din[3]),
    .pd      (din[4]),
    .fuse    (din[9:5]),
    .code    (code),
    .th      (th),
    .cmp_en  (cmp_en),
    .cmp_rst (cmp_rst),
    .done    (done),
    .fail    (fail)
  );

  assign dout = {fail, done, cmp_rst, cmp_en, th, code};

endmodule
