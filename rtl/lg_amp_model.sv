// Real-number model of the launchgain amplifier, its feedback network, trim DAC and comparator.

`timescale 1ns / 1ps

module lg_amp_model #(
  parameter real AVDD     = 0.80,     // V
  parameter real TSTEP    = 20.0e-9,  // integration step (s)

  // OTA
  parameter real A0       = 1670.0,   // DC gain at VICM0 (V/V)
  parameter real FP1      = 100.0,    // dominant pole (Hz)
  parameter real FP2      = 110.0e3,  // second pole (Hz)
  parameter real SLEW     = 0.19e6,   // each output (V/s)
  parameter real VSWING   = 0.30,     // each output from its common mode (V)
  parameter real CIN      = 5.1e-12,  // each input to ground, mostly p-well to deep n-well (F)

  // COMMON-MODE DEPENDENCE
  parameter real VICM0    = 0.40,     // OTA input common mode of A0 (V)
  parameter real GAIN_CM1 = 0.0,      // relative gain change (1/V)
  parameter real GAIN_CM2 = 0.0,      // (1/V^2)
  parameter real VOCM0    = 0.0,      // output common mode off AVDD/2 at VICM0 (V)
  parameter real VOCM1    = 0.0,      // (V/V)
  parameter real VOCM2    = 0.0,      // (1/V)

  // FEEDBACK NETWORK
  parameter real RIN      = 2.0e6,    // ohm
  parameter real RF       = 8.0e6,    // ohm
  parameter real CF       = 0.8e-12,  // F

  // TRIM
  parameter real VOS      = 0.0,      // input offset at code 64, search unit off (V)
  parameter real LSB      = 0.84e-3,  // input step of bit 0, and twice the search unit (V)
  parameter real SPAN     = 111.5e-3  // input change from code 0 to code 127 (V)
) (
  input  real        inp,
  input  real        inn,
  input  logic       fb_en,
  input  logic       tie_en,
  input  logic       eq,
  input  logic       cmp_clk,
  input  logic [6:0] code,
  output real        outp,
  output real        outn,
  output logic       cmp
);

  localparam real PI = 3.14159265358979;
  localparam real W1 = 2.0 * PI * FP1;
  localparam real W2 = 2.0 * PI * FP2;

  // Bits 0 and 1 are weighed by LSB and bits 2 to 6 by UNIT, so that both the bit-0 step and the
  // span are the measured ones.
  localparam real UNIT = (SPAN - 3.0 * LSB) / 124.0;

  real vos;       // input offset, a testbench may move it
  real vs;        // differential OTA input (sump - sumn)
  real x1;        // first stage, scaled to the output
  real vo;        // differential output
  real vo_rate;
  real vo_next;
  real vicm;
  real vocm;
  real gain;
  real vtrim;
  real verr;

  initial begin
    vos  = VOS;
    vs   = 0.0;
    x1   = 0.0;
    vo   = 0.0;
    vocm = AVDD / 2.0;
    cmp  = 1'b0;
  end

  // TRIM DAC
  // tie_en steers the half-LSB search unit, so that the search rounds rather than truncates
  function automatic real trim_voltage(input logic [6:0] value, input logic search_unit);
    trim_voltage = (value[0] * 1.0 + value[1] * 2.0) * LSB
                 + (value[2] * 4.0 + value[3] * 8.0 + value[4] * 16.0 + value[5] * 32.0 + value[6] * 64.0 - 64.0) * UNIT
                 - (search_unit ? LSB / 2.0 : 0.0);
  endfunction

  // TIME STEP
  always #(TSTEP * 1.0e9) begin
    // common mode, static: the CMFB settles far faster than any signal here
    vicm = (fb_en && !tie_en) ? ((inp + inn) / 2.0 * RF + vocm * RIN) / (RIN + RF) : AVDD / 2.0;
    vocm = AVDD / 2.0 + VOCM0 + VOCM1 * (vicm - VICM0) + VOCM2 * (vicm - VICM0) ** 2;
    gain = A0 * (1.0 + GAIN_CM1 * (vicm - VICM0) + GAIN_CM2 * (vicm - VICM0) ** 2);

    vtrim = trim_voltage(code, tie_en);
    verr  = vs + vos - vtrim;

    if (eq) begin
      x1      = 0.0;
      vo      = 0.0;
      vo_rate = 0.0;
    end else begin
      // two poles, each held exact over the step
      x1      = x1 + (gain * verr - x1) * (1.0 - $exp(-W1 * TSTEP));
      vo_rate = (x1 - vo) * (1.0 - $exp(-W2 * TSTEP)) / TSTEP;
      if (vo_rate >  2.0 * SLEW) vo_rate =  2.0 * SLEW;
      if (vo_rate < -2.0 * SLEW) vo_rate = -2.0 * SLEW;
      vo_next = vo + vo_rate * TSTEP;

      // clipped at the swing, with the first stage held at it to avoid wind-up
      if (vo_next >  2.0 * VSWING) vo_next =  2.0 * VSWING;
      if (vo_next < -2.0 * VSWING) vo_next = -2.0 * VSWING;
      if (x1 >  2.0 * VSWING) x1 =  2.0 * VSWING;
      if (x1 < -2.0 * VSWING) x1 = -2.0 * VSWING;

      // Cf carries the rate that the clip leaves, not the one asked for
      vo_rate = (vo_next - vo) / TSTEP;
      vo      = vo_next;
    end

    // summing nodes: (CIN + CF) dvs/dt = (ui - vs)/RIN - (vo + vs)/RF - CF dvo/dt
    if (tie_en)
      vs = 0.0;
    else if (fb_en)
      vs = vs + TSTEP * ((inp - inn - vs) / RIN - (vo + vs) / RF - CF * vo_rate) / (CIN + CF);

    outp = vocm + vo / 2.0;
    outn = vocm - vo / 2.0;
  end

  // COMPARATOR
  always @(posedge cmp_clk) cmp <= (outp > outn);

endmodule
