`timescale 1ns/1ps

module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       inj,
  output logic       cmp_rst,
  output logic       cmp_clk,
  output logic       done,
  output logic       fail
);

  localparam logic [4:0] FULL_SCALE = 5'd31;
  localparam logic [2:0] CONFIRM = 3'd5;

  logic       active;
  logic [3:0] phase;
  logic [2:0] trial;
  logic [4:0] trial_code;
  logic [4:0] sar;
  logic       confirm_failed;

  // sar holds every bit whose trial failed, so it is the largest failing code
  logic [4:0] result;
  assign result = (sar == FULL_SCALE) ? FULL_SCALE : sar + 5'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active         <= 1'b0;
      phase          <= 4'd0;
      trial          <= 3'd0;
      trial_code     <= 5'd0;
      sar            <= 5'd0;
      confirm_failed <= 1'b0;
      code           <= FULL_SCALE;
      inj            <= 1'b0;
      cmp_clk        <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else if (!active && !done) begin
      // first trial starts on the first edge
      active     <= 1'b1;
      phase      <= 4'd0;
      trial      <= 3'd0;
      trial_code <= 5'b10000;
      code       <= 5'b10000;
    end else if (active) begin
      phase <= (phase == 4'd9) ? 4'd0 : phase + 4'd1;

      case (phase)
        4'd4: inj <= 1'b1;

        4'd5: cmp_clk <= 1'b1;

        4'd6: begin
          inj     <= 1'b0;
          cmp_clk <= 1'b0;
          code    <= FULL_SCALE;
          if (trial == CONFIRM)
            confirm_failed <= cmp;
          else if (cmp)
            sar <= trial_code;
        end

        // three cycles of full scale bring the output back from the opposite charge
        4'd9: begin
          if (trial == CONFIRM) begin
            active <= 1'b0;
            done   <= 1'b1;
            code   <= trial_code;
            fail   <= confirm_failed || sar == FULL_SCALE || sar == 5'd0;
          end else begin
            trial <= trial + 3'd1;
            if (trial == CONFIRM - 3'd1) begin
              trial_code <= result;
              code       <= result;
            end else begin
              trial_code <= sar | (5'b01000 >> trial);
              code       <= sar | (5'b01000 >> trial);
            end
          end
        end

        default: ;
      endcase
    end
  end

  // release half a period before the injection edge, restore after the sample
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      cmp_rst <= 1'b1;
    else
      cmp_rst <= !(active && phase >= 4'd4 && phase <= 4'd6);
  end

endmodule
