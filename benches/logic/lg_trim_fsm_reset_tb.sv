// Reset test of lg_trim_fsm from unknown flops, counting outputs that stay X or Z.

`timescale 1ns / 1ps

module lg_trim_fsm_reset_tb;

  localparam real HALF_PERIOD  = 1.0e9 / 32768.0 / 2.0;  // ns
  localparam int  SETTLE       = 4;    // clocks with test_mode low before counting
  localparam int  SEARCH_LIMIT = 140;  // clocks allowed for the search
  localparam int  HOLD         = 4;    // clocks counted in each steady state

  // DUT AND MODEL
  // DVDD comes up with test_mode already low and clk32k running, so nothing but test_mode sets
  // the flops, which start unknown.
  logic       clk32k    = 1'b0;
  logic       test_mode = 1'b0;
  logic [6:0] fuse      = 7'h35;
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

  lg_amp_model #(.VOS(2.1e-3)) amp (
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

  // UNKNOWN COUNT
  int unknown_outputs = 0;
  int samples = 0;

  task automatic count_unknown(input string note);
    logic [18:0] outputs;
    string       names[19];

    outputs = {code, fb_en, tie_en, eq, cmp_clk, trim_code, trim_done};
    names   = '{"trim_done", "trim_code[0]", "trim_code[1]", "trim_code[2]", "trim_code[3]", "trim_code[4]",
                "trim_code[5]", "trim_code[6]", "cmp_clk", "eq", "tie_en", "fb_en", "code[0]", "code[1]",
                "code[2]", "code[3]", "code[4]", "code[5]", "code[6]"};
    samples++;
    for (int i = 0; i < 19; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknown_outputs++;
        $display("UNKNOWN at %0.1f us, %s: %s = %b", $realtime / 1000.0, note, names[i], outputs[i]);
      end
  endtask

  // SEQUENCE
  initial begin
    int clocks;

    repeat (SETTLE) @(negedge clk32k);

    repeat (HOLD) begin
      count_unknown("test_mode low after power-up");
      @(negedge clk32k);
    end

    #(HALF_PERIOD / 2.0) test_mode = 1'b1;
    clocks = 0;
    while (trim_done !== 1'b1 && clocks < SEARCH_LIMIT) begin
      @(negedge clk32k);
      clocks++;
      count_unknown("search");
    end

    // a search that does not end leaves the test without its last two states, so no figure is given
    if (trim_done !== 1'b1) begin
      $display("ERROR: trim_done not high %0d clocks after test_mode rose, reset test incomplete", SEARCH_LIMIT);
      $finish;
    end

    repeat (HOLD) begin
      @(negedge clk32k);
      count_unknown("after trim_done");
    end

    #(HALF_PERIOD / 2.0) test_mode = 1'b0;
    #1;
    count_unknown("at once after test_mode fell");
    repeat (HOLD) begin
      @(negedge clk32k);
      count_unknown("test_mode low after the search");
    end

    $display("samples = %0d, search clocks = %0d", samples, clocks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
