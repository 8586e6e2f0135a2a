// sar_ctrl around the real-number model, converting a list of levels or a coherent sine

`timescale 1ns / 10ps

module model_tb;

  real period_ns = 100.0;
  real vin = 0.9;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic fast = 1'b1;

  logic track, integrate_en, compare_en, decision, fast_bias, comp, eoc;
  logic [7:0] data;

  sar_ctrl ctrl (
      .clk, .rst_n, .fast, .comp, .track, .integrate_en, .compare_en, .decision, .fast_bias,
      .data, .eoc
  );

  sar_adc_model analog (
      .clk, .track, .integrate_en, .compare_en, .decision, .fast_bias, .vin, .comp
  );

  // inputs, one a conversion: a file of levels, or a sine of samples points and cycles periods
  real levels[$];
  string levels_file, codes_file;
  integer samples = 0, cycles = 0, codes_out, level_in, count;
  real amplitude = 0.499, centre = 0.9, level;

  initial begin
    if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "model_tb: no +codes file");
    if ($value$plusargs("period_ns=%f", period_ns)) fast = period_ns < 500.0;
    if ($value$plusargs("levels=%s", levels_file)) begin
      level_in = $fopen(levels_file, "r");
      if (level_in == 0) $fatal(1, "model_tb: cannot read %s", levels_file);
      while ($fscanf(level_in, "%f\n", level) == 1) levels.push_back(level);
      $fclose(level_in);
    end else if ($value$plusargs("samples=%d", samples) && $value$plusargs("cycles=%d", cycles)) begin
      void'($value$plusargs("amplitude=%f", amplitude));
      void'($value$plusargs("centre=%f", centre));
      for (int n = 0; n < samples; n++)
        levels.push_back(centre + amplitude * $sin(6.283185307179586 * cycles * n / samples));
    end else $fatal(1, "model_tb: give +levels or +samples and +cycles");
    if (levels.size() == 0) $fatal(1, "model_tb: no levels");
    codes_out = $fopen(codes_file, "w");
  end

  // clock, and RST_N falling inside the run, as in the transistor testbenches
  always #(period_ns / 2) clk = ~clk;

  initial begin
    #1 rst_n = 1'b0;
    #(1.3 * period_ns) rst_n = 1'b1;
  end

  // the next level at the start of each sampling phase; the first two conversions run at VCM
  integer started = 0;

  always @(posedge track) begin
    started = started + 1;
    vin = (started <= 2 || started - 2 > levels.size()) ? centre : levels[started - 3];
  end

  // one code a result
  always @(negedge clk) begin
    if (eoc) begin
      $fdisplay(codes_out, "%0d", data);
      count = count + 1;
      if (count == levels.size()) begin
        $fclose(codes_out);
        $finish;
      end
    end
  end

  initial begin
    count = 0;
    #1;
    #((levels.size() + 4) * 10.0 * period_ns * 2 + 10000.0);
    $fatal(1, "model_tb: %0d of %0d results before the time limit", count, levels.size());
  end

endmodule
