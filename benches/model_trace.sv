// The calibration logic's search on the model of one die, every measurement's codes in order
`timescale 1ns / 1ps
module model_trace;

  localparam int SEARCH_CYCLES = 128 * 330 + 1000;
  localparam int HELD = 300;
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

  initial begin
    string params;
    int seed;

    if (!$value$plusargs("params=%s", params))
      $fatal(1, "model_trace: +params=FILE is required");
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "model_trace: +seed=N is required");
    model.load_params(params);
    model.set_seed(seed);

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
      $fatal(1, "%s: the search did not finish in %0d cycles", params, SEARCH_CYCLES);

    // A last measurement that kept its codes shows no code change.
    for (int index = 0; index < monitor.measurements(); index++)
      $display("trace %0d %0d", monitor.measured0[index], monitor.measured90[index]);
    if (monitor.held() >= HELD)
      $display("trace %0d %0d", c0, c90);
    $display("final %0d %0d %.3f %.3f", c0, c90, model.hr_db(3, 32, 32), model.hr_db(3, c0, c90));
    $display("model_trace end");
    $finish;
  end

endmodule
