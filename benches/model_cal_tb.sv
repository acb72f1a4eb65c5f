// The calibration logic's search on the model, one die a parameter file
`timescale 1ns / 1ps
module model_cal_tb;

  localparam int DIES = 200;
  localparam int SEARCH_CYCLES = 128 * 330 + 1000;
  localparam real CLOCK_NS = 24.2;

  logic               clk_adc = 0;
  logic               rst_n = 1;
  logic               cal_en = 0;
  logic signed [13:0] adc;
  logic        [5:0]  c0, c90;
  logic               done;

  always #(CLOCK_NS / 2) clk_adc = ~clk_adc;

  druhm_model model (.clk_adc, .c0, .c90, .adc);
  druhm_cal_search search (.clk_adc, .rst_n, .cal_en, .adc, .c0, .c90, .done);
  druhm_model_monitor monitor (.clk_adc, .c0, .c90, .done);

  string files[$];

  initial begin
    string list, line, name;
    int fd, seed;

    if (!$value$plusargs("list=%s", list))
      $fatal(1, "model_cal_tb: +list=FILE is required");
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "model_cal_tb: +seed=N is required");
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
      $display("seed %0d %0d %0d %.3f %.3f %.3f %0d", index, c0, c90, model.hr_db(3, c0, c90), model.hr_db(5, c0, c90),
               model.hr_db(3, 32, 32), monitor.at_done);
      cal_en = 0;
    end

    $display("model_cal_tb end");
    $finish;
  end

endmodule
