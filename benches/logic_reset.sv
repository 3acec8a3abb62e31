`timescale 1ns / 1ps

module logic_reset;

  localparam real HALF = 833.333;
  localparam real PERIOD = 2 * HALF;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp;
  logic [9:0] code;
  logic       done, cal_done, top_en, samp_en, comp_clk, mid_s;
  logic [8:0] up, dn, mid;
  logic [5:0] trim, trim_n;

  sar_ctrl controller (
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

  always #(HALF) clk = !clk;

  // the comparator latch powers up unknown and holds a pseudo-random decision after each firing
  logic [15:0] lfsr = 16'hace1;

  always @(posedge comp_clk) begin
    #50;
    comp = lfsr[0];
    lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
  end

  // output bits found unknown, each counted once
  logic [54:0] seen = '0;
  int reset_unknown_outputs = 0;
  int samples = 0;
  string phase;

  task automatic look(input string name, input logic [9:0] value, input int width, input int first);
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1 && !seen[first+i]) begin
        seen[first+i] = 1'b1;
        reset_unknown_outputs++;
        $display("unknown output %s[%0d] = %b at %0.1f ns, %s", name, i, value[i], $realtime, phase);
      end
  endtask

  task automatic sample();
    samples++;
    look("code", code, 10, 0);
    look("done", done, 1, 10);
    look("cal_done", cal_done, 1, 11);
    look("top_en", top_en, 1, 12);
    look("samp_en", samp_en, 1, 13);
    look("comp_clk", comp_clk, 1, 14);
    look("up", up, 9, 15);
    look("dn", dn, 9, 24);
    look("mid", mid, 9, 33);
    look("mid_s", mid_s, 1, 42);
    look("trim", trim, 6, 43);
    look("trim_n", trim_n, 6, 49);
  endtask

  always @(posedge clk) begin
    #(HALF / 2);
    sample();
    #(HALF);
    sample();
  end

  initial begin
    phase = "reset asserted from power-up, before any clock edge";
    rst_n = 1'b0;
    #1;
    sample();
    phase = "reset held";
    repeat (3) @(posedge clk);

    phase = "after release";
    #(PERIOD - 2);
    rst_n = 1'b1;
    repeat (100) @(posedge clk);

    phase = "reset asserted mid-conversion";
    rst_n = 1'b0;
    #1;
    sample();
    phase = "reset held";
    repeat (2) @(posedge clk);

    phase = "after the second release";
    #2;
    rst_n = 1'b1;
    repeat (70) @(posedge clk);

    $display("%0d samples of %0d output bits", samples, $bits(seen));
    $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
    $finish;
  end

endmodule
