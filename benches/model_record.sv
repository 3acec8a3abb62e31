`timescale 1ns / 1ps

// Converts one record of differential inputs with the real-number model and writes one code a line.
// The input for each conversion is applied while its plates track and changes once tracking ends.
module model_record;
  import model_parameters::*;

  localparam real HALF_PERIOD = 1.0e9 / 600e3 / 2;
  localparam real RESET_RELEASE = 1700.0;

  real        vinp, vinn, vref, vcm;
  logic       clk = 1'b0, rst_n = 1'b0;
  logic [9:0] code;
  logic       done, cal_done;

  shale_split converter (.vinp, .vinn, .vref, .vcm, .clk, .rst_n, .code, .done, .cal_done);

  real    inputs [$];
  string  input_path, code_path, residue_path;
  int     input_file, code_file, residue_file;
  int     converted = 0, next = 0, decisions = 0, pending = 0;
  real    value, input_gain;

  always #(HALF_PERIOD) clk = !clk;

  function automatic void apply(input real vid);
    vinp = vcm + vid / 2;
    vinn = vcm - vid / 2;
  endfunction

  initial begin
    if (!$value$plusargs("inputs=%s", input_path) || !$value$plusargs("codes=%s", code_path))
      $fatal(1, "model_record: +inputs= and +codes= are needed");
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "model_record: can't open %s", input_path);
    while ($fscanf(input_file, "%f\n", value) == 1) inputs.push_back(value);
    $fclose(input_file);
    if (inputs.size() == 0) $fatal(1, "model_record: no input in %s", input_path);

    code_file = $fopen(code_path, "w");
    if (code_file == 0) $fatal(1, "model_record: can't write %s", code_path);
    residue_file = 0;
    if ($value$plusargs("residues=%s", residue_path)) residue_file = $fopen(residue_path, "w");
    input_gain = parameter_value("input_gain");

    vref = parameter_value("vref");
    vcm = parameter_value("vcm");
    apply(inputs[0]);
    #(RESET_RELEASE) rst_n = 1'b1;
  end

  // trim word found by the search, and the offset that it leaves with the half bit on, at the input
  always @(posedge cal_done) begin
    #1;
    $display("trim_word = %0d\noffset_trimmed_mv = %.4f", converter.trim,
             (converter.decision.offset + converter.trim_shift) / input_gain * 1e3);
  end

  // sampling instant, then the next input once the plates stop tracking
  always @(negedge converter.top_en) begin
    pending++;
    decisions = 0;
  end

  always @(negedge converter.samp_en)
    if (cal_done && next + 1 < inputs.size()) begin
      next++;
      apply(inputs[next]);
    end

  // residue before each of the ten decisions, the top-node difference referred to the input, a line a conversion
  always @(posedge converter.comp_clk)
    if (cal_done) begin
      decisions++;
      if (decisions <= 10 && residue_file != 0)
        $fwrite(residue_file, "%.9e%s", (converter.topn - converter.topp) / input_gain, decisions == 10 ? "\n" : " ");
    end

  always @(posedge done) begin
    #1;
    if (pending == 0) $fatal(1, "model_record: done without a sampling instant");
    pending--;
    $fwrite(code_file, "%0d\n", code);
    converted++;
    if (converted == inputs.size()) begin
      $fclose(code_file);
      if (residue_file != 0) $fclose(residue_file);
      $display("model_record: %0d conversions", converted);
      $finish;
    end
  end

endmodule
