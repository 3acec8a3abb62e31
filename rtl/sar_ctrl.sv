`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [9:0] code,
    output logic       done,
    output logic       cal_done,
    output logic       top_en,
    output logic       samp_en,
    output logic       comp_clk,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic [8:0] mid,
    output logic       mid_s,
    output logic [5:0] trim,
    output logic [5:0] trim_n
);

  // calibration steps in trim_bit, counted down: 6 settles and discards, 5 to 0 search, 7 holds
  localparam logic [2:0] SETTLE = 3'd6;
  localparam logic [2:0] HOLD = 3'd7;

  // reset synchronizer
  logic sync_first, run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync_first <= 1'b0;
      run_n      <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      run_n      <= sync_first;
    end

  logic [3:0] count;
  logic [2:0] trim_bit;
  logic [2:0] ones;
  logic       top_hold, comp_en;

  // cycle counter, the only register clocked on every edge
  logic last_vote, last_cycle, wrap;

  assign last_vote  = !cal_done && trim_bit <= 3'd5 && count == 4'd8;
  assign last_cycle = cal_done && count == 4'd11;
  assign wrap = last_vote || last_cycle || (!cal_done && trim_bit == SETTLE && count == 4'd2) ||
      (!cal_done && trim_bit == HOLD);

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) count <= 4'd0;
    else count <= wrap ? 4'd0 : count + 4'd1;

  // calibration state, clocked only while calibrating
  logic step_bit, searching;

  assign searching = !cal_done && trim_bit <= 3'd5;
  assign step_bit  = last_vote || (!cal_done && trim_bit == SETTLE && count == 4'd2);

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) trim_bit <= SETTLE;
    else if (step_bit) trim_bit <= trim_bit - 3'd1;

  // votes counted up to the majority of five
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) ones <= 3'd0;
    else if (searching) ones <= last_vote ? 3'd0 : (ones == 3'd5 ? ones : ones + {2'b00, comp});

  // trim word: the bit under test is kept by the vote, the next one is tried
  logic [5:0] trim_next;

  always_comb begin
    trim_next = trim;
    if (trim_bit <= 3'd5) trim_next[trim_bit] = (ones + {2'b00, comp}) >= 3'd5;
    if (trim_bit != 3'd0 && trim_bit != HOLD) trim_next[trim_bit-3'd1] = 1'b1;
  end

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) trim <= '0;
    else if (step_bit) trim <= trim_next;

  assign trim_n = ~trim;

  // end of calibration, switch and comparator controls, which move on a few edges of each conversion
  logic start, move_controls;

  assign start = last_cycle || (!cal_done && trim_bit == HOLD);
  assign move_controls = start || (cal_done && (count == 4'd0 || count == 4'd1)) ||
      (!cal_done && (trim_bit == SETTLE && count == 4'd1 || last_vote && trim_bit == 3'd0));

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      cal_done <= 1'b0;
      top_hold <= 1'b1;
      samp_en  <= 1'b0;
      comp_en  <= 1'b0;
      done     <= 1'b0;
    end else if (move_controls) begin
      cal_done <= cal_done || trim_bit == HOLD;
      top_hold <= start || !cal_done;
      samp_en  <= start || (cal_done && count == 4'd0);
      comp_en  <= (cal_done && count == 4'd1) || (!cal_done && trim_bit == SETTLE);
      done     <= last_cycle;
    end

  // one decision bit and one decided flag a bit pair, in three groups, each clocked at its own
  // decisions and at the start of tracking
  // up and dn are gates of the two, so they can't both be high after a decision that resolves at the
  // edge. A one sets both flops on the same edge, so dn can pulse for the skew between them
  // bits clears at the start of tracking like decided, so that both share the group's clock gate
  logic [8:0] decide, bits, decided;

  always_comb
    for (int k = 0; k < 9; k++) decide[k] = cal_done && count == 4'(10 - k);

  for (genvar group = 0; group < 3; group++) begin : pairs
    logic load;

    assign load = start || |decide[3*group+:3];

    always_ff @(posedge clk or negedge run_n)
      if (!run_n) begin
        bits[3*group+:3]    <= '0;
        decided[3*group+:3] <= '0;
      end else if (load)
        for (int k = 3 * group; k < 3 * group + 3; k++) begin
          bits[k]    <= !start && (decide[k] ? comp : bits[k]);
          decided[k] <= !start && (decide[k] || decided[k]);
        end
  end

  assign up = decided & bits;
  assign dn = decided & ~bits;

  // plates at vcm unless decided; the msb segment tracks instead
  always_comb
    for (int k = 0; k < 9; k++) mid[k] = !(decided[k] || (k >= 4 && samp_en));

  assign mid_s = !samp_en;

  // code register, loaded once a conversion
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) code <= '0;
    else if (last_cycle) code <= {bits, comp};

  // sampling edge
  // top_late is clocked on the falling edge and covers t0 + T/2 to t1 + T/2, so the
  // OR stays high across t1, where top_hold falls, and opens the top switches mid-cycle
  logic top_late;

  always_ff @(negedge clk or negedge run_n)
    if (!run_n) top_late <= 1'b0;
    else top_late <= cal_done && count == 4'd0;

  assign top_en = top_hold | top_late;

  // comparator clock
  // comp_en changes only on rising clk, while ~clk is already low, so the AND can't glitch
  assign comp_clk = comp_en & ~clk;

endmodule
