// Real-number model of the four Snorra output sinks.

`timescale 1ns / 1ps

module snorra_model #(
  // UNIT CURRENT, FLAT MODE
  parameter real UNIT_NA     = 100.0 / 52.0,  // I_unit at VDD_REF and TEMP_REF
  parameter real VDD_REF     = 1.8,
  parameter real TEMP_REF    = 27.0,
  parameter real UNIT_PER_V  = 0.0,           // relative change of I_unit per volt of supply
  parameter real UNIT_PER_C  = 0.0,           // and per degree
  parameter real UNIT_PER_C2 = 0.0,

  // UNIT CURRENT, PTAT MODE
  parameter real PTAT_UNIT_NA     = 100.0 / 52.0,
  parameter real PTAT_UNIT_PER_V  = 0.0,
  parameter real PTAT_UNIT_PER_C  = 1.0 / 300.15,  // proportional to absolute temperature
  parameter real PTAT_UNIT_PER_C2 = 0.0,

  // MIRROR RATIO ERRORS
  parameter real ERROR_1 = 0.0,
  parameter real ERROR_2 = 0.0,
  parameter real ERROR_3 = 0.0,
  parameter real ERROR_4 = 0.0,

  // OUTPUT ADMITTANCE g (1 + s/z) / (1 + s/p)
  // The pole has no physical counterpart. It is the upper edge of the band
  // over which the fit was made, and the model means nothing above it.
  parameter real DRAIN_REF = 0.9,   // drain voltage at which the ratio errors hold
  parameter real G_NS      = 0.45,
  parameter real Z_HZ      = 3.0e3,
  parameter real P_HZ      = 1.0e6,

  // SUPPLY FEEDTHROUGH f (1 - s/z_f) / (1 + s/p_f)
  // Its static part is already in UNIT_PER_V, so only F(s) - f is added here.
  // ZF_HZ may take either sign and is never zero.
  parameter real F_NA_PER_V = 3.75,
  parameter real ZF_HZ      = 1.0e5,
  parameter real PF_HZ      = 1.0e5,

  // WAKE-UP
  // wake_time of the pd deck at tt, from signoff sim signoff/snorra.toml pd
  // --corner tt,ss_cold,ff_hot --samples 0 of 2026-12-26, 01:27 UTC
  // (175.3 us at ss_cold, 106.2 us at ff_hot).
  parameter real WAKE_US = 135.6,

  parameter real STEP_NS = 10.0     // update step of the two dynamic terms
) (
  input  logic [4:0] code,
  input  logic       th,
  input  logic       pd,
  input  logic       ptat,    // high: PTAT mode, no pull as on the macro
  input  real        vdd,
  input  real        temp,    // junction temperature, C
  input  real        drain1,  // output drain voltages, V
  input  real        drain2,
  input  real        drain3,
  input  real        drain4,
  output real        iout1,   // sunk currents, nA
  output real        iout2,
  output real        iout3,
  output real        iout4
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real BASE   = 36.5;    // fixed units in the master

  // STATIC PART
  // I_k = I_unit(vdd, T) (36.5 + code + 0.5 (1 - th)) (1 + e_k), with ideal
  // binary weights. Each mode has its own I_unit of the same form.
  // A change of mode takes effect at once here, while the macro's vbs takes
  // tens of microseconds to follow. ptat is static in use, so the model
  // leaves that out.
  function automatic real unit_current_na(input real supply, input real celsius, input logic proportional);
    real dvdd, dtemp;
    dvdd  = supply - VDD_REF;
    dtemp = celsius - TEMP_REF;
    if (proportional)
      return PTAT_UNIT_NA * (1.0 + PTAT_UNIT_PER_V * dvdd + PTAT_UNIT_PER_C * dtemp + PTAT_UNIT_PER_C2 * dtemp * dtemp);
    return UNIT_NA * (1.0 + UNIT_PER_V * dvdd + UNIT_PER_C * dtemp + UNIT_PER_C2 * dtemp * dtemp);
  endfunction

  real units, master_na;

  assign units     = BASE + $itor(code) + 0.5 * (1.0 - $itor(th));
  assign master_na = unit_current_na(vdd, temp, ptat === 1'b1) * units;

  // DYNAMIC PART
  // Both terms are split as H(s) = h_inf + (h_0 - h_inf) / (1 + s/p), so the
  // only state is a first-order lag of the input, held constant over a step.
  real drain_lag [1:4];
  real vdd_lag;
  real decay_y, decay_f;

  initial begin
    decay_y = $exp(-TWO_PI * P_HZ * STEP_NS * 1.0e-9);
    decay_f = $exp(-TWO_PI * PF_HZ * STEP_NS * 1.0e-9);
    #0;
    drain_lag[1] = drain1 - DRAIN_REF;
    drain_lag[2] = drain2 - DRAIN_REF;
    drain_lag[3] = drain3 - DRAIN_REF;
    drain_lag[4] = drain4 - DRAIN_REF;
    vdd_lag      = vdd;
    forever begin
      #(STEP_NS);
      drain_lag[1] = (drain1 - DRAIN_REF) + (drain_lag[1] - (drain1 - DRAIN_REF)) * decay_y;
      drain_lag[2] = (drain2 - DRAIN_REF) + (drain_lag[2] - (drain2 - DRAIN_REF)) * decay_y;
      drain_lag[3] = (drain3 - DRAIN_REF) + (drain_lag[3] - (drain3 - DRAIN_REF)) * decay_y;
      drain_lag[4] = (drain4 - DRAIN_REF) + (drain_lag[4] - (drain4 - DRAIN_REF)) * decay_y;
      vdd_lag      = vdd + (vdd_lag - vdd) * decay_f;
    end
  end

  // Y(s) = g p/z + g (1 - p/z) / (1 + s/p), in nA per volt of drain
  function automatic real admittance_na(input real drain, input real lag);
    return G_NS * (P_HZ / Z_HZ) * (drain - DRAIN_REF) + G_NS * (1.0 - P_HZ / Z_HZ) * lag;
  endfunction

  // F(s) - f = -f (1 + p_f/z_f) (1 - 1 / (1 + s/p_f))
  function automatic real feedthrough_na(input real supply, input real lag);
    return -F_NA_PER_V * (1.0 + PF_HZ / ZF_HZ) * (supply - lag);
  endfunction

  // POWER-DOWN
  // The outputs are zero while pd is high and for WAKE_US after it falls.
  // The inertial delay drops a low pulse on pd shorter than WAKE_US, so a
  // second pd restarts the wake-up. Power-on is not modelled: the outputs
  // start at once when pd starts low. While pd or ptat is unknown they are
  // zero.
  logic asleep, awake;

  assign #(0.0, WAKE_US * 1000.0) asleep = (pd === 1'b1);
  assign awake = (pd === 1'b0) && (asleep !== 1'b1) && (ptat === 1'b0 || ptat === 1'b1);

  // OUTPUTS
  assign iout1 = awake ? master_na * (1.0 + ERROR_1) + admittance_na(drain1, drain_lag[1]) + feedthrough_na(vdd, vdd_lag) : 0.0;
  assign iout2 = awake ? master_na * (1.0 + ERROR_2) + admittance_na(drain2, drain_lag[2]) + feedthrough_na(vdd, vdd_lag) : 0.0;
  assign iout3 = awake ? master_na * (1.0 + ERROR_3) + admittance_na(drain3, drain_lag[3]) + feedthrough_na(vdd, vdd_lag) : 0.0;
  assign iout4 = awake ? master_na * (1.0 + ERROR_4) + admittance_na(drain4, drain_lag[4]) + feedthrough_na(vdd, vdd_lag) : 0.0;

endmodule
