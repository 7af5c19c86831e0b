// Self-checking testbench of the trim search, lg_trim_fsm on the amplifier model.

`timescale 1ns / 1ps

module lg_trim_fsm_tb;

  parameter real TSTEP = 20.0e-9;  // model step (s)

  localparam real LSB         = 0.43e-3;
  localparam real HALF_PERIOD = 1.0e9 / 32768.0 / 2.0;  // ns
  localparam int  FIRST_BIT   = 5;     // rising edge that starts bit 6
  localparam int  DONE_CLOCK  = 117;   // rising edge that raises trim_done
  localparam int  TAIL        = 6;     // clocks checked after trim_done
  localparam int  MAX_CLOCKS  = 20000;

  // DUT AND MODEL
  logic       clk32k    = 1'b0;
  logic       test_mode = 1'b0;
  logic [6:0] fuse      = 7'h2a;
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

  // The DAC is made exactly linear, so that every case has an exact expected code.
  lg_amp_model #(.TSTEP(TSTEP), .LSB(LSB), .SPAN(127.0 * LSB)) amp (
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

  // FUSE BANK
  logic fuse_from_trim = 1'b0;

  always @(posedge trim_done)
    if (fuse_from_trim) fuse <= trim_code;

  // FAILURE LOG
  int    failures = 0;
  int    clocks   = 0;
  int    clock_in_case = 0;  // rising edges since test_mode rose
  string case_name = "start";

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f us, case %s, clock %0d: %s", $realtime / 1000.0, case_name, clock_in_case, what);
  endtask

  task automatic expect_bit(input string name, input logic value, input logic expected, input string note);
    if (value !== expected)
      fail($sformatf("%s = %b, expected %b (%s)", name, value, expected, note));
  endtask

  task automatic expect_code(input string name, input logic [6:0] value, input logic [6:0] expected, input string note);
    if (value !== expected)
      fail($sformatf("%s = %0d, expected %0d (%s)", name, value, expected, note));
  endtask

  // WATCHDOG
  always @(posedge clk32k) begin
    clocks++;
    if (clocks > MAX_CLOCKS) begin
      fail($sformatf("watchdog, %0d clocks without reaching the end", MAX_CLOCKS));
      $display("failures = %0d", failures);
      $finish;
    end
  end

  // EXPECTED CODE
  function automatic logic [6:0] ideal_code(input real offset_lsb);
    int value;
    value = 64 + $rtoi($floor(offset_lsb + 0.5));
    if (value < 0)   value = 0;
    if (value > 127) value = 127;
    return value[6:0];
  endfunction

  // NORMAL MODE
  task automatic check_normal(input string note);
    expect_bit("fb_en", fb_en, 1'b1, note);
    expect_bit("tie_en", tie_en, 1'b0, note);
    expect_bit("eq", eq, 1'b0, note);
    expect_bit("cmp_clk", cmp_clk, 1'b0, note);
    expect_bit("trim_done", trim_done, 1'b0, note);
    expect_code("code", code, fuse, {note, ", code must follow fuse"});
  endtask

  // ONE SEARCH
  // Outputs are read at the falling edge after each rising edge n. A drop at n lowers test_mode a
  // quarter period later, within the same clock.
  task automatic run_search(input string name, input real offset_lsb, input int drop_clock, input bit fuse_it);
    logic [6:0] expected;
    logic [6:0] kept;
    logic [6:0] done_code;
    logic       decision;
    int         bit_index;
    int         phase;

    case_name      = name;
    clock_in_case  = 0;
    amp.vos        = offset_lsb * LSB;
    expected       = ideal_code(offset_lsb);
    fuse_from_trim = fuse_it;
    kept           = '0;
    done_code      = 'x;
    decision       = 1'bx;

    repeat (3) begin
      @(negedge clk32k);
      check_normal("normal mode before the search");
    end

    #(HALF_PERIOD / 2.0) test_mode = 1'b1;

    for (int n = 1; n <= DONE_CLOCK + TAIL; n++) begin
      @(posedge clk32k);
      clock_in_case = n;
      @(negedge clk32k);

      // feedback and tie
      expect_bit("fb_en", fb_en, n < 3, "falls at clock 3, after the two release flops");
      expect_bit("tie_en", tie_en, n >= 4, "rises at clock 4, one clock after fb_en falls");

      // bit timing and trial code
      if (n >= FIRST_BIT && n < DONE_CLOCK) begin
        bit_index = 6 - (n - FIRST_BIT) / 16;
        phase     = (n - FIRST_BIT) % 16;
        if (phase == 0 && bit_index < 6)
          kept[bit_index + 1] = decision;
        expect_bit("eq", eq, phase == 0, $sformatf("bit %0d, clock %0d of 16", bit_index, phase + 1));
        expect_bit("cmp_clk", cmp_clk, phase == 15, $sformatf("bit %0d, clock %0d of 16", bit_index, phase + 1));
        expect_code("code", code, kept | (7'd1 << bit_index),
                    $sformatf("trial of bit %0d on the decisions above it", bit_index));
        if (phase == 15)
          decision = cmp;
      end else begin
        expect_bit("eq", eq, 1'b0, "outside the bits");
        expect_bit("cmp_clk", cmp_clk, 1'b0, "outside the bits");
      end

      if (n < 2)
        expect_code("code", code, fuse, "release flops not through, code must follow fuse");

      // result
      expect_bit("trim_done", trim_done, n >= DONE_CLOCK, "rises at clock 117");
      if (n == DONE_CLOCK) begin
        kept[0]   = decision;
        done_code = code;
        expect_code("trim_code", trim_code, kept, "comparator decisions, a bit is kept when cmp is 1");
        expect_code("code", code, kept, "comparator decisions, a bit is kept when cmp is 1");
        expect_code("code", code, expected, $sformatf("ideal rounding of %0.2f LSB", offset_lsb));
      end else if (n > DONE_CLOCK) begin
        expect_code("code", code, done_code, "stable after trim_done");
        expect_code("trim_code", trim_code, done_code, "stable after trim_done");
      end

      if (n == drop_clock) begin
        #(HALF_PERIOD / 2.0) test_mode = 1'b0;
        #1;
        check_normal("at once after test_mode fell mid-search");
        fuse = fuse ^ 7'h55;
        #1;
        expect_code("code", code, fuse, "follows a new fuse value after the drop");
        break;
      end
    end

    // back to normal mode
    if (drop_clock == 0) begin
      #(HALF_PERIOD / 2.0) test_mode = 1'b0;
      #1;
      check_normal("at once after test_mode fell");
      if (fuse_it)
        expect_code("fuse", fuse, done_code, "fuse bank loaded from trim_code");
    end

    repeat (3) begin
      @(negedge clk32k);
      check_normal("normal mode after the search");
      if (fuse_it)
        expect_code("code", code, done_code, "fused code in normal mode");
    end
  endtask

  // CASES
  initial begin
    string path;
    string line;
    string name;
    string mode;
    real   offset_lsb;
    int    drop_clock;
    int    fields;
    int    file;
    int    cases;

    cases = 0;
    if (!$value$plusargs("cases=%s", path))
      path = "tests/cases/logic_trim_offsets.txt";

    // test_mode is low from time 0, the flops are reset within the first clocks
    repeat (4) @(negedge clk32k);

    file = $fopen(path, "r");
    if (file == 0)
      fail({"cannot open the case file ", path});
    else begin
      while ($fgets(line, file) > 0) begin
        mode       = "search";
        drop_clock = 0;
        fields     = $sscanf(line, "%s %f %s %d", name, offset_lsb, mode, drop_clock);
        if (fields <= 0 || name.len() == 0 || name[0] == "#")
          continue;
        if (fields == 2 || (fields == 3 && mode == "fuse") || (fields == 4 && mode == "drop" && drop_clock > 0)) begin
          run_search(name, offset_lsb, drop_clock, mode == "fuse");
          cases++;
        end else
          fail({"unreadable case line: ", line});
      end
      $fclose(file);
    end

    case_name = "end";
    if (cases == 0)
      fail({"no case read from ", path});
    $display("cases = %0d, clocks = %0d", cases, clocks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
