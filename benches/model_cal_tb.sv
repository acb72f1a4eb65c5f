// The calibration logic's search on the model, one die a parameter file
`timescale 1ns / 1ps
module model_cal_tb;

  localparam int DIES = 200;
  localparam int SEARCH_CYCLES = 128 * 330 + 1000;
  localparam real CLOCK_NS = 24.2;

  logic               clk_adc = 0;
  logic               rst_n = 1;
  logic               cal_en = 0;
  logic               cal_hr5 = 0;
  logic signed [13:0] adc;
  logic        [5:0]  c0, c90;
  logic               done;
  logic               tone_hr5;

  always #(CLOCK_NS / 2) clk_adc = ~clk_adc;

  druhm_model model (.clk_adc, .c0, .c90, .tone_hr5, .adc);
  druhm_cal_search search (.clk_adc, .rst_n, .cal_en, .cal_hr5, .adc, .c0, .c90, .done, .tone_hr5);
  druhm_model_monitor monitor (.clk_adc, .c0, .c90, .done);

  string files[$];

  initial begin
    string list, line, name, keyword;
    int fd, seed, hr5, harmonic;

    if (!$value$plusargs("list=%s", list))
      $fatal(1, "model_cal_tb: +list=FILE is required");
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "model_cal_tb: +seed=N is required");
    if (!$value$plusargs("hr5=%d", hr5))
      hr5 = 0;
    if (hr5 != 0 && hr5 != 1)
      $fatal(1, "model_cal_tb: +hr5 must be 0 or 1");
    cal_hr5 = hr5;

    // The HR5 mode's lines have their own keyword, and their nominal
    // column is HR5.
    if (hr5) begin
      keyword = "seed_hr5";
      harmonic = 5;
    end else begin
      keyword = "seed";
      harmonic = 3;
    end

    fd = $fopen(list, "r");
    if (fd == 0)
      $fatal(1, "%s: cannot open the list of parameter files", list);
    while ($fgets(line, fd))
      if ($sscanf(line, "%s", name) == 1)
        files.push_back(name);
    $fclose(fd);
    if (files.size() == 0 || files.size() > DIES)
      $fatal(1, "%s: %0d parameter files, expected 1 to %0d", list, files.size(), DIES);

    foreach (files[index]) begin
      model.load_params(files[index]);
      model.set_seed(seed * 1000 + index + 1);

      @(negedge clk_adc);
      rst_n = 0;
      repeat (4) @(negedge clk_adc);
      rst_n = 1;
      repeat (4) @(negedge clk_adc);

      cal_en = 1;
      monitor.start();
      fork
        wait (done === 1'b1);
        #(SEARCH_CYCLES * CLOCK_NS);
      join_any
      disable fork;
      @(negedge clk_adc);
      monitor.stop();
      if (done !== 1'b1)
        $fatal(1, "%s: the search did not finish in %0d cycles", files[index], SEARCH_CYCLES);
      if (tone_hr5 !== cal_hr5)
        $fatal(1, "%s: the search ran on the wrong tone", files[index]);
      $display("%s %0d %0d %0d %.3f %.3f %.3f %0d", keyword, index, c0, c90,
               model.hr_db(3, c0, c90), model.hr_db(5, c0, c90), model.hr_db(harmonic, 32, 32), monitor.at_done);
      cal_en = 0;
    end

    $display("model_cal_tb end");
    $finish;
  end

endmodule
