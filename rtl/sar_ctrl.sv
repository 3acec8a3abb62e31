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

  typedef enum logic [2:0] {
    SETTLE,
    DISCARD,
    SEARCH,
    HOLD,
    CONVERT
  } mode_t;

  localparam logic [8:0] LSB_MID = 9'b0_0000_1111;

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

  // state and registered outputs
  mode_t      mode, mode_next;
  logic [3:0] count, count_next;
  logic [2:0] trim_bit, trim_bit_next;
  logic [3:0] ones, ones_next;
  logic [5:0] trim_next;
  logic [9:0] code_next;
  logic [8:0] up_next, dn_next, mid_next;
  logic       mid_s_next, samp_en_next, top_hold, top_hold_next;
  logic       comp_en, comp_en_next, done_next, cal_done_next;
  logic       keep;

  assign keep = (ones + {3'b000, comp}) >= 4'd5;

  always_comb begin
    mode_next     = mode;
    count_next    = count;
    trim_bit_next = trim_bit;
    ones_next     = ones;
    trim_next     = trim;
    code_next     = code;
    up_next       = up;
    dn_next       = dn;
    mid_next      = mid;
    mid_s_next    = mid_s;
    samp_en_next  = samp_en;
    top_hold_next = top_hold;
    comp_en_next  = comp_en;
    done_next     = 1'b0;
    cal_done_next = cal_done;

    case (mode)
      SETTLE:
        if (count == 4'd1) begin
          mode_next    = DISCARD;
          count_next   = 4'd0;
          comp_en_next = 1'b1;
        end else begin
          count_next = count + 4'd1;
        end

      // the decision read here only clears the comparator latch
      DISCARD: begin
        mode_next     = SEARCH;
        trim_bit_next = 3'd5;
        ones_next     = 4'd0;
        trim_next[5]  = 1'b1;
      end

      SEARCH:
        if (count == 4'd8) begin
          trim_next[trim_bit] = keep;
          count_next          = 4'd0;
          ones_next           = 4'd0;
          if (trim_bit == 3'd0) begin
            mode_next    = HOLD;
            comp_en_next = 1'b0;
          end else begin
            trim_bit_next            = trim_bit - 3'd1;
            trim_next[trim_bit-3'd1] = 1'b1;
          end
        end else begin
          count_next = count + 4'd1;
          ones_next  = ones + {3'b000, comp};
        end

      HOLD: begin
        mode_next     = CONVERT;
        count_next    = 4'd0;
        cal_done_next = 1'b1;
        top_hold_next = 1'b1;
        samp_en_next  = 1'b1;
        mid_next      = LSB_MID;
        mid_s_next    = 1'b0;
      end

      CONVERT: begin
        count_next = (count == 4'd11) ? 4'd0 : count + 4'd1;

        case (count_next)
          // track
          4'd0: begin
            top_hold_next = 1'b1;
            samp_en_next  = 1'b1;
            up_next       = '0;
            dn_next       = '0;
            mid_next      = LSB_MID;
            mid_s_next    = 1'b0;
            comp_en_next  = 1'b0;
          end
          4'd1: top_hold_next = 1'b0;

          // hold, first decision without switching
          4'd2: begin
            samp_en_next = 1'b0;
            mid_next     = '1;
            mid_s_next   = 1'b1;
            comp_en_next = 1'b1;
          end

          // decision just made moves pair 11 - cycle
          default: begin
            up_next[4'd11-count_next]  = comp;
            dn_next[4'd11-count_next]  = ~comp;
            mid_next[4'd11-count_next] = 1'b0;
          end
        endcase

        if (count == 4'd11) begin
          code_next = {up, comp};
          done_next = 1'b1;
        end
      end

      default: mode_next = SETTLE;
    endcase
  end

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      mode     <= SETTLE;
      count    <= 4'd0;
      trim_bit <= 3'd5;
      ones     <= 4'd0;
      trim     <= '0;
      code     <= '0;
      up       <= '0;
      dn       <= '0;
      mid      <= '1;
      mid_s    <= 1'b1;
      samp_en  <= 1'b0;
      top_hold <= 1'b1;
      comp_en  <= 1'b0;
      done     <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      mode     <= mode_next;
      count    <= count_next;
      trim_bit <= trim_bit_next;
      ones     <= ones_next;
      trim     <= trim_next;
      code     <= code_next;
      up       <= up_next;
      dn       <= dn_next;
      mid      <= mid_next;
      mid_s    <= mid_s_next;
      samp_en  <= samp_en_next;
      top_hold <= top_hold_next;
      comp_en  <= comp_en_next;
      done     <= done_next;
      cal_done <= cal_done_next;
    end

  // sampling edge
  // top_late is clocked on the falling edge and covers t0 + T/2 to t1 + T/2, so the
  // OR stays high across t1, where top_hold falls, and opens the top switches mid-cycle
  logic top_late;

  always_ff @(negedge clk or negedge run_n)
    if (!run_n) top_late <= 1'b0;
    else top_late <= (mode == CONVERT) && (count == 4'd0);

  assign top_en = top_hold | top_late;

  // comparator clock
  // comp_en changes only on rising clk, while ~clk is already low, so the AND can't glitch
  assign comp_clk = comp_en & ~clk;

  assign trim_n = ~trim;

endmodule
