// Output currents of the real-number model over every code, for the model bench.

`timescale 1ns / 1ps

`include "model_parameters.svh"

module model_tb;

  logic [4:0] code = 5'd0;
  real        iout [1:4];

  snorra_model #(
    .UNIT_NA     (`MODEL_UNIT_NA),
    .UNIT_PER_V  (`MODEL_UNIT_PER_V),
    .UNIT_PER_C  (`MODEL_UNIT_PER_C),
    .UNIT_PER_C2 (`MODEL_UNIT_PER_C2),
    .PTAT_UNIT_NA     (`MODEL_PTAT_UNIT_NA),
    .PTAT_UNIT_PER_V  (`MODEL_PTAT_UNIT_PER_V),
    .PTAT_UNIT_PER_C  (`MODEL_PTAT_UNIT_PER_C),
    .PTAT_UNIT_PER_C2 (`MODEL_PTAT_UNIT_PER_C2),
    .ERROR_1     (`MODEL_ERROR_1),
    .ERROR_2     (`MODEL_ERROR_2),
    .ERROR_3     (`MODEL_ERROR_3),
    .ERROR_4     (`MODEL_ERROR_4),
    .G_NS        (`MODEL_G_NS),
    .Z_HZ        (`MODEL_Z_HZ),
    .P_HZ        (`MODEL_P_HZ),
    .F_NA_PER_V  (`MODEL_F_NA_PER_V),
    .ZF_HZ       (`MODEL_ZF_HZ),
    .PF_HZ       (`MODEL_PF_HZ)
  ) model (
    .code   (code),
    .th     (1'b0),
    .pd     (1'b0),
    .ptat   (`CORNER_PTAT),
    .vdd    (`CORNER_VDD),
    .temp   (`CORNER_TEMP),
    .drain1 (0.9),
    .drain2 (0.9),
    .drain3 (0.9),
    .drain4 (0.9),
    .iout1  (iout[1]),
    .iout2  (iout[2]),
    .iout3  (iout[3]),
    .iout4  (iout[4])
  );

  // CODE SWEEP
  initial begin
    for (int value = 0; value < 32; value++) begin
      code = value[4:0];
      #1000;
      for (int out = 1; out <= 4; out++)
        $display("model_%0d_%0d = %.9g", value, out, iout[out]);
    end
    $finish;
  end

endmodule
