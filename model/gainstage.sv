// Real-number model of the gain block. Each range is a pole pair, discretized by the bilinear
// transform at the model's own sample step, followed by a tanh limit on the differential output
// whose knee is sharpened by an exponent, as the block's own transfer has it. Both ranges run on every step and the range pin picks one, so a range change has no state
// glitch (the circuit's own change takes about 200 ns, which we do not model). The inputs are
// the open-circuit voltages of the 50 ohm source, so the input match is part of the gain.

`timescale 1ps / 1fs

// The _model suffix keeps the name apart from the gainstage SPICE cell, so the file-name lint is off.
/* verilator lint_off DECLFILENAME */
module gainstage_model #(
  parameter real STEP_PS = 1.0,

  // fitted at tt on the extracted core by the model bench of signoff run signoff/gainstage.toml
  parameter real HIGH_GAIN = -2.152,
  parameter real HIGH_F0_GHZ = 16.66,
  parameter real HIGH_Q = 0.496,
  parameter real HIGH_VLIM = 0.548,
  parameter real HIGH_SHARPNESS = 2.18,
  parameter real HIGH_VOS = 0.0,
  parameter real HIGH_VOCM = 1.454,
  parameter real HIGH_CM_SLOPE = 0.985,
  parameter real LOW_GAIN = -1.048,
  parameter real LOW_F0_GHZ = 23.05,
  parameter real LOW_Q = 0.598,
  parameter real LOW_VLIM = 0.482,
  parameter real LOW_SHARPNESS = 2.78,
  parameter real LOW_VOS = 0.0,
  parameter real LOW_VOCM = 1.459,
  parameter real LOW_CM_SLOPE = 0.984,
  parameter real VPD = 1.395,

  // source common mode at which VOCM holds
  parameter real VICM_REF = 1.4
) (
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  input  logic range,
  input  logic pd
);
/* verilator lint_on DECLFILENAME */

  localparam real PI = 3.14159265358979323846;

  // bilinear coefficients, H(z) = B0 (1 + 2/z + 1/z^2) / (1 + A1/z + A2/z^2)
  localparam real HIGH_K = 2.0 / (STEP_PS * 1.0e-12) / (2.0 * PI * HIGH_F0_GHZ * 1.0e9);
  localparam real HIGH_D0 = 1.0 + HIGH_K / HIGH_Q + HIGH_K * HIGH_K;
  localparam real HIGH_B0 = HIGH_GAIN / HIGH_D0;
  localparam real HIGH_A1 = 2.0 * (1.0 - HIGH_K * HIGH_K) / HIGH_D0;
  localparam real HIGH_A2 = (1.0 - HIGH_K / HIGH_Q + HIGH_K * HIGH_K) / HIGH_D0;

  localparam real LOW_K = 2.0 / (STEP_PS * 1.0e-12) / (2.0 * PI * LOW_F0_GHZ * 1.0e9);
  localparam real LOW_D0 = 1.0 + LOW_K / LOW_Q + LOW_K * LOW_K;
  localparam real LOW_B0 = LOW_GAIN / LOW_D0;
  localparam real LOW_A1 = 2.0 * (1.0 - LOW_K * LOW_K) / LOW_D0;
  localparam real LOW_A2 = (1.0 - LOW_K / LOW_Q + LOW_K * LOW_K) / LOW_D0;

  // tanh limit, its knee sharpened by the exponent (1 gives a plain tanh)
  function automatic real limit(input real y, input real vlim, input real sharpness);
    real ratio;
    ratio = (y < 0.0 ? -y : y) / vlim;
    limit = vlim * $pow($tanh($pow(ratio, sharpness)), 1.0 / sharpness);
    if (y < 0.0) limit = -limit;
  endfunction

  // section states, zero at time zero
  real high_u, high_u1, high_u2, high_y, high_y1, high_y2, high_vd;
  real low_u, low_u1, low_u2, low_y, low_y1, low_y2, low_vd;

  always #(STEP_PS) begin
    // offset, input held at zero in power-down
    high_u = pd ? 0.0 : (inp - inn) + HIGH_VOS;
    low_u = pd ? 0.0 : (inp - inn) + LOW_VOS;

    // pole pairs
    high_y = HIGH_B0 * (high_u + 2.0 * high_u1 + high_u2) - HIGH_A1 * high_y1 - HIGH_A2 * high_y2;
    low_y = LOW_B0 * (low_u + 2.0 * low_u1 + low_u2) - LOW_A1 * low_y1 - LOW_A2 * low_y2;

    high_u2 = high_u1;
    high_u1 = high_u;
    high_y2 = high_y1;
    high_y1 = high_y;
    low_u2 = low_u1;
    low_u1 = low_u;
    low_y2 = low_y1;
    low_y1 = low_y;

    // output limit
    high_vd = limit(high_y, HIGH_VLIM, HIGH_SHARPNESS);
    low_vd = limit(low_y, LOW_VLIM, LOW_SHARPNESS);
  end

  // range select and power-down
  real vd, vocm;
  assign vd = range ? high_vd : low_vd;
  // The output common mode follows the source's through the common-mode loop, whose
  // settling (tens of ns) is not modelled.
  assign vocm = range ? HIGH_VOCM + HIGH_CM_SLOPE * ((inp + inn) / 2.0 - VICM_REF)
                      : LOW_VOCM + LOW_CM_SLOPE * ((inp + inn) / 2.0 - VICM_REF);
  assign outp = pd ? VPD : vocm + vd / 2.0;
  assign outn = pd ? VPD : vocm - vd / 2.0;

endmodule
