`timescale 1ns / 1ps

// Self-checking bench of the sequencer, with its reset test. run.sh reads the waits from the RTL
// and gives them to both models, since the netlist keeps no parameters.
module seq_tb #(
    parameter int RefWait,
    parameter int MirWait,
    parameter int RegWait,
    parameter int StepWait,
    parameter int FiltHold
);

  localparam int Cycles = 30000;
  localparam int MaxReports = 20;

  // edges from the release of pd or reset to each enable
  localparam int RefEdge   = 3;
  localparam int MirEdge   = RefEdge + RefWait;
  localparam int RegEdge   = MirEdge + MirWait;
  localparam int StepEdge  = RegEdge + StepWait;
  localparam int ReadyEdge = RegEdge + RegWait;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic [4:0] code = 5'd12;
  logic [5:0] vlr = 6'd60;
  logic       en_ref, en_mir, en_reg, filt, ready;
  logic [4:0] bits;
  logic [5:0] vlr_q;

  seq dut (.*);

  // 50 MHz
  always #10 clk = ~clk;

  // xorshift32 with a fixed seed
  logic [31:0] random_state = 32'h5eed_c0de;

  function automatic int unsigned draw(input int unsigned range);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state % range;
  endfunction

  // reference model
  int         age;
  logic       armed = 1'b0;
  logic [4:0] code_registered = 5'd0;
  logic [4:0] code_clamped = 5'd4;
  logic [4:0] bits_expected;
  logic [4:0] bits_before;
  logic       en_reg_before;
  int         edges_since_change = FiltHold;
  logic       filt_expected = 1'b0;
  logic [5:0] vlr_expected;
  int         ready_count = 0;
  int         filt_restarts = 0;
  int         filt_returns = 0;
  int         clears_in_stage[5] = '{0, 0, 0, 0, 0};

  function automatic logic [4:0] clamp(input logic [4:0] value);
    if (value <= 5'd3) return 5'd4;
    if (value >= 5'd25) return 5'd24;
    return value;
  endfunction

  function automatic int stage_of(input int edges);
    if (edges < RefEdge) return 0;
    if (edges < MirEdge) return 1;
    if (edges < RegEdge) return 2;
    if (edges < ReadyEdge) return 3;
    return 4;
  endfunction

  // Inputs never change within 2 ns of an edge, so the model reads them here without a race.
  always @(posedge clk) begin
    en_reg_before = age >= RegEdge;
    bits_before = bits_expected;
    if (rst_n && !pd) begin
      if (age < ReadyEdge) begin
        age++;
        if (age == ReadyEdge) ready_count++;
      end
    end else begin
      age = 0;
    end
    code_clamped = clamp(code_registered);
    if (age >= StepEdge) bits_expected = code_clamped;
    else if (age >= MirEdge) bits_expected = code_clamped >> 1;
    else bits_expected = 5'd0;
    code_registered = (rst_n && !pd) ? code : 5'd0;

    // The filter goes in with en_reg and stays out for FiltHold edges from each change of the
    // bits while en_reg was already high.
    if (age < RegEdge) begin
      edges_since_change = FiltHold;
    end else if (en_reg_before && bits_expected != bits_before) begin
      if (edges_since_change < FiltHold) filt_restarts++;
      edges_since_change = 0;
    end else if (edges_since_change < FiltHold) begin
      edges_since_change++;
      if (edges_since_change == FiltHold) filt_returns++;
    end
    filt_expected = age >= RegEdge && edges_since_change >= FiltHold;
    vlr_expected  = rst_n ? vlr : 6'd0;
  end

  always @(posedge pd or negedge rst_n) begin
    clears_in_stage[stage_of(age)]++;
    age = 0;
    code_registered = 5'd0;
    code_clamped = clamp(5'd0);
    bits_expected = 5'd0;
    edges_since_change = FiltHold;
    filt_expected = 1'b0;
    if (!rst_n) begin
      vlr_expected = 6'd0;
      armed = 1'b1;
    end
  end

  // checks
  int failures = 0;
  int checks = 0;

  task automatic report(input string what);
    failures++;
    if (failures <= MaxReports) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  task automatic compare(input string name, input logic [5:0] actual, input logic [5:0] expected);
    checks++;
    if ($isunknown(actual)) report($sformatf("%s is unknown (%b)", name, actual));
    else if (actual !== expected) report($sformatf("%s is %0d, expected %0d", name, actual, expected));
  endtask

  task automatic check_outputs;
    if (armed) begin
      compare("en_ref", en_ref, age >= RefEdge);
      compare("en_mir", en_mir, age >= MirEdge);
      compare("en_reg", en_reg, age >= RegEdge);
      compare("filt", filt, filt_expected);
      compare("ready", ready, age >= ReadyEdge);
      compare("bits", bits, bits_expected);
      compare("vlr_q", vlr_q, vlr_expected);

      // bits: clamped code, halved before the step, 0 with the mirror off, never above 24
      checks++;
      if ($isunknown(bits) || bits > 5'd24
          || bits != (en_mir !== 1'b1 ? 5'd0 : age >= StepEdge ? code_clamped : code_clamped >> 1))
        report($sformatf("bits are %b with en_mir %b, clamped code %0d and %0s code", bits, en_mir,
                         code_clamped, age >= StepEdge ? "full" : "half"));
    end
  endtask

  task automatic expect_bits(input string when, input logic [4:0] expected);
    checks++;
    if (bits !== expected) report($sformatf("bits are %b %s, expected %0d", bits, when, expected));
  endtask

  int steps_checked = 0;

  // just after each edge, and just before the next, where a combinational path would show
  always @(posedge clk) begin
    #1 check_outputs();
    if (armed && age == StepEdge) steps_checked++;
    #18 check_outputs();
  end

  // asynchronous clear, well before the next edge
  always @(posedge pd or negedge rst_n) begin
    #0.5 check_outputs();
  end

  task automatic require(input string what, input int count, input int least);
    if (count < least) report($sformatf("coverage: %s %0d times, fewer than %0d", what, count, least));
  endtask

  // stimulus
  int         pd_on, pd_off, rst_on, rst_off, code_at, vlr_at;
  int         pd_pulses = 0;
  int         code_changes_ready = 0;
  int         code_changes_half = 0;
  int         low_codes_ready = 0;
  int         high_codes_ready = 0;
  logic [4:0] code_next, code_before;
  logic [5:0] vlr_next;

  initial begin
    // first reset from the unknown power-up state
    repeat (2 + draw(3)) @(posedge clk);
    #(2 + draw(16));
    rst_n = 1'b0;

    for (int cycle = 0; cycle < Cycles; cycle++) begin
      @(posedge clk);
      pd_on = 0;
      pd_off = 0;
      rst_on = 0;
      rst_off = 0;
      code_at = 0;
      vlr_at = 0;

      // pd mostly long enough for ready, sometimes a pulse shorter than a cycle, and more often
      // while the synchroniser is releasing
      if (!pd && draw((age > 0 && age < RefEdge) ? 16 : 120) == 0) begin
        pd_on = 2 + draw(12);
        if (draw(8) == 0) begin
          pd_off = pd_on + 1 + draw(17 - pd_on);
          pd_pulses++;
        end
      end else if (pd && draw(4) == 0) begin
        pd_off = 2 + draw(16);
      end

      if (rst_n && draw(500) == 0) rst_on = 2 + draw(16);
      else if (!rst_n && draw(3) == 0) rst_off = 2 + draw(16);

      if (draw(6) == 0) begin
        code_at = 2 + draw(16);
        code_next = draw(32);
      end
      if (draw(8) == 0) begin
        vlr_at = 2 + draw(16);
        vlr_next = draw(64);
      end

      // every change on a 1 ns grid from 2 to 17 ns after the edge
      #1;
      for (int offset = 2; offset <= 17; offset++) begin
        #1;
        if (offset == pd_on) pd = 1'b1;
        if (offset == pd_off) pd = 1'b0;
        if (offset == rst_on) rst_n = 1'b0;
        if (offset == rst_off) rst_n = 1'b1;
        if (offset == code_at) begin
          // a change that reaches the bits before the step
          if (age >= MirEdge && age + 2 < StepEdge && code_next != code) code_changes_half++;
          if (age >= ReadyEdge && code_next != code) begin
            code_changes_ready++;
            if (code_next <= 5'd3) low_codes_ready++;
            if (code_next >= 5'd25) high_codes_ready++;
          end
          code = code_next;
        end
        if (offset == vlr_at) vlr = vlr_next;
      end
    end

    // every code pattern while ready, two edges apart
    @(posedge clk);
    #5;
    pd = 1'b0;
    rst_n = 1'b1;
    do begin
      @(posedge clk);
      #5;
    end while (age < ReadyEdge);
    code_before = code;
    for (int pattern = 0; pattern < 32; pattern++) begin
      code = pattern;
      @(posedge clk);
      #5;
      expect_bits($sformatf("one edge after code %0d", pattern), clamp(code_before));
      @(posedge clk);
      #5;
      expect_bits($sformatf("two edges after code %0d", pattern), clamp(pattern));
      code_before = pattern;
    end
    repeat (FiltHold + 2) @(posedge clk);

    @(posedge clk);
    #2;
    require("ready reached", ready_count, 20);
    require("code changed while ready", code_changes_ready, 50);
    require("code 0..3 applied while ready", low_codes_ready, 5);
    require("code 25..31 applied while ready", high_codes_ready, 5);
    require("pd pulse shorter than a cycle", pd_pulses, 3);
    require("filter hold restarted", filt_restarts, 10);
    require("filter back in after a hold", filt_returns, 10);
    require("step to the full code checked", steps_checked, 20);
    require("code changed under the half code", code_changes_half, 10);
    foreach (clears_in_stage[stage]) require($sformatf("clear in stage %0d", stage), clears_in_stage[stage], 3);
    $display("seq_tb: %0d checks over %0d cycles, ready reached %0d times, %0d pd pulses shorter than a cycle",
             checks, Cycles, ready_count, pd_pulses);
    $display("seq_tb: codes changed while ready %0d, of which %0d below 4 and %0d above 24",
             code_changes_ready, low_codes_ready, high_codes_ready);
    $display("seq_tb: steps to the full code checked %0d times, codes changed under the half code %0d",
             steps_checked, code_changes_half);
    $display("seq_tb: filter hold restarted %0d times, filter back in after a hold %0d times",
             filt_restarts, filt_returns);
    $display("seq_tb: clears before en_ref, in the reference, mirror and regulator waits, and while ready: %0d %0d %0d %0d %0d",
             clears_in_stage[0], clears_in_stage[1], clears_in_stage[2], clears_in_stage[3], clears_in_stage[4]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
