`timescale 1ns/1ps

module reset_test;

  localparam real PERIOD = 100.0;

  logic       clk = 1'b0;
  logic       run = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic       settled;
  logic [4:0] code;
  logic       inj, cmp_rst, cmp_clk, done, fail;

  cal_ctrl dut (.*);

  always #(PERIOD / 2) if (run) clk = ~clk;

  // comparator stand-in, a fixed pseudo-random decision per clock
  logic [7:0] lfsr = 8'h5a;

  always @(posedge cmp_clk) lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};

  assign cmp = lfsr[0];

  // settled held high, so that a flag left out of reset stays unknown up to done
  assign settled = 1'b1;

  // every output bit that is ever unknown while the test watches
  logic [9:0] unknown = '0;
  logic       watch = 1'b0;
  wire  [9:0] outputs = {code, inj, cmp_rst, cmp_clk, done, fail};

  always @(clk or rst_n or outputs) begin
    #1;
    if (watch)
      for (int i = 0; i < 10; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  end

  // put every register back to unknown
  task automatic scramble;
    dut.active = 'x;
    dut.primed = 'x;
    dut.phase = 'x;
    dut.trial = 'x;
    dut.trial_code = 'x;
    dut.sar = 'x;
    dut.unsettled = 'x;
    dut.code = 'x;
    dut.inj = 'x;
    dut.cmp_clk = 'x;
    dut.done = 'x;
    dut.fail = 'x;
    dut.cmp_rst = 'x;
  endtask

  initial begin
    // power-up: registers unknown, clock stopped, reset alone must clear them
    rst_n = 1'bx;
    #(PERIOD);
    rst_n = 1'b0;
    #(PERIOD);
    watch = 1'b1;
    run = 1'b1;
    #(PERIOD * 2.3);
    rst_n = 1'b1;
    #(PERIOD * 70);

    // unknown state in mid-search, reset with the clock running
    watch = 1'b0;
    rst_n = 1'b1;
    #(PERIOD * 0.2);
    scramble();
    #(PERIOD * 0.1);
    rst_n = 1'b0;
    #(PERIOD * 0.1);
    watch = 1'b1;
    #(PERIOD * 2);
    rst_n = 1'b1;
    #(PERIOD * 70);

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
