`timescale 1ns/1ps

module tb_cal_ctrl;

  localparam real PERIOD = 100.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic       settled = 1'b1;
  logic [4:0] code;
  logic       inj, cmp_rst, cmp_clk, done, fail;

  cal_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // comparator model
  // model 0: threshold, 1: stuck high, 2: stuck low, 3: threshold but the sixth decision fails,
  // 4: threshold with random decisions within one code of it
  int          model = 0;
  int          threshold = 16;
  int          decisions = 0;
  logic        decision = 1'b0;
  int unsigned random_state = 1;

  function automatic logic coin();
    random_state = random_state * 32'd1664525 + 32'd1013904223;
    return random_state[31];
  endfunction

  always @(posedge cmp_clk or negedge rst_n) begin
    if (!rst_n) begin
      decisions = 0;
    end else begin
      decisions = decisions + 1;
      case (model)
        1: decision = 1'b1;
        2: decision = 1'b0;
        3: decision = (decisions == 6) ? 1'b1 : (code < threshold);
        4: decision = (code >= threshold - 1 && code <= threshold + 1) ? coin() : (code < threshold);
        default: decision = (code < threshold);
      endcase
    end
  end

  // the comparator answers a few ns after its clock
  assign #3 cmp = decision;

  int failures = 0;
  int levels[] = '{2, 4, 5, 8, 11, 16, 17, 21, 27, 30, 31};

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // window detector model
  // mode 0: settled, 1: unsettled at the first trial's sample, 2: unsettled at the margin trial's
  // sample, 3: unsettled everywhere but at the six samples
  int settled_mode = 0;

  function automatic logic settled_at(input int edge_number);
    case (settled_mode)
      1: return edge_number != 11;
      2: return edge_number != 61;
      3: return edge_number >= 11 && edge_number <= 61 && (edge_number - 11) % 10 == 0;
      default: return 1'b1;
    endcase
  endfunction

  // protocol monitor
  int   edges = 0;
  int   inj_edge = -1;
  int   plate_edge = -100;
  int   code_edge = 0;
  int   rst_low_edge = -100;
  real  rst_fall_time = 0.0;
  logic monitor = 1'b0;

  always @(negedge rst_n) edges = 0;

  always @(posedge clk) begin
    if (rst_n) edges++;
  end

  always @(code) code_edge = edges;

  // the level for the next rising edge is set half a period ahead
  always @(negedge clk) settled = settled_at(edges + 1);

  always @(negedge cmp_rst) begin
    if (monitor) begin
      rst_fall_time = $realtime;
      check(clk == 1'b0, "cmp_rst released on a rising edge");
    end
  end

  always @(posedge inj) begin
    if (monitor && edges == 1) begin
      check(cmp_rst && !cmp_clk, "comparator active at the first charge");
    end else if (monitor) begin
      inj_edge = edges;
      check(cmp_rst == 1'b0, "inj rose with cmp_rst high");
      check($realtime - rst_fall_time > 0.45 * PERIOD && $realtime - rst_fall_time < 0.55 * PERIOD,
            $sformatf("cmp_rst released %0.1f ns before inj", $realtime - rst_fall_time));
      check(edges >= 11 && (edges - 11) % 10 == 0, $sformatf("inj on edge %0d", edges));
      check(edges - code_edge >= 5, $sformatf("trial code held %0d cycles before inj", edges - code_edge));
      check(edges - plate_edge == 8, $sformatf("plate returned %0d cycles before inj", edges - plate_edge));
      check(!done, "inj after done");
    end
  end

  always @(posedge cmp_clk) begin
    if (monitor) begin
      check(edges == inj_edge + 1, "cmp_clk not one cycle after inj");
      check(inj && !cmp_rst, "cmp_clk without inj or with cmp_rst high");
    end
  end

  always @(negedge inj) begin
    if (monitor) begin
      plate_edge = edges;
      check(code == 5'd31, "inj fell without full-scale code");
      check(!done, "inj fell after done");
      check(edges >= 3 && (edges - 3) % 10 == 0, $sformatf("inj fell on edge %0d", edges));
    end
  end

  // no unknown output once reset has been applied
  logic checked_known = 1'b0;

  // icarus gets $isunknown wrong on a concatenation, so the reduction is used
  always @(clk or rst_n) begin
    #1;
    if (checked_known && (^{code, inj, cmp_rst, cmp_clk, done, fail}) === 1'bx)
      check(1'b0, $sformatf("unknown output code %b inj %b cmp_rst %b cmp_clk %b done %b fail %b", code, inj, cmp_rst, cmp_clk, done, fail));
  end

  task automatic reset_pulse;
    rst_n = 1'b0;
    #(PERIOD * 2.3);
    checked_known = 1'b1;
    check(code == 5'd16 && !inj && cmp_rst && !cmp_clk && !done && !fail, "outputs in reset");
    @(negedge clk);
    #(PERIOD * 0.3);
    rst_n = 1'b1;
  endtask

  // run one calibration and judge result, fail flag and timing
  task automatic calibrate(input int kind, input int level, input logic [4:0] want_code,
                           input logic want_fail, input string name);
    model = kind;
    threshold = level;
    reset_pulse();
    monitor = 1'b1;
    wait (edges == 62);
    #1;
    check(!done, {name, ": done before cycle 63"});
    wait (edges == 63);
    #1;
    check(done, {name, ": done not at cycle 63"});
    check(code == want_code, $sformatf("%s: code %0d, expected %0d", name, code, want_code));
    check(fail == want_fail, $sformatf("%s: fail %b, expected %b", name, fail, want_fail));
    check(decisions == 6, $sformatf("%s: %0d decisions, expected 6", name, decisions));
    repeat (10) begin
      @(negedge clk);
      #1;
      check(done && code == want_code && fail == want_fail && inj && cmp_rst && cmp_clk,
            {name, ": outputs moved after done"});
    end
    monitor = 1'b0;
  endtask

  // calibration against the random model: it must end done, without fail, within two codes
  int random_misses = 0;
  int random_levels[] = '{4, 7, 11, 16, 20, 27};

  task automatic calibrate_random(input int level, input int seed);
    model = 4;
    threshold = level;
    random_state = seed;
    reset_pulse();
    monitor = 1'b1;
    wait (edges == 63);
    #1;
    monitor = 1'b0;
    if (!done || fail || code > level + 2 || code + 2 < level) begin
      random_misses++;
      $display("MISS seed %0d threshold %0d: done %b fail %b code %0d", seed, level, done, fail, code);
    end
  endtask

  initial begin
    // threshold sweep
    foreach (levels[i])
      calibrate(0, levels[i], levels[i], 1'b0, $sformatf("threshold %0d", levels[i]));

    // saturation and missing pulses
    calibrate(1, 0, 5'd31, 1'b1, "cmp stuck high");
    calibrate(0, 40, 5'd31, 1'b1, "threshold above full scale");
    calibrate(2, 0, 5'd1, 1'b1, "cmp stuck low");
    calibrate(0, 1, 5'd1, 1'b1, "threshold 1");
    calibrate(3, 12, 5'd14, 1'b0, "margin trial fails");
    calibrate(3, 30, 5'd31, 1'b1, "margin trial fails at full scale");

    // window detector: a missed baseline at a sample raises fail and nothing else
    settled_mode = 1;
    calibrate(0, 9, 5'd9, 1'b1, "unsettled at the first sample");
    settled_mode = 2;
    calibrate(0, 22, 5'd22, 1'b1, "unsettled at the margin sample");
    settled_mode = 3;
    calibrate(0, 16, 5'd16, 1'b0, "unsettled away from the samples");
    calibrate(3, 12, 5'd14, 1'b0, "unsettled away from the samples, margin trial fails");
    settled_mode = 1;
    calibrate(1, 0, 5'd31, 1'b1, "unsettled at the first sample, cmp stuck high");
    settled_mode = 0;

    // reset in mid-search
    model = 0;
    threshold = 9;
    reset_pulse();
    wait (edges == 25);
    #(PERIOD * 0.6);
    rst_n = 1'b0;
    #2;
    check(code == 5'd16 && !inj && cmp_rst && !cmp_clk && !done && !fail, "asynchronous reset");
    calibrate(0, 22, 5'd22, 1'b0, "restart after reset in mid-search");

    // random decisions near the threshold, ten fixed seeds
    for (int seed = 1; seed <= 10; seed++)
      foreach (random_levels[i])
        calibrate_random(random_levels[i], seed * 7919);

    $display("failures = %0d", failures);
    $display("random_misses = %0d", random_misses);
    $finish;
  end

endmodule
