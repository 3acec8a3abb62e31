`timescale 1ns / 1ps

module logic_tb;
  import model_parameters::*;

  // half of the 600 kHz period, rounded to the 1 ps precision so that edge times add up exactly
  localparam real HALF = 833.333;
  localparam real PERIOD = 2 * HALF;
  localparam real LSB = 2.0 / 1024;
  localparam real EDGE_TOL = 0.5;
  localparam int CAL_CYCLES = 60;
  localparam int CAL_FIRES = 55;
  localparam int VOTES = 9;
  localparam int NOISY_CALIBRATIONS = 40;

  real        vinp, vinn, vref, vcm;
  logic       clk = 1'b0;
  logic       rst_n;
  logic [9:0] code;
  logic       done, cal_done;

  shale_split converter (.vinp, .vinn, .vref, .vcm, .clk, .rst_n, .code, .done, .cal_done);

  always #(HALF) clk = !clk;

  int failures = 0;
  bit exact, fair;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  function automatic int ideal_code(input real vid);
    int c;
    c = int'($floor(vid / LSB)) + 512;
    if (c < 0) c = 0;
    if (c > 1023) c = 1023;
    return c;
  endfunction

  // inputs, applied once tracking ends, and the differential value held at each sampling instant
  real vid = 0.0;
  real inputs[$];
  real sampled[$];

  task automatic apply(input real value);
    vid = value;
    vinp = vcm + value / 2;
    vinn = vcm - value / 2;
  endtask

  always @(negedge converter.top_en)
    if (rst_n === 1'b1 && cal_done === 1'b1) sampled.push_back(vid);

  always @(negedge converter.samp_en)
    if (rst_n === 1'b1 && inputs.size() > 0) apply(inputs.pop_front());

  // trim word that a noiseless search finds, from the model's own parameters
  real offset_t0;
  real trim_step[6];
  int  ideal_trim;
  real residual;

  function automatic real trim_shift(input int word);
    real shift = 0.0;
    for (int b = 0; b < 6; b++) if ((word >> b) & 1) shift += trim_step[b];
    return shift;
  endfunction

  function automatic int reference_trim();
    int kept = 0;
    for (int b = 5; b >= 0; b--)
      if (0.0 - (offset_t0 + trim_shift(kept | (1 << b))) > 0.0) kept = kept | (1 << b);
    return kept;
  endfunction

  // clock, reset and calibration bookkeeping
  realtime last_rise = 0, last_fall = 0, last_reset = 0, cal_rise = 0, done_rise = 0;
  int edges_since_release = 0;
  int calibrations = 0;
  int codes = 0;
  int dones_since_cal = 0;
  int cycle = -1;
  int conversions = 0;
  logic [5:0] trim_at_cal = '0;

  always @(posedge clk) begin
    last_rise = $realtime;
    edges_since_release++;
  end

  always @(negedge clk) last_fall = $realtime;

  // trim search as seen at the comparator, one discarded decision and then nine for each bit
  int cal_fires = 0;
  int ones[6];
  int votes[6];
  logic [5:0] voted = '0;
  int split_four[6], split_five[6];
  int against = 0, searched = 0;

  task automatic clear_search();
    cal_fires = 0;
    voted = '0;
    for (int b = 0; b < 6; b++) begin
      ones[b] = 0;
      votes[b] = 0;
    end
  endtask

  always @(negedge rst_n) begin
    last_reset = $realtime;
    sampled.delete();
    clear_search();
  end

  always @(posedge rst_n) begin
    edges_since_release = 0;
    dones_since_cal = 0;
    clear_search();
  end

  always @(posedge converter.comp_clk) begin : search
    logic [5:0] word, trial;
    logic decision;
    int b;
    if (rst_n === 1'b1 && cal_done === 1'b0) begin
      word = converter.trim;
      #1;
      decision = converter.comp;
      cal_fires++;
      if (cal_fires == 1) begin
        if (word !== 6'd0) fail($sformatf("discarded comparison made with trim word %0d", word));
      end else if (cal_fires > CAL_FIRES) fail($sformatf("comparison %0d during calibration", cal_fires));
      else begin
        b = 5 - (cal_fires - 2) / VOTES;
        trial = voted;
        trial[b] = 1'b1;
        if (word !== trial) fail($sformatf("trim bit %0d tried with word %0d, where the votes so far give %0d", b, word, trial));
        ones[b] += int'(decision);
        votes[b]++;
        if (votes[b] == VOTES) begin
          voted[b] = ones[b] > VOTES / 2;
          if (ones[b] == 4) split_four[b]++;
          if (ones[b] == 5) split_five[b]++;
          against += voted[b] ? VOTES - ones[b] : ones[b];
          searched += VOTES;
        end
      end
    end
  end

  // t lies at an edge or up to EDGE_TOL after it
  function automatic bit near(input realtime t, input realtime edge_time);
    return t - edge_time <= EDGE_TOL && t >= edge_time - 0.001;
  endfunction

  always @(posedge cal_done) begin : calibrated
    logic [5:0] word;
    int distance;
    cal_rise = $realtime;
    #1;
    word = converter.trim;
    trim_at_cal = word;
    calibrations++;
    distance = int'(word) - ideal_trim;
    $display("calibration %0d: trim word %0d, ideal %0d, votes %0d %0d %0d %0d %0d %0d of 9 for bits 5 to 0, %0d cycles",
             calibrations, word, ideal_trim, ones[5], ones[4], ones[3], ones[2], ones[1], ones[0], edges_since_release);
    if (!near(cal_rise, last_rise)) fail("cal_done rose off a rising clock edge");
    if (edges_since_release != CAL_CYCLES)
      fail($sformatf("cal_done %0d cycles after reset release, expected %0d", edges_since_release, CAL_CYCLES));
    if (cal_fires != CAL_FIRES)
      fail($sformatf("%0d comparisons during calibration, expected %0d", cal_fires, CAL_FIRES));
    for (int b = 0; b < 6; b++)
      if (votes[b] != VOTES) fail($sformatf("trim bit %0d took %0d decisions", b, votes[b]));
    if (word !== voted) fail($sformatf("trim word %0d, where the majority of each vote gives %0d", word, voted));
    if (exact && word !== ideal_trim[5:0]) fail($sformatf("trim word %0d, ideal %0d", word, ideal_trim));
    if (!exact && !fair && (distance > 1 || distance < -1))
      fail($sformatf("trim word %0d, more than one step from the ideal %0d", word, ideal_trim));
  end

  always @(negedge cal_done) if (rst_n !== 1'b0) fail("cal_done fell without reset");

  // done strobe and code
  always @(posedge done) begin : strobe
    realtime previous;
    real held;
    int expected;
    previous = done_rise;
    done_rise = $realtime;
    #1;
    codes++;
    dones_since_cal++;
    if (cal_done !== 1'b1) fail("done without cal_done");
    if (!near(done_rise, last_rise)) fail("done rose off a rising clock edge");
    if (done_rise < cal_rise + 12 * PERIOD - EDGE_TOL) fail("done before cal_done plus one whole conversion");
    if (dones_since_cal == 1 && !near(done_rise, cal_rise + 12 * PERIOD))
      fail($sformatf("first done %0.1f ns after cal_done, expected one conversion", done_rise - cal_rise));
    if (dones_since_cal > 1 && !near(done_rise, previous + 12 * PERIOD))
      fail($sformatf("done %0.1f ns after the one before, expected 12 cycles", done_rise - previous));
    if (sampled.size() == 0) fail("done without a sampling instant");
    else begin
      held = sampled.pop_front();
      expected = ideal_code(held - residual);
      if (^code === 1'bx) fail("code unknown at done");
      else if (exact ? code != expected : int'(code) - expected > 1 || expected - int'(code) > 1)
        fail($sformatf("code %0d, ideal %0d (vid = %0.6f V)", code, expected, held));
    end
  end

  always @(negedge done)
    if (rst_n === 1'b1 && ($realtime - done_rise > PERIOD + EDGE_TOL || $realtime - done_rise < PERIOD - EDGE_TOL))
      fail($sformatf("done %0.1f ns wide", $realtime - done_rise));

  // conversion decisions, for the bit pairs
  int conv_fires = 0;
  logic [9:0] decisions = '0;

  always @(negedge converter.top_en) begin
    conv_fires = 0;
    decisions = '0;
  end

  always @(posedge converter.comp_clk)
    if (cal_done === 1'b1) begin : conversion_decision
      int n;
      n = conv_fires;
      conv_fires++;
      #1;
      if (n < 10) decisions[9-n] = converter.comp;
    end

  // edge times of the switch and comparator controls
  always @(converter.top_en) begin : top_en_edges
    realtime t;
    logic v;
    t = $realtime;
    v = converter.top_en;
    #0.001;
    if (v === 1'b1 && !near(t, last_rise) && !near(t, last_reset)) fail("top_en rose off a rising clock edge");
    if (v === 1'b0) begin
      if (!near(t, last_fall)) fail("top_en fell off a falling clock edge");
      if (cycle != 1) fail($sformatf("top_en fell in cycle %0d", cycle));
    end
  end

  always @(converter.samp_en) begin : samp_en_edges
    realtime t;
    t = $realtime;
    #0.001;
    if (!near(t, last_rise) && !near(t, last_reset)) fail("samp_en moved off a rising clock edge");
  end

  always @(converter.comp_clk) begin : comp_clk_edges
    realtime t;
    logic v;
    t = $realtime;
    v = converter.comp_clk;
    #0.001;
    if (v === 1'b1 && !near(t, last_fall)) fail("comp_clk rose off a falling clock edge");
    if (v === 1'b0 && !near(t, last_rise) && !near(t, last_reset)) fail("comp_clk fell off a rising clock edge");
  end

  // up and dn of a pair never high together, at every clock edge and after every change
  task automatic check_pairs(input string when);
    logic [8:0] both;
    both = converter.up & converter.dn;
    if (both !== 9'h000) fail($sformatf("up and dn both high or unknown %s (pairs %b)", when, both));
  endtask

  always @(posedge clk or negedge clk) begin
    check_pairs("at a clock edge");
    #(EDGE_TOL);
    check_pairs("after a clock edge");
  end

  always @(converter.up or converter.dn) begin
    #0.001;
    check_pairs("after a change");
  end

  // controls a quarter and three quarters into every cycle
  task automatic check_controls(input bit second_half);
    logic [8:0] up, dn, mid;
    up = converter.up;
    dn = converter.dn;
    mid = converter.mid;
    if (converter.trim_n !== ~converter.trim) fail("trim_n is not the complement of trim");
    for (int k = 0; k < 9; k++)
      if (int'(up[k]) + int'(dn[k]) + int'(mid[k]) > 1) fail($sformatf("pair %0d driven two ways", k));

    if (rst_n !== 1'b1 || cal_done !== 1'b1) begin
      if (converter.top_en !== 1'b1 || converter.samp_en !== 1'b0 || mid !== 9'h1ff || converter.mid_s !== 1'b1 ||
          up !== 0 || dn !== 0)
        fail("plates or switches off their calibration state");
      if (done !== 1'b0) fail("done during reset or calibration");
      if (!second_half && converter.comp_clk !== 1'b0) fail("comp_clk high with clk high");
      if (rst_n !== 1'b1 && (converter.comp_clk !== 1'b0 || converter.trim !== 0 || cal_done !== 1'b0))
        fail("reset state not held");
      return;
    end

    if (converter.top_en !== (cycle == 0 || (cycle == 1 && !second_half))) fail($sformatf("top_en wrong in cycle %0d", cycle));
    if (converter.samp_en !== (cycle <= 1)) fail($sformatf("samp_en wrong in cycle %0d", cycle));
    if (converter.comp_clk !== (second_half && cycle >= 2)) fail($sformatf("comp_clk wrong in cycle %0d", cycle));
    if (done !== (cycle == 0 && conversions > 1)) fail($sformatf("done wrong in cycle %0d", cycle));
    if (converter.trim !== trim_at_cal) fail("trim moved during conversion");

    if (cycle <= 1) begin
      if (mid !== 9'h00f || up !== 0 || dn !== 0 || converter.mid_s !== 1'b0)
        fail($sformatf("plates wrong in cycle %0d", cycle));
    end else begin
      if (converter.mid_s !== 1'b1) fail("sampling unit not at vcm");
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
    check_controls(1'b0);
    #(HALF);
    check_controls(1'b1);
  end

  // sequences
  task automatic reset_now(input real width);
    rst_n = 1'b0;
    #1;
    if (converter.top_en !== 1'b1 || converter.samp_en !== 1'b0 || converter.mid !== 9'h1ff ||
        converter.mid_s !== 1'b1 || converter.up !== 0 || converter.dn !== 0 || done !== 1'b0 ||
        cal_done !== 1'b0 || converter.trim !== 0 || converter.trim_n !== 6'h3f || converter.comp_clk !== 1'b0)
      fail("outputs not in their reset state at once");
    #(width - 1);
  endtask

  // release after_rise ns after a rising edge
  task automatic release_reset(input real after_rise);
    @(posedge clk);
    #(after_rise);
    rst_n = 1'b1;
  endtask

  task automatic wait_calibration();
    for (int i = 0; i < CAL_CYCLES + 4 && cal_done !== 1'b1; i++) @(posedge clk);
    #2;
    if (cal_done !== 1'b1) fail("calibration never finished");
  endtask

  task automatic wait_codes(input int count);
    int target;
    target = codes + count;
    for (int i = 0; i < 12 * (count + 2) && codes < target; i++) @(posedge clk);
    #2;
    if (codes < target) fail($sformatf("%0d of %0d codes came", count - (target - codes), count));
  endtask

  task automatic calibrate(input real after_rise);
    reset_now(PERIOD);
    release_reset(after_rise);
    wait_calibration();
  endtask

  task automatic exact_sequence();
    int count;

    // every code at its centre, then both sides of some transitions and past full scale
    for (int c = 0; c < 1024; c++) inputs.push_back((c - 511.5) * LSB);
    for (int c = 1; c < 1024; c += 31) begin
      inputs.push_back((c - 512 + 0.3) * LSB);
      inputs.push_back((c - 512 - 0.3) * LSB);
    end
    inputs.push_back(1.2);
    inputs.push_back(-1.2);
    inputs.push_back(0.99999);
    inputs.push_back(-1.0);
    inputs.push_back(0.93848);
    inputs.push_back(-0.93848);
    count = inputs.size() + 1;
    release_reset(PERIOD - 2);
    wait_calibration();
    wait_codes(count);

    // reset in the middle of a conversion that leaves a one in the comparator latch, release just after an edge
    apply(0.99);
    wait (cycle == 6);
    #300;
    reset_now(PERIOD);
    inputs.push_back(0.3 * LSB + 0.2);
    inputs.push_back(-0.45);
    release_reset(2);
    wait_calibration();
    wait_codes(3);

    // reset in the middle of the trim search
    reset_now(PERIOD);
    release_reset(PERIOD - 3);
    repeat (30) @(posedge clk);
    #400;
    reset_now(PERIOD);
    release_reset(3);
    wait_calibration();
    wait_codes(2);

    // a short pulse between two edges
    wait (cycle == 8);
    #200;
    reset_now(100);
    rst_n = 1'b1;
    wait_calibration();
    wait_codes(2);

    // releases close to either side of both edges
    calibrate(0.5);
    calibrate(PERIOD - 0.5);
    calibrate(HALF - 2);
    calibrate(HALF + 2);
    wait_codes(2);
  endtask

  int splits_four = 0, splits_five = 0;

  task automatic noisy_sequence();
    real skews[4];
    skews[0] = PERIOD - 2;
    skews[1] = 2;
    skews[2] = HALF - 2;
    skews[3] = HALF + 2;
    release_reset(PERIOD - 2);
    wait_calibration();
    for (int n = 0; n < NOISY_CALIBRATIONS; n++) begin
      inputs.push_back((n * 37 % 1024 - 511.5) * LSB);
      inputs.push_back((n * 91 % 1024 - 511.5) * LSB);
      wait_codes(2);
      #(n * 97 % 1500);
      calibrate(skews[n % 4]);
    end
    wait_codes(2);

    // a fair coin on every decision must split the vote both ways on every bit, and realistic noise somewhere
    for (int b = 0; b < 6; b++) begin
      splits_four += split_four[b];
      splits_five += split_five[b];
      if (fair && (split_four[b] == 0 || split_five[b] == 0))
        fail($sformatf("trim bit %0d saw %0d votes of four and %0d of five, so its threshold went untested",
                       b, split_four[b], split_five[b]));
    end
    if (!fair && (splits_four == 0 || splits_five == 0))
      fail($sformatf("%0d votes of four and %0d of five, so the noise left the vote threshold untested",
                     splits_four, splits_five));
  endtask

  initial begin
    exact = !noisy();
    fair = $test$plusargs("fair_decisions");
    for (int b = 0; b < 6; b++) begin
      split_four[b] = 0;
      split_five[b] = 0;
    end
    vref = parameter_value("vref");
    vcm = parameter_value("vcm");
    offset_t0 = parameter_value("offset_t0");
    for (int b = 0; b < 6; b++) trim_step[b] = parameter_value($sformatf("trim_step_%0d", b));
    ideal_trim = reference_trim();
    // the offset that the ideal word leaves with the half bit on, at the input, moves every transition
    residual = (offset_t0 + trim_shift(ideal_trim) + trim_step[0] / 2.0) / parameter_value("input_gain");
    apply(0.0);
    rst_n = 1'b0;
    #(1.3 * PERIOD);

    if (exact) exact_sequence();
    else noisy_sequence();

    $display("%0d calibrations, %0d codes", calibrations, codes);
    $display("votes of four in nine %0d times and of five %0d times, %0d of %0d trim decisions against their vote",
             splits_four, splits_five, against, searched);
    $display("failures = %0d", failures);
    $finish;
  end

  // bound in simulated time, far beyond both sequences
  initial begin
    #(4000 * 12 * PERIOD);
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
