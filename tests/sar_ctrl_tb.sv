`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real PERIOD = 1666.666;
  localparam real HALF = PERIOD / 2;
  localparam real LSB = 2.0 / 1024;
  localparam real STEP_MV = 0.4;
  localparam real EDGE_TOL = 0.5;
  localparam int CAL_CYCLES = 60;
  localparam int CAL_FIRES = 55;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp = 1'b1;
  logic [9:0] code;
  logic       done, cal_done, top_en, samp_en, comp_clk, mid_s;
  logic [8:0] up, dn, mid;
  logic [5:0] trim, trim_n;

  sar_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .comp(comp),
      .code(code),
      .done(done),
      .cal_done(cal_done),
      .top_en(top_en),
      .samp_en(samp_en),
      .comp_clk(comp_clk),
      .up(up),
      .dn(dn),
      .mid(mid),
      .mid_s(mid_s),
      .trim(trim),
      .trim_n(trim_n)
  );

  always #(HALF) clk = ~clk;

  int failures = 0;
  int reset_unknown_outputs = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 40) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  function automatic int ideal_code(input real vid);
    int c;
    c = int'($floor(vid / LSB)) + 512;
    if (c < 0) c = 0;
    if (c > 1023) c = 1023;
    return c;
  endfunction

  function automatic int unknown_bits();
    logic [54:0] outputs;
    int n;
    outputs = {code, done, cal_done, top_en, samp_en, comp_clk, up, dn, mid, mid_s, trim, trim_n};
    n = 0;
    for (int i = 0; i < 55; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
    return n;
  endfunction

  function automatic int lowest_set(input logic [5:0] word);
    for (int b = 0; b < 6; b++) if (word[b] === 1'b1) return b;
    return 6;
  endfunction

  function automatic int ones_in(input int mask);
    int n = 0;
    for (int v = 0; v < 9; v++) n += (mask >> v) & 1;
    return n;
  endfunction

  // comparator model
  real vin = 0.0;
  real vheld = 0.0;
  real offset_mv = 0.0;
  int flip_bit = 6;
  int flip_mask = 0;
  int vote = 0;
  logic [5:0] vote_word = '0;
  int cal_fires = 0;
  int conv_fires = 0;
  logic [9:0] decisions = '0;

  real inputs[$];
  int expected_codes[$];

  function automatic real dac_level();
    real level = 0.0;
    for (int k = 0; k < 9; k++)
      if (up[k] === 1'b1) level += (1 << k) * LSB;
      else if (dn[k] === 1'b1) level -= (1 << k) * LSB;
    return level;
  endfunction

  function automatic logic cal_decision(input logic [5:0] word);
    return offset_mv - ($itor(word) - 31.5) * STEP_MV > 0.0;
  endfunction

  always @(posedge comp_clk) begin : comparator
    logic decision;
    if (top_en === 1'b1) begin
      if (trim !== vote_word) begin
        vote_word = trim;
        vote = 0;
      end else vote++;
      decision = cal_decision(trim);
      if (lowest_set(trim) == flip_bit && ((flip_mask >> vote) & 1)) decision = !decision;
      cal_fires++;
    end else begin
      decision = vheld >= dac_level();
      if (conv_fires < 10) decisions[9-conv_fires] = decision;
      conv_fires++;
    end
    #50 comp = decision;
  end

  // sampling instant and next input
  always @(negedge top_en) begin
    vheld = vin;
    conv_fires = 0;
    decisions = '0;
    if (rst_n === 1'b1) expected_codes.push_back(ideal_code(vheld));
    if (inputs.size() > 0) vin = inputs.pop_front();
    else vin = -0.6123;
  end

  // clock, reset and calibration bookkeeping
  realtime last_rise = 0, last_fall = 0, last_reset = 0, cal_rise = 0, done_rise = 0;
  int edges_since_release = 0;
  int done_count = 0;
  int cal_count = 0;
  int cycle = -1;
  int conversions = 0;
  int expected_trim = 0;
  logic [5:0] trim_at_cal = '0;

  always @(posedge clk) begin
    last_rise = $realtime;
    edges_since_release++;
  end
  always @(negedge clk) last_fall = $realtime;

  always @(negedge rst_n) begin
    last_reset = $realtime;
    expected_codes.delete();
  end

  always @(posedge rst_n) begin
    edges_since_release = 0;
    cal_fires = 0;
  end

  // t lies at an edge or up to EDGE_TOL after it
  function automatic bit near(input realtime t, input realtime edge_time);
    return t - edge_time <= EDGE_TOL && t >= edge_time;
  endfunction

  function automatic bit at(input realtime edge_time);
    return near($realtime, edge_time);
  endfunction

  always @(posedge cal_done) begin
    real residual;
    cal_rise = $realtime;
    #1;
    trim_at_cal = trim;
    cal_count++;
    residual = offset_mv - ($itor(trim) - 31.5) * STEP_MV;
    $display("calibration %0d: offset = %0.2f mV, trim = %0d, expected = %0d, residual = %0.3f mV, cycles = %0d",
             cal_count, offset_mv, trim, expected_trim, residual, edges_since_release);
    if (edges_since_release != CAL_CYCLES)
      fail($sformatf("cal_done after %0d cycles, expected %0d", edges_since_release, CAL_CYCLES));
    if (cal_fires != CAL_FIRES)
      fail($sformatf("%0d comparator fires during calibration, expected %0d", cal_fires, CAL_FIRES));
    if (trim !== expected_trim[5:0])
      fail($sformatf("trim %0d, expected %0d", trim, expected_trim));
    if (flip_mask == 0 && (residual > STEP_MV || residual < -STEP_MV))
      fail($sformatf("trim %0d leaves %0.3f mV, more than one step", trim, residual));
  end

  always @(negedge cal_done) if (rst_n !== 1'b0) fail("cal_done fell without reset");

  // edge times
  always @(top_en) begin : top_en_edges
    realtime t;
    logic v;
    t = $realtime;
    v = top_en;
    #0.001;
    if (v === 1'b1 && !near(t, last_rise) && !near(t, last_reset))
      fail("top_en rose off a rising clock edge");
    if (v === 1'b0) begin
      if (!near(t, last_fall)) fail("top_en fell off a falling clock edge");
      if (cycle != 1) fail($sformatf("top_en fell in cycle %0d", cycle));
    end
  end

  always @(samp_en) begin : samp_en_edges
    realtime t;
    t = $realtime;
    #0.001;
    if (!near(t, last_rise) && !near(t, last_reset))
      fail("samp_en moved off a rising clock edge");
  end

  always @(comp_clk) begin : comp_clk_edges
    realtime t;
    logic v;
    t = $realtime;
    v = comp_clk;
    #0.001;
    if (v === 1'b1 && !near(t, last_fall)) fail("comp_clk rose off a falling clock edge");
    if (v === 1'b0 && !near(t, last_rise) && !near(t, last_reset))
      fail("comp_clk fell off a rising clock edge");
  end

  always @(posedge done) begin : done_rise_check
    int expected;
    done_rise = $realtime;
    #1;
    done_count++;
    if (done_rise < cal_rise + 12 * PERIOD - EDGE_TOL) fail("done before cal_done plus one whole conversion");
    if (!near(done_rise, last_rise)) fail("done rose off a rising clock edge");
    if (expected_codes.size() == 0) fail("done without a sampled input");
    else begin
      expected = expected_codes.pop_front();
      if (code !== expected[9:0]) fail($sformatf("code %0d, expected %0d (vid = %0.6f V)", code, expected, vheld));
    end
  end

  always @(negedge done) begin
    if (rst_n === 1'b1 && ($realtime - done_rise > PERIOD + EDGE_TOL || $realtime - done_rise < PERIOD - EDGE_TOL))
      fail($sformatf("done %0.1f ns wide", $realtime - done_rise));
  end

  // sampled state, a quarter and three quarters into every cycle

  task automatic check_outputs(input bit second_half);
    int n;
    n = unknown_bits();
    if (n != 0) fail($sformatf("%0d unknown output bits", n));
    if (trim_n !== ~trim) fail("trim_n is not the complement of trim");
    for (int k = 0; k < 9; k++)
      if (int'(up[k]) + int'(dn[k]) + int'(mid[k]) > 1) fail($sformatf("pair %0d driven two ways", k));

    if (rst_n !== 1'b1 || cal_done !== 1'b1) begin
      if (top_en !== 1'b1 || samp_en !== 1'b0 || mid !== 9'h1ff || mid_s !== 1'b1 || up !== 0 || dn !== 0)
        fail("plates or switches off their calibration state");
      if (done !== 1'b0) fail("done during reset or calibration");
      if (!second_half && comp_clk !== 1'b0) fail("comp_clk high with clk high");
      if (rst_n !== 1'b1 && (comp_clk !== 1'b0 || trim !== 0 || cal_done !== 1'b0)) fail("reset state not held");
      return;
    end

    if (top_en !== (cycle == 0 || (cycle == 1 && !second_half))) fail($sformatf("top_en wrong in cycle %0d", cycle));
    if (samp_en !== (cycle <= 1)) fail($sformatf("samp_en wrong in cycle %0d", cycle));
    if (comp_clk !== (second_half && cycle >= 2)) fail($sformatf("comp_clk wrong in cycle %0d", cycle));
    if (done !== (cycle == 0 && conversions > 1)) fail($sformatf("done wrong in cycle %0d", cycle));
    if (trim !== trim_at_cal) fail("trim moved during conversion");

    if (cycle <= 1) begin
      if (mid !== 9'h00f || up !== 0 || dn !== 0 || mid_s !== 1'b0) fail($sformatf("plates wrong in cycle %0d", cycle));
    end else begin
      if (mid_s !== 1'b1) fail("sampling unit not at vcm");
      for (int k = 0; k < 9; k++)
        if (k >= 11 - cycle) begin
          if (mid[k] !== 1'b0 || up[k] !== decisions[k+1] || dn[k] !== !decisions[k+1])
            fail($sformatf("pair %0d wrong in cycle %0d", k, cycle));
        end else if (mid[k] !== 1'b1 || up[k] !== 1'b0 || dn[k] !== 1'b0)
          fail($sformatf("pair %0d not at vcm in cycle %0d", k, cycle));
    end
  endtask

  always @(posedge clk) begin
    #(HALF / 2);
    if (rst_n !== 1'b1 || cal_done !== 1'b1) begin
      cycle = -1;
      conversions = 0;
    end else begin
      cycle = (cycle < 0 || cycle == 11) ? 0 : cycle + 1;
      if (cycle == 0) conversions++;
    end
    check_outputs(1'b0);
    #(HALF);
    check_outputs(1'b1);
  end

  // sequences
  task automatic reset_now();
    rst_n = 1'b0;
    #1;
    if (top_en !== 1'b1 || samp_en !== 1'b0 || mid !== 9'h1ff || mid_s !== 1'b1 || up !== 0 || dn !== 0 ||
        done !== 1'b0 || cal_done !== 1'b0 || trim !== 0 || trim_n !== 6'h3f || comp_clk !== 1'b0)
      fail("outputs not in reset state at once");
    #(PERIOD - 1);
    reset_unknown_outputs += unknown_bits();
  endtask

  function automatic int reference_trim(input real offset, input int bit_flipped, input bit inverted);
    int kept = 0;
    for (int b = 5; b >= 0; b--) begin
      int trial;
      logic d;
      trial = kept | (1 << b);
      d = offset - ($itor(trial) - 31.5) * STEP_MV > 0.0;
      if (b == bit_flipped && inverted) d = !d;
      if (d) kept = trial;
    end
    return kept;
  endfunction

  // release skew_ns after a rising edge, or -skew_ns before one
  task automatic release_reset(input real offset, input int bit_flipped, input int mask, input real skew_ns);
    offset_mv = offset;
    flip_bit = bit_flipped;
    flip_mask = mask;
    expected_trim = reference_trim(offset, bit_flipped, ones_in(mask) >= 5);
    @(posedge clk);
    if (skew_ns >= 0) #(skew_ns);
    else #(PERIOD + skew_ns);
    rst_n = 1'b1;
  endtask

  task automatic wait_calibration();
    for (int i = 0; i < CAL_CYCLES + 4 && cal_done !== 1'b1; i++) @(posedge clk);
    #2;
    if (cal_done !== 1'b1) fail("calibration never finished");
  endtask

  task automatic wait_codes(input int count);
    int target;
    target = done_count + count;
    for (int i = 0; i < 12 * (count + 2) && done_count < target; i++) @(posedge clk);
    #2;
    if (done_count < target) fail($sformatf("%0d of %0d codes came", count - (target - done_count), count));
  endtask

  task automatic calibrate(input real offset, input int bit_flipped, input int mask, input real skew_ns);
    reset_now();
    release_reset(offset, bit_flipped, mask, skew_ns);
    wait_calibration();
  endtask

  initial begin
    // power-up
    #(PERIOD / 3);
    #(PERIOD);
    reset_unknown_outputs += unknown_bits();

    vin = 0.0;
    inputs.push_back(0.9375);
    inputs.push_back(-0.9375);
    inputs.push_back(1.2);
    inputs.push_back(-1.2);
    inputs.push_back(0.99999);
    inputs.push_back(-1.0);
    inputs.push_back(LSB / 2);
    inputs.push_back(-LSB / 2);
    inputs.push_back(LSB);
    inputs.push_back(-LSB);
    inputs.push_back(0.5);
    inputs.push_back(-0.5);
    inputs.push_back(0.333333);
    inputs.push_back(-0.777777);
    inputs.push_back(0.123456);
    inputs.push_back(-0.0001);
    inputs.push_back(0.998047);
    inputs.push_back(-0.998047);
    release_reset(3.1, 6, 0, -2);
    wait_calibration();
    wait_codes(19);

    // reset in the middle of a conversion, release just after an edge
    wait (cycle == 6);
    #300;
    reset_now();
    vin = 0.2;
    release_reset(-5.3, 6, 0, 2);
    wait_calibration();
    wait_codes(3);

    // reset in the middle of the trim search
    reset_now();
    release_reset(7.7, 6, 0, -3);
    repeat (30) @(posedge clk);
    #400;
    reset_now();
    vin = -0.45;
    release_reset(-9.9, 6, 0, 3);
    wait_calibration();
    wait_codes(2);

    // trim range and both signs
    calibrate(0.05, 6, 0, -1);
    calibrate(-0.05, 6, 0, 1);
    calibrate(11.9, 6, 0, -2);
    calibrate(-12.1, 6, 0, 2);

    // majority vote, four flipped decisions (first and last among them), then five
    calibrate(2.3, 3, 9'b100001011, -2);
    calibrate(2.3, 3, 9'b011110010, 2);
    calibrate(-6.6, 1, 9'b000001111, 2);

    // four wrong decisions on the trim msb, the first among them
    calibrate(0.35, 5, 9'b110100001, -1);
    wait_codes(2);

    if (cal_count != 11) fail($sformatf("%0d calibrations finished, expected 11", cal_count));
    failures += reset_unknown_outputs;
    $display("codes = %0d", done_count);
    $display("calibrations = %0d", cal_count);
    $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "sar_ctrl_tb failed");
    $finish;
  end

  initial begin
    #(4_000_000);
    fail("time-out");
    $display("failures = %0d", failures);
    $fatal(1, "sar_ctrl_tb timed out");
  end

endmodule
