// Trim search over 300 fixed-seed offsets on the amplifier model with its default DAC.

`timescale 1ns / 1ps

module lg_trim300_tb;

  parameter int SAMPLES = 300;
  parameter int SEED    = 300;

  localparam real HALF_PERIOD    = 1.0e9 / 32768.0 / 2.0;  // ns
  localparam int  OFFSET_MEAN    = -780;    // uV, untrimmed offset at tt over 40 mismatch samples of the trim bench
  localparam int  OFFSET_SIGMA   = 1210;    // uV
  localparam real RESIDUAL_LIMIT = 1.0e-3;  // V
  localparam int  SEARCH_LIMIT   = 140;     // clocks

  // DUT AND MODEL
  logic       clk32k    = 1'b0;
  logic       test_mode = 1'b0;
  logic [6:0] fuse      = 7'd64;
  logic       cmp;
  logic [6:0] code;
  logic       fb_en;
  logic       tie_en;
  logic       eq;
  logic       cmp_clk;
  logic [6:0] trim_code;
  logic       trim_done;
  real        inp = 0.4;
  real        inn = 0.4;
  real        outp;
  real        outn;

  lg_trim_fsm fsm (
    .clk32k    (clk32k),
    .test_mode (test_mode),
    .fuse      (fuse),
    .cmp       (cmp),
    .code      (code),
    .fb_en     (fb_en),
    .tie_en    (tie_en),
    .eq        (eq),
    .cmp_clk   (cmp_clk),
    .trim_code (trim_code),
    .trim_done (trim_done)
  );

  lg_amp_model amp (
    .inp     (inp),
    .inn     (inn),
    .fb_en   (fb_en),
    .tie_en  (tie_en),
    .eq      (eq),
    .cmp_clk (cmp_clk),
    .code    (code),
    .outp    (outp),
    .outn    (outn),
    .cmp     (cmp)
  );

  always #(HALF_PERIOD) clk32k = ~clk32k;

  // SEARCHES
  // $dist_normal draws integers, so the offsets are drawn in nV.
  initial begin
    int  seed;
    int  trimmed;
    int  unfinished;
    int  clocks;
    real offset;
    real residual;
    real worst;
    real offset_sum;
    real offset_square_sum;
    int  code_low;
    int  code_high;

    seed              = SEED;
    trimmed            = 0;
    unfinished        = 0;
    worst             = 0.0;
    offset_sum        = 0.0;
    offset_square_sum = 0.0;
    code_low          = 127;
    code_high         = 0;

    repeat (4) @(negedge clk32k);

    for (int sample = 0; sample < SAMPLES; sample++) begin
      offset             = $dist_normal(seed, OFFSET_MEAN * 1000, OFFSET_SIGMA * 1000) * 1.0e-9;
      offset_sum        += offset;
      offset_square_sum += offset * offset;
      amp.vos            = offset;

      repeat (2) @(negedge clk32k);
      #(HALF_PERIOD / 2.0) test_mode = 1'b1;
      clocks = 0;
      while (trim_done !== 1'b1 && clocks < SEARCH_LIMIT) begin
        @(negedge clk32k);
        clocks++;
      end

      // a search that does not end counts as outside the limit
      if (trim_done !== 1'b1) begin
        unfinished++;
        $display("sample %0d: offset %0.4f mV, no trim_done within %0d clocks", sample, offset * 1.0e3, SEARCH_LIMIT);
      end else begin
        residual = offset - amp.trim_voltage(code, 1'b0);
        if (residual < 0.0) residual = -residual;
        if (residual <= RESIDUAL_LIMIT) trimmed++;
        if (residual > worst) worst = residual;
        if (code < code_low) code_low = code;
        if (code > code_high) code_high = code;
        $display("sample %0d: offset %0.4f mV, code %0d, residual %0.4f mV", sample, offset * 1.0e3, code,
                 (offset - amp.trim_voltage(code, 1'b0)) * 1.0e3);
      end

      #(HALF_PERIOD / 2.0) test_mode = 1'b0;
    end

    $display("drawn offsets: mean %0.4f mV, sigma %0.4f mV, seed %0d", offset_sum / SAMPLES * 1.0e3,
             $sqrt(offset_square_sum / SAMPLES - (offset_sum / SAMPLES) ** 2) * 1.0e3, SEED);
    $display("codes from %0d to %0d, searches without trim_done %0d", code_low, code_high, unfinished);
    $display("within_1mv = %0d of %0d", trimmed, SAMPLES);
    $display("worst_residual_mv = %0.4f", worst * 1.0e3);
    $finish;
  end

endmodule
