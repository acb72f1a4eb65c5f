// Model test: the trim codes that null the summed H3 under unequal side-path errors
`timescale 1ns / 1ps
module model_null;
  import druhm_model_complex::*;

  localparam int  PATH_A = 0;
  localparam int  PATH_C = 2;
  localparam real HR3_NULLED_DB = 60.0;
  localparam int  SEARCH_CYCLES = 128 * 330 + 1000;
  localparam real CLOCK_NS = 24.2;
  localparam int  SEED = 20261;

  logic               clk_adc = 0;
  logic               rst_n = 1;
  logic               cal_en = 0;
  logic               cal_hr5 = 0;
  logic signed [13:0] adc;
  logic        [5:0]  c0, c90;
  logic               done;
  logic               tone_hr5;
  int                 failures = 0;

  always #(CLOCK_NS / 2) clk_adc = ~clk_adc;

  druhm_model model (.clk_adc, .c0, .c90, .tone_hr5, .adc);
  druhm_cal_search search (.clk_adc, .rst_n, .cal_en, .cal_hr5, .adc, .c0, .c90, .done, .tone_hr5);
  druhm_model_monitor monitor (.clk_adc, .c0, .c90, .done);

  task check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("# FAIL %s", what);
    end
  endtask

  function int distance(int a, int b);
    return a > b ? a - b : b - a;
  endfunction

  // exhaustive optimum over every code pair
  task optimum(output int best0, output int best90);
    real smallest, size;
    smallest = 1.0e30;
    for (int code0 = 0; code0 < 64; code0++)
      for (int code90 = 0; code90 < 64; code90++) begin
        size = cabs(model.v_if(3, code0, code90));
        if (size < smallest) begin
          smallest = size;
          best0 = code0;
          best90 = code90;
        end
      end
  endtask

  task run_case(input string name, input real phase_a, input real phase_c, input real gain_a, input real gain_c,
                input string params, input int index);
    int best0, best90;
    real null0, null90, tolerance, determinant;
    complex_t step_a, step_c, residual, ratio, ratio_null, direct;

    model.load_params(params);
    model.shift_path(PATH_A, phase_a);
    model.shift_path(PATH_C, phase_c);
    model.scale_path(PATH_A, gain_a, 0.0);
    model.scale_path(PATH_C, gain_c, 0.0);

    // exhaustive optimum
    optimum(best0, best90);
    $display("# %s: optimum %0d %0d, HR3 %.1f dBc there, %.1f dBc at 32 32", name, best0, best90,
             model.hr_db(3, best0, best90), model.hr_db(3, 32, 32));
    check(model.hr_db(3, best0, best90) > HR3_NULLED_DB,
          $sformatf("%s: HR3 at the optimum is %.1f dBc", name, model.hr_db(3, best0, best90)));
    check(best0 > 0 && best0 < 63 && best90 > 0 && best90 < 63,
          $sformatf("%s: the optimum %0d %0d lies on the end of a code", name, best0, best90));

    // The codes that cancel the residual exactly, between the grid points,
    // from the mean step of each side path over its range.
    step_a = cscale(csub(model.path_response(PATH_A, 3, 63), model.path_response(PATH_A, 3, 0)), 1.0 / 63.0);
    step_c = cscale(csub(model.path_response(PATH_C, 3, 63), model.path_response(PATH_C, 3, 0)), 1.0 / 63.0);
    residual = model.v_if(3, 32, 32);
    determinant = re(step_a) * im(step_c) - im(step_a) * re(step_c);
    null0 = 32.0 - (re(residual) * im(step_c) - im(residual) * re(step_c)) / determinant;
    null90 = 32.0 - (re(step_a) * im(residual) - im(step_a) * re(residual)) / determinant;
    ratio_null = cdiv(cadd(model.path_response(PATH_C, 3, 32), cscale(step_c, null90 - 32.0)),
                      cadd(model.path_response(PATH_A, 3, 32), cscale(step_a, null0 - 32.0)));
    ratio = cdiv(model.path_response(PATH_C, 3, best90), model.path_response(PATH_A, 3, best0));
    tolerance = cabs(ratio_null) * (cabs(step_a) / cabs(model.path_response(PATH_A, 3, best0))
                                    + cabs(step_c) / cabs(model.path_response(PATH_C, 3, best90)));
    $display("# %s: null at codes %.2f %.2f, H3 ratio c/a %.5f at %.3f deg there, %.5f at %.3f deg at the optimum",
             name, null0, null90, cabs(ratio_null), carg(ratio_null) * 180.0 / PI, cabs(ratio),
             carg(ratio) * 180.0 / PI);
    check(cabs(csub(ratio, ratio_null)) <= tolerance,
          $sformatf("%s: H3 ratio off the cancelling ratio by %.2e (one code %.2e)", name,
                    cabs(csub(ratio, ratio_null)), tolerance));

    // kept path responses against the equations in full
    direct = model.v_if_direct(3, best0, best90);
    check(cabs(csub(direct, model.v_if(3, best0, best90))) <= 1.0e-9 * cabs(model.v_if(1, best0, best90)),
          $sformatf("%s: kept responses differ from the equations", name));

    // the logic's search on the model with its ADC
    model.set_seed(SEED + index);
    rst_n = 0;
    cal_en = 0;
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
    $display("# %s: search ends at %0d %0d after %0d measurements, HR3 %.1f dBc", name, c0, c90,
             monitor.at_done, model.hr_db(3, c0, c90));
    check(done === 1'b1, $sformatf("%s: the search did not finish in %0d cycles", name, SEARCH_CYCLES));
    check(distance(c0, best0) <= 1 && distance(c90, best90) <= 1,
          $sformatf("%s: the search ends at %0d %0d, the optimum is %0d %0d", name, c0, c90, best0, best90));
    cal_en = 0;
    repeat (8) @(negedge clk_adc);
  endtask

  initial begin
    string params;
    if (!$value$plusargs("params=%s", params))
      params = "tests/cases/model_ideal.txt";
    $display("# parameters %s", params);

    run_case("a +1.0 deg, c -0.4 deg", 1.0, -0.4, 1.0, 1.0, params, 0);
    run_case("a -0.4 deg, c +1.0 deg", -0.4, 1.0, 1.0, 1.0, params, 1);
    run_case("a +1.0 deg +1.2%, c -0.4 deg -0.8%", 1.0, -0.4, 1.012, 0.992, params, 2);
    run_case("a -0.4 deg -0.8%, c +1.0 deg +1.2%", -0.4, 1.0, 0.992, 1.012, params, 3);

    $display("failures = %0d", failures);
    $display("model_null end");
    $finish;
  end

endmodule
