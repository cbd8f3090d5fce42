`timescale 1ns/1ps

module cal_ctrl #(
  // cycles of full-scale current after the plate returns, and then at the trial code before
  // the injection; a trial lasts RECOVERY + SETTLE + 2 cycles
  parameter int RECOVERY = 3,
  parameter int SETTLE = 5
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       settled,
  output logic [4:0] code,
  output logic       inj,
  output logic       cmp_rst,
  output logic       cmp_clk,
  output logic       done,
  output logic       fail
);

  localparam logic [4:0] FULL_SCALE = 5'd31;
  localparam logic [4:0] FIRST_CODE = 5'b10000;
  localparam logic [2:0] MARGIN_TRIAL = 3'd5;
  localparam int CODE_PHASE = RECOVERY - 1;
  localparam int INJECT_PHASE = RECOVERY + SETTLE - 1;
  localparam int CLOCK_PHASE = INJECT_PHASE + 1;
  localparam int LAST_PHASE = CLOCK_PHASE + 1;

  logic       active;
  logic       primed;
  logic [4:0] phase;
  logic [2:0] trial;
  logic [4:0] trial_code;
  logic [4:0] sar;
  logic       unsettled;

  // sar holds every bit whose trial failed, so it is the largest failing code
  logic [4:0] next_sar;
  logic [4:0] result;
  logic [4:0] margin_code;
  logic [4:0] final_result;
  logic [4:0] raised_code;
  assign next_sar = cmp ? trial_code : sar;
  assign result = (next_sar == FULL_SCALE) ? FULL_SCALE : next_sar + 5'd1;
  assign margin_code = (result == FULL_SCALE) ? FULL_SCALE : result + 5'd1;
  assign final_result = (sar == FULL_SCALE) ? FULL_SCALE : sar + 5'd1;
  assign raised_code = (trial_code == FULL_SCALE) ? FULL_SCALE : trial_code + 5'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active     <= 1'b0;
      primed     <= 1'b0;
      phase      <= 5'd0;
      trial      <= 3'd0;
      trial_code <= 5'd0;
      sar        <= 5'd0;
      unsettled  <= 1'b0;
      code       <= FIRST_CODE;
      inj        <= 1'b0;
      cmp_clk    <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (!active && !done) begin
      // a charge without a decision comes first, so that the first trial follows the same
      // injection, opposite charge and recovery as every later one; it decays at the first
      // trial's code, as later charges decay at the code of their own trial
      active     <= 1'b1;
      phase      <= CLOCK_PHASE;
      trial      <= 3'd0;
      trial_code <= FIRST_CODE;
      inj        <= 1'b1;
    end else if (active) begin
      phase <= (phase == LAST_PHASE) ? 5'd0 : phase + 5'd1;

      if (phase == CODE_PHASE)
        code <= trial_code;

      if (phase == INJECT_PHASE)
        inj <= 1'b1;

      // settled is judged only on the edge that raises inj in a decided trial, since the output
      // leaves its baseline by design during every charge
      if (phase == INJECT_PHASE && primed && !settled)
        unsettled <= 1'b1;

      if (phase == CLOCK_PHASE && primed)
        cmp_clk <= 1'b1;

      if (phase == LAST_PHASE && !primed) begin
        primed <= 1'b1;
        inj    <= 1'b0;
        code   <= FULL_SCALE;
      end else if (phase == LAST_PHASE) begin
        if (trial == MARGIN_TRIAL) begin
          // the margin trial tests one code above the result; a failure there moves the result
          // up by two codes instead of flagging it, because it only shows that the threshold
          // lies within a code of the result
          active <= 1'b0;
          done   <= 1'b1;
          code   <= cmp ? raised_code : final_result;
          fail   <= sar == FULL_SCALE || sar == 5'd0 || (cmp && trial_code == FULL_SCALE)
                    || unsettled;
        end else begin
          cmp_clk    <= 1'b0;
          inj        <= 1'b0;
          code       <= FULL_SCALE;
          trial      <= trial + 3'd1;
          sar        <= next_sar;
          trial_code <= (trial == MARGIN_TRIAL - 3'd1) ? margin_code : next_sar | (5'b01000 >> trial);
        end
      end
    end
  end

  // release half a period before the injection edge, restore half a period after the sample;
  // after done the comparator sleeps with cmp_rst and cmp_clk both high
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      cmp_rst <= 1'b1;
    else
      cmp_rst <= !(active && primed && phase >= INJECT_PHASE && phase <= LAST_PHASE);
  end

endmodule
