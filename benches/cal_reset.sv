// Reset test of druhm_cal_search in Icarus
`timescale 1ns / 1ps

module cal_reset;

  logic               clk_adc = 1'b0;
  logic               rst_n   = 1'bx;
  logic               cal_en  = 1'bx;
  logic               cal_hr5 = 1'bx;
  logic signed [13:0] adc     = 'x;
  logic        [5:0]  c0, c90;
  logic               done;
  logic               tone_hr5;
  integer             x_outputs = 0;
  integer             checks = 0;

  druhm_cal_search dut (
    .clk_adc (clk_adc),
    .rst_n   (rst_n),
    .cal_en  (cal_en),
    .cal_hr5 (cal_hr5),
    .adc     (adc),
    .c0      (c0),
    .c90     (c90),
    .done    (done),
    .tone_hr5(tone_hr5)
  );

  // 41.29 MHz
  always #12.1 clk_adc = ~clk_adc;

  task automatic check_outputs;
    x_outputs += $countbits({c0, c90, done, tone_hr5}, 1'bx, 1'bz);
    checks    += 1;
  endtask

  task automatic check_cycles(input integer cycles);
    repeat (cycles) begin
      @(negedge clk_adc);
      check_outputs();
    end
  endtask

  initial begin
    // unknown inputs, clock running
    repeat (4) @(negedge clk_adc);

    // reset asserted between edges, inputs still unknown
    #3 rst_n = 1'b0;
    #1 check_outputs();
    check_cycles(3);

    // defined inputs during reset
    cal_en  = 1'b1;
    cal_hr5 = 1'b1;
    adc     = 14'sd1000;
    check_cycles(4);

    // release with cal_en high starts a search
    @(negedge clk_adc);
    rst_n = 1'b1;
    check_cycles(8);
    repeat (56) @(negedge clk_adc);
    check_outputs();
    repeat (270) @(negedge clk_adc);
    check_cycles(4);

    // reset in the middle of a trial, released with cal_en low
    #5 rst_n = 1'b0;
    #1 check_outputs();
    cal_en = 1'b0;
    check_cycles(4);
    rst_n = 1'b1;
    check_cycles(8);

    $display("x_outputs = %0d", x_outputs);
    $display("checks = %0d", checks);
    $display("cal_reset end");
    $finish;
  end

endmodule
