`timescale 1ns / 1ps

// Power-up sequencer of the bias macro. Power-down (pd) or reset clears every enable, the filter
// and the DAC bits at once, and on release a two-flop synchroniser starts the reference, after
// which counted waits enable the mirror with its bits, the regulator and finally ready. The bits
// are the registered code clamped to 4..24, halved as a soft start from the mirror's enable until
// StepWait edges after the regulator's so that the laser current does not overshoot, and a new
// code reaches them at the second edge. The mirror-gate filter (filt), in from the regulator's
// enable, is bypassed for FiltHold edges after each change of the bits, the step to the full code
// included, and every output comes straight from a flop.
module seq #(
    parameter int RefWait  = 22,  // 0.44 us at 50 MHz
    parameter int MirWait  = 26,  // 0.52 us
    parameter int RegWait  = 40,  // 0.80 us, more than StepWait + FiltHold
    parameter int StepWait = 20,  // 0.40 us from en_reg to the full code, at least 1
    parameter int FiltHold = 15   // 0.30 us, at least 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [4:0] code,
    input  logic [5:0] vlr,
    output logic       en_ref,
    output logic       en_mir,
    output logic       en_reg,
    output logic       filt,
    output logic [4:0] bits,
    output logic [5:0] vlr_q,
    output logic       ready
);

  localparam int MaxWait = (RefWait > MirWait) ? ((RefWait > RegWait) ? RefWait : RegWait)
                                               : ((MirWait > RegWait) ? MirWait : RegWait);
  localparam int CountBits = $clog2(MaxWait);
  localparam int HoldBits = $clog2(FiltHold + 1);
  localparam logic [4:0] MinCode = 5'd4;
  localparam logic [4:0] MaxCode = 5'd24;

  // We want the full code and the filter back in before ready rises.
  if (StepWait < 1 || RegWait <= StepWait + FiltHold) begin : g_wait_check
    $error("seq: StepWait must be at least 1 and RegWait more than StepWait + FiltHold");
  end

  logic                 clear_n;
  logic [1:0]           sync;
  logic [3:0]           stage, stage_next;
  logic [CountBits-1:0] count, count_next;
  logic [4:0]           code_q, code_clamped, bits_next;
  logic                 full_code, full_code_next;
  logic [HoldBits-1:0]  hold, hold_next;
  logic                 filt_next;

  // pd clears asynchronously and only its release is synchronised
  assign clear_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) sync <= '0;
    else sync <= {sync[0], 1'b1};
  end

  // stage: en_ref, en_mir, en_reg, ready
  always_comb begin
    stage_next = stage;
    count_next = count;
    if (!stage[0]) begin
      if (sync[1]) begin
        stage_next[0] = 1'b1;
        count_next    = CountBits'(RefWait - 1);
      end
    end else if (!stage[3]) begin
      if (count == '0) begin
        stage_next = {stage[2:0], 1'b1};
        count_next = stage[1] ? CountBits'(RegWait - 1) : CountBits'(MirWait - 1);
      end else begin
        count_next = count - 1'b1;
      end
    end
  end

  // We clamp the registered code, never the input: a code sampled inside its setup window may
  // register any pattern, 11111 included, and the clamp must see a settled value.
  always_comb begin
    if (code_q < MinCode) code_clamped = MinCode;
    else if (code_q > MaxCode) code_clamped = MaxCode;
    else code_clamped = code_q;
  end

  // Soft start: the regulator's wait counts down from RegWait - 1, so it holds RegWait - StepWait
  // just before the edge StepWait after the one that raised en_reg.
  assign full_code_next = full_code
                        | (stage[2] & ~stage[3] & count == CountBits'(RegWait - StepWait));

  // The bits follow the mirror's next state, so they rise on the same edge as en_mir rather
  // than through a gate on two flop outputs that could glitch.
  always_comb begin
    if (!stage_next[1]) bits_next = '0;
    else if (full_code_next) bits_next = code_clamped;
    else bits_next = code_clamped >> 1;
  end

  // The filter goes in on the edge en_reg rises even if the bits change on it, since only a change
  // while en_reg is already high holds the filter out.
  always_comb begin
    hold_next = '0;
    filt_next = 1'b0;
    if (stage_next[2]) begin
      if (stage[2] && bits_next != bits) hold_next = HoldBits'(FiltHold - 1);
      else if (hold != '0) hold_next = hold - 1'b1;
      else filt_next = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      stage     <= '0;
      count     <= '0;
      code_q    <= '0;
      full_code <= 1'b0;
      bits      <= '0;
      hold      <= '0;
      filt      <= 1'b0;
    end else begin
      stage     <= stage_next;
      count     <= count_next;
      code_q    <= code;
      full_code <= full_code_next;
      bits      <= bits_next;
      hold      <= hold_next;
      filt      <= filt_next;
    end
  end

  // knee code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) vlr_q <= '0;
    else vlr_q <= vlr;
  end

  assign en_ref = stage[0];
  assign en_mir = stage[1];
  assign en_reg = stage[2];
  assign ready  = stage[3];

endmodule
