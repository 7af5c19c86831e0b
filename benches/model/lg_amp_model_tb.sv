// Closed-loop sine testbench of lg_amp_model, read by I/Q correlation over whole periods.

`timescale 1ns / 1ps

module lg_amp_model_tb;

  localparam real PI    = 3.14159265358979;
  localparam real TSTEP = 20.0e-9;  // must match the model's step (s)

  real    frequency;   // Hz
  real    common_mode; // pins (V)
  real    amplitude;   // differential input, peak (V)
  real    settle;      // s
  integer periods;
  integer decimation;  // model steps between dumped samples
  integer dump_count;
  reg [1023:0] dump_path;
  integer dump_file;

  real    inp;
  real    inn;
  real    outp;
  real    outn;
  real    t;
  real    output_diff;
  real    sum_in_phase;
  real    sum_quadrature;
  real    out_amplitude;
  real    phase_deg;
  integer settle_steps;
  integer window_steps;
  integer step;
  integer dumped;
  logic   cmp;

  lg_amp_model #(
`include "model_parameters.svh"
  ) dut (
    .inp     (inp),
    .inn     (inn),
    .fb_en   (1'b1),
    .tie_en  (1'b0),
    .eq      (1'b0),
    .cmp_clk (1'b0),
    .code    (7'd64),
    .outp    (outp),
    .outn    (outn),
    .cmp     (cmp)
  );

  initial begin
    // PLUSARGS
    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "model_tb: +frequency missing");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tb: +amplitude missing");
    if (!$value$plusargs("common_mode=%f", common_mode)) $fatal(1, "model_tb: +common_mode missing");
    if (!$value$plusargs("settle=%f", settle)) settle = 200.0e-6;
    if (!$value$plusargs("periods=%d", periods)) periods = 4;
    if (!$value$plusargs("dump_count=%d", dump_count)) dump_count = 0;
    if (!$value$plusargs("decimation=%d", decimation)) decimation = 50;
    if (dump_count > 0 && !$value$plusargs("dump=%s", dump_path)) $fatal(1, "model_tb: +dump missing");

    settle_steps = $rtoi(settle / TSTEP + 0.5);
    window_steps = $rtoi(periods / (frequency * TSTEP) + 0.5);
    if (window_steps < 100) $fatal(1, "model_tb: fewer than 100 steps in the window");

    sum_in_phase   = 0.0;
    sum_quadrature = 0.0;
    dumped         = 0;
    if (dump_count > 0) dump_file = $fopen(dump_path, "w");

    // The inputs change and the outputs are read half a step away from the model's own steps,
    // so that neither side races the other.
    inp = common_mode;
    inn = common_mode;
    #(TSTEP * 0.5e9);

    for (step = 0; step < settle_steps + window_steps || dumped < dump_count; step = step + 1) begin
      t = step * TSTEP;
      output_diff = outp - outn;

      if (step >= settle_steps && step < settle_steps + window_steps) begin
        sum_in_phase   = sum_in_phase + output_diff * $sin(2.0 * PI * frequency * t);
        sum_quadrature = sum_quadrature + output_diff * $cos(2.0 * PI * frequency * t);
      end

      if (step >= settle_steps && dumped < dump_count && (step - settle_steps) % decimation == 0) begin
        $fwrite(dump_file, "%.12e %.12e\n", t, output_diff);
        dumped = dumped + 1;
      end

      inp = common_mode + amplitude / 2.0 * $sin(2.0 * PI * frequency * t);
      inn = common_mode - amplitude / 2.0 * $sin(2.0 * PI * frequency * t);
      #(TSTEP * 1.0e9);
    end

    // RESULT
    out_amplitude = 2.0 / window_steps * $sqrt(sum_in_phase ** 2 + sum_quadrature ** 2);
    phase_deg = $atan2(sum_quadrature, sum_in_phase) * 180.0 / PI;
    if (dump_count > 0) $fclose(dump_file);
    $display("model_tb frequency %.9e amplitude_out %.9e gain %.9e phase_deg %.6f",
             frequency, out_amplitude, out_amplitude / amplitude, phase_deg);
    $finish;
  end

endmodule
