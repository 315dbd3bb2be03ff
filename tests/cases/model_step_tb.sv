// Step responses of the model's admittance and supply feedthrough.

`timescale 1ns / 1ps

module model_step_tb;

  real drain = 0.9;
  real vdd = 1.8;
  logic pd = 1'b0;
  real iout [1:4];

  snorra_model #(
    .G_NS       (0.4),
    .Z_HZ       (3.0e3),
    .P_HZ       (1.0e6),
    .F_NA_PER_V (0.8),
    .ZF_HZ      (-140.0),
    .PF_HZ      (9.0e3),
    .WAKE_US    (50.0)
  ) model (
    .code   (5'd15),
    .th     (1'b0),
    .pd     (pd),
    .ptat   (1'b0),
    .vdd    (vdd),
    .temp   (27.0),
    .drain1 (drain),
    .drain2 (0.9),
    .drain3 (0.9),
    .drain4 (0.9),
    .iout1  (iout[1]),
    .iout2  (iout[2]),
    .iout3  (iout[3]),
    .iout4  (iout[4])
  );

  real rest;

  initial begin
    // Steps fall between the model's 10 ns updates.
    #1005 rest = iout[1];
    $display("rest = %.9g", rest);

    // DRAIN STEP
    drain = 1.0;
    #1 $display("drain_jump = %.9g", iout[1] - rest);
    #(1.0e6) $display("drain_settled = %.9g", iout[1] - rest);
    drain = 0.9;
    #(1.0e6);

    // SUPPLY STEP
    vdd = 1.9;
    #1 $display("supply_jump = %.9g", iout[1] - rest);
    #(2.0e6) $display("supply_settled = %.9g", iout[1] - rest);

    // POWER-DOWN
    pd = 1'b1;
    #1 $display("pd_high = %.9g", iout[1]);
    #(100.0e3) pd = 1'b0;
    #(45.0e3) $display("wake_early = %.9g", iout[1]);
    #(10.0e3) $display("wake_late = %.9g", iout[1] - rest);

    // A second pd before the wake-up ends restarts it.
    pd = 1'b1;
    #(10.0e3) pd = 1'b0;
    #(30.0e3) pd = 1'b1;
    #(5.0e3) pd = 1'b0;
    #(45.0e3) $display("restart_early = %.9g", iout[1]);
    #(10.0e3) $display("restart_late = %.9g", iout[1] - rest);
    $finish;
  end

endmodule
