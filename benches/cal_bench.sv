// Self-checking testbench of the calibration logic around the channel model
`timescale 1ns / 1ps
module cal_bench;
  import druhm_model_complex::*;

  localparam int  PATH_A = 0;
  localparam int  PATH_B = 1;
  localparam int  PATH_C = 2;
  localparam int  SEARCH_CYCLES = 128 * 330 + 1000;
  localparam real CLOCK_NS = 24.2;
  localparam int  SYNC_CYCLES = 4;
  localparam int  HOLD_CYCLES = 1000;
  localparam real LOWEST_GAIN_DB = 14.0;
  localparam real R1_OFFSET_V = 2.0e-3;
  localparam real HR5_MODE_MIN_DB = 55.0;
  localparam int  SEED = 7321;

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

  // failure count

  int    failures = 0;
  int    cases = 0;
  int    case_failures;
  string case_name;
  string failed_cases[$];

  task begin_case(input string name);
    case_name = name;
    case_failures = 0;
    cases++;
  endtask

  task end_case();
    if (case_failures == 0)
      $display("# case %s: pass", case_name);
    else begin
      $display("# case %s: FAIL, %0d checks", case_name, case_failures);
      failed_cases.push_back(case_name);
    end
  endtask

  task check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      case_failures++;
      $display("# FAIL %s: %s", case_name, what);
    end
  endtask

  function int distance(int a, int b);
    return a > b ? a - b : b - a;
  endfunction

  function int harmonic(bit hr5);
    return hr5 ? 5 : 3;
  endfunction

  function string mode_name(bit hr5);
    return hr5 ? "HR5" : "HR3";
  endfunction

  // Unknown outputs are counted on every cycle once the first reset has
  // been applied, and judged at the end of each case.
  bit watching = 0;
  int unknown_cycles = 0;

  always @(negedge clk_adc)
    if (watching && ($isunknown(c0) || $isunknown(c90) || $isunknown(done) || $isunknown(tone_hr5)))
      unknown_cycles++;

  // tone_hr5 must follow cal_hr5 as it stood at the last start of a search,
  // and read 0 from a reset until then. It is judged on every cycle from
  // SYNC_CYCLES after a rise of cal_en (twice that after a reset release with
  // cal_en high) until the next start, whatever cal_hr5 does meanwhile.
  logic    tone_expected = 1'b0;
  realtime tone_from = 0;
  int      tone_cycles = 0;

  always @(negedge rst_n) begin
    tone_expected = 1'b0;
    tone_from = $realtime + CLOCK_NS / 2;
  end

  always @(posedge rst_n)
    if (cal_en === 1'b1) begin
      tone_expected = cal_hr5;
      tone_from = $realtime + 2 * SYNC_CYCLES * CLOCK_NS;
    end

  always @(posedge cal_en)
    if (rst_n === 1'b1) begin
      tone_expected = cal_hr5;
      tone_from = $realtime + SYNC_CYCLES * CLOCK_NS;
    end

  always @(negedge clk_adc)
    if (watching && $realtime >= tone_from && tone_hr5 !== tone_expected)
      tone_cycles++;

  task check_known();
    check(unknown_cycles == 0, $sformatf("outputs unknown on %0d cycles", unknown_cycles));
    check(tone_cycles == 0, $sformatf("tone_hr5 off the mode of the last start on %0d cycles", tone_cycles));
    unknown_cycles = 0;
    tone_cycles = 0;
  endtask

  // stimulus

  task reset_logic();
    @(negedge clk_adc);
    rst_n = 0;
    @(negedge clk_adc);
    watching = 1;
    repeat (3) @(negedge clk_adc);
    rst_n = 1;
    repeat (SYNC_CYCLES) @(negedge clk_adc);
  endtask

  realtime done_rose = 0;

  always @(posedge done)
    done_rose = $realtime;

  task wait_done();
    fork
      wait (done === 1'b1);
      #(SEARCH_CYCLES * CLOCK_NS);
    join_any
    disable fork;
    @(negedge clk_adc);
    monitor.stop();
  endtask

  task start_search();
    cal_en = 1;
    monitor.start();
  endtask

  // a whole search from idle, judged for its end only
  task run_search();
    start_search();
    wait_done();
    check(done === 1'b1, $sformatf("no done within %0d cycles", SEARCH_CYCLES));
  endtask

  task stop_search();
    cal_en = 0;
    repeat (SYNC_CYCLES + 2) @(negedge clk_adc);
  endtask

  // exhaustive optimum of |V_IF[K]| over every code pair, without noise
  task optimum(input int k, output int best0, output int best90);
    real smallest, size;
    smallest = 1.0e30;
    for (int code0 = 0; code0 < 64; code0++)
      for (int code90 = 0; code90 < 64; code90++) begin
        size = cabs(model.v_if(k, code0, code90));
        if (size < smallest) begin
          smallest = size;
          best0 = code0;
          best90 = code90;
        end
      end
  endtask

  // The H3 of path B is moved so that the summed H3 vanishes at the given
  // codes, which may lie between codes or beyond either end.
  task place_null(input real target0, input real target90);
    complex_t step_a, step_c, wanted, factor;
    step_a = cscale(csub(model.path_response(PATH_A, 3, 63), model.path_response(PATH_A, 3, 0)), 1.0 / 63.0);
    step_c = cscale(csub(model.path_response(PATH_C, 3, 63), model.path_response(PATH_C, 3, 0)), 1.0 / 63.0);
    wanted = cadd(cadd(model.path_response(PATH_A, 3, 32), cscale(step_a, target0 - 32.0)),
                  cadd(model.path_response(PATH_C, 3, 32), cscale(step_c, target90 - 32.0)));
    factor = cdiv(cscale(wanted, -1.0), model.path_response(PATH_B, 3, 32));
    model.scale_harmonic(PATH_B, 3, re(factor), im(factor));
  endtask

  // best codes of the measurements so far, kept only on a strictly lower power
  task best_measured(output int best0, output int best90);
    real lowest, power;
    best0 = 32;
    best90 = 32;
    for (int i = 0; i < monitor.measurements(); i++) begin
      power = model.window_power(monitor.measured0[i], monitor.measured90[i]);
      if (i == 0 || power < lowest) begin
        lowest = power;
        best0 = monitor.measured0[i];
        best90 = monitor.measured90[i];
      end
    end
  endtask

  // Where the search ends, and the tone it ran on. Near the HR5 null at the
  // lowest gain one code moves the tone by about one LSB, so the search may
  // end a few codes off, and there it is held to the 55 dBc of HR5 that the
  // mode must reach.
  task check_landing(input int best0, input int best90, input bit hr5, input bit by_level);
    if (by_level)
      check(model.hr_db(5, c0, c90) >= HR5_MODE_MIN_DB,
            $sformatf("search ends at %0d %0d at %.1f dBc of HR5, under %.0f dBc", c0, c90, model.hr_db(5, c0, c90),
                      HR5_MODE_MIN_DB));
    else
      check(distance(c0, best0) <= 1 && distance(c90, best90) <= 1,
            $sformatf("search ends at %0d %0d, the optimum is %0d %0d", c0, c90, best0, best90));
    check(tone_hr5 === hr5, $sformatf("tone_hr5 %b at done in the %s mode", tone_hr5, mode_name(hr5)));
  endtask

  // cases

  task case_optimum(input string name, input string params, input int seed, input real target0,
                    input real target90, input real gain_db, input real step_scale, input real offset,
                    input bit hr5);
    int best0, best90;
    begin_case(name);
    model.load_params(params);
    if (gain_db != 0.0)
      model.scale_zt($pow(10.0, (gain_db - model.gain_db(32, 32)) / 20.0));
    if (step_scale != 1.0) begin
      model.scale_steps(PATH_A, step_scale);
      model.scale_steps(PATH_C, step_scale);
    end
    if (target0 > -100.0)
      place_null(target0, target90);
    if (offset != 0.0)
      model.set_offset(offset);
    model.set_seed(seed);
    optimum(harmonic(hr5), best0, best90);
    cal_hr5 = hr5;
    reset_logic();
    run_search();
    $display("# case %s: gain %.1f dB, optimum %0d %0d at %.1f dBc, search %0d %0d at %.1f dBc after %0d measurements",
             name, model.gain_db(32, 32), best0, best90, model.hr_db(harmonic(hr5), best0, best90), c0, c90,
             model.hr_db(harmonic(hr5), c0, c90), monitor.at_done);
    check_landing(best0, best90, hr5, hr5 && gain_db != 0.0);
    stop_search();
    cal_hr5 = 0;
    check_known();
    end_case();
  endtask

  task case_saturation(input string name, input string params, input real target0, input real target90);
    int best0, best90, end0, end90;
    begin_case(name);
    model.load_params(params);
    place_null(target0, target90);
    model.set_seed(SEED);
    optimum(3, best0, best90);
    end0 = target0 < 0.0 ? 0 : target0 > 63.0 ? 63 : best0;
    end90 = target90 < 0.0 ? 0 : target90 > 63.0 ? 63 : best90;
    check(best0 == end0 && best90 == end90,
          $sformatf("the optimum %0d %0d is not at the end that the null was placed beyond", best0, best90));
    reset_logic();
    run_search();
    $display("# case %s: null at %.1f %.1f, optimum %0d %0d, search %0d %0d", name, target0, target90, best0, best90,
             c0, c90);
    if (target0 < 0.0 || target0 > 63.0)
      check(c0 == end0, $sformatf("c0 ends at %0d, not saturated at %0d", c0, end0));
    else
      check(distance(c0, best0) <= 1, $sformatf("c0 ends at %0d, the optimum is %0d", c0, best0));
    if (target90 < 0.0 || target90 > 63.0)
      check(c90 == end90, $sformatf("c90 ends at %0d, not saturated at %0d", c90, end90));
    else
      check(distance(c90, best90) <= 1, $sformatf("c90 ends at %0d, the optimum is %0d", c90, best90));
    stop_search();
    check_known();
    end_case();
  endtask

  // The sequencing cases run without noise, so that every search of the
  // same die sees the same powers and ends on the same codes.
  int reference0[2], reference90[2];

  task quiet_die(input string params);
    model.load_params(params);
    model.set_noise(0.0);
  endtask

  task case_reference(input string params, input bit hr5);
    int best0, best90;
    string name;
    name = "reference search without noise";
    if (hr5)
      name = {name, ", HR5 mode"};
    begin_case(name);
    quiet_die(params);
    optimum(harmonic(hr5), best0, best90);
    cal_hr5 = hr5;
    reset_logic();
    run_search();
    reference0[hr5] = c0;
    reference90[hr5] = c90;
    $display("# case %s: search %0d %0d, optimum %0d %0d", case_name, c0, c90, best0, best90);
    check_landing(best0, best90, hr5, 0);
    stop_search();
    cal_hr5 = 0;
    check_known();
    end_case();
  endtask

  // codes and done over a stretch of cycles
  task hold_steady(input int cycles, input logic [5:0] code0, input logic [5:0] code90, input logic level,
                   input string what);
    int wrong;
    wrong = 0;
    repeat (cycles) begin
      @(negedge clk_adc);
      if (c0 !== code0 || c90 !== code90 || done !== level)
        wrong++;
    end
    check(wrong == 0, $sformatf("%s: codes or done moved on %0d of %0d cycles", what, wrong, cycles));
  endtask

  task expect_fresh_start(input string what);
    int cycles;
    cycles = 0;
    while ((c0 !== 6'd32 || c90 !== 6'd32) && cycles < SYNC_CYCLES + 4) begin
      @(negedge clk_adc);
      cycles++;
    end
    check(c0 === 6'd32 && c90 === 6'd32, $sformatf("%s: codes %0d %0d, not 32 32 after the rise", what, c0, c90));
  endtask

  task case_held(input string params);
    begin_case("cal_en high through reset release");
    quiet_die(params);
    @(negedge clk_adc);
    rst_n = 0;
    cal_en = 1;
    repeat (4) @(negedge clk_adc);
    rst_n = 1;
    monitor.start();
    wait_done();
    check(done === 1'b1, "no search started at reset release");
    check(c0 == reference0[0] && c90 == reference90[0],
          $sformatf("ends at %0d %0d, the reference search at %0d %0d", c0, c90, reference0[0], reference90[0]));
    hold_steady(HOLD_CYCLES, c0, c90, 1'b1, "done held with cal_en high");
    stop_search();
    check(done === 1'b0, "done did not clear when cal_en fell");
    check_known();
    end_case();
  endtask

  // cal_en falls mid-window after a number of finished measurements
  task case_abort(input string params, input int after);
    int best0, best90, cycles;
    string unit;
    unit = "measurements";
    if (after == 1)
      unit = "measurement";
    begin_case($sformatf("cal_en falls after %0d %s, then rises again", after, unit));
    quiet_die(params);
    reset_logic();
    start_search();
    cycles = 0;
    while (!(monitor.measurements() >= after && monitor.held() >= 100) && done !== 1'b1 && cycles < SEARCH_CYCLES) begin
      @(negedge clk_adc);
      cycles++;
    end
    check(done !== 1'b1, "the search ended before the abort point");
    cal_en = 0;
    repeat (SYNC_CYCLES + 2) @(negedge clk_adc);
    monitor.stop();
    best_measured(best0, best90);
    $display("# case %s: %0d measurements, codes %0d %0d, best measured %0d %0d", case_name,
             monitor.measurements(), c0, c90, best0, best90);
    check(done === 1'b0, "done high after the fall");
    check(c0 == best0 && c90 == best90,
          $sformatf("codes %0d %0d after the fall, the best measured are %0d %0d", c0, c90, best0, best90));
    hold_steady(HOLD_CYCLES, best0, best90, 1'b0, "after the fall");

    start_search();
    expect_fresh_start("second search");
    wait_done();
    check(done === 1'b1, "the search after the abort did not finish");
    check(c0 == reference0[0] && c90 == reference90[0],
          $sformatf("the search after the abort ends at %0d %0d, the reference at %0d %0d", c0, c90, reference0[0],
                    reference90[0]));
    stop_search();
    check_known();
    end_case();
  endtask

  // a short fall of cal_en mid-search aborts it, and the rise starts afresh
  task case_glitch(input string params, input int width);
    int cycles;
    begin_case($sformatf("cal_en low for %0d cycles mid-search", width));
    quiet_die(params);
    reset_logic();
    start_search();
    cycles = 0;
    while (monitor.measurements() < 8 && done !== 1'b1 && cycles < SEARCH_CYCLES) begin
      @(negedge clk_adc);
      cycles++;
    end
    repeat (50) @(negedge clk_adc);
    cal_en = 0;
    repeat (width) @(negedge clk_adc);
    start_search();
    expect_fresh_start("search after the glitch");
    check(done === 1'b0, "done high after the glitch");
    wait_done();
    $display("# case %s: search %0d %0d after %0d measurements", case_name, c0, c90, monitor.at_done);
    check(done === 1'b1, "the search after the glitch did not finish");
    check(c0 == reference0[0] && c90 == reference90[0],
          $sformatf("the search after the glitch ends at %0d %0d, the reference at %0d %0d", c0, c90, reference0[0],
                    reference90[0]));
    stop_search();
    check_known();
    end_case();
  endtask

  task case_pulse(input string params, input int width);
    begin_case($sformatf("cal_en pulsed for %0d cycles after a finished search", width));
    quiet_die(params);
    reset_logic();
    run_search();
    stop_search();
    cal_en = 1;
    repeat (width) @(negedge clk_adc);
    cal_en = 0;
    repeat (SYNC_CYCLES + 2) @(negedge clk_adc);
    $display("# case %s: codes %0d %0d after the pulse", case_name, c0, c90);
    check(done === 1'b0, "done high after the pulse");
    check(c0 == 32 && c90 == 32,
          $sformatf("codes %0d %0d after the pulse, a fresh search has measured nothing beyond 32 32", c0, c90));
    hold_steady(HOLD_CYCLES, 6'd32, 6'd32, 1'b0, "after the pulse");
    check_known();
    end_case();
  endtask

  task case_two_searches(input string params);
    int cycles, first0, first90;
    realtime started;
    begin_case("two searches without a reset");
    quiet_die(params);
    reset_logic();
    run_search();
    first0 = c0;
    first90 = c90;
    cal_en = 0;
    cycles = 0;
    while (done !== 1'b0 && cycles < SYNC_CYCLES + 2) begin
      @(negedge clk_adc);
      cycles++;
    end
    check(done === 1'b0, "done did not clear when cal_en fell");
    hold_steady(HOLD_CYCLES, first0, first90, 1'b0, "between the searches");

    started = $realtime;
    start_search();
    expect_fresh_start("second search");
    check(done === 1'b0, "done high at the start of the second search");
    wait_done();
    check(done_rose > started + (64 + 256) * CLOCK_NS, "done did not rise at the end of the second search");
    $display("# case %s: first %0d %0d, second %0d %0d after %0d measurements", case_name, first0, first90, c0, c90,
             monitor.at_done);
    check(done === 1'b1, "the second search did not finish");
    check(c0 == first0 && c90 == first90,
          $sformatf("the second search ends at %0d %0d, the first at %0d %0d", c0, c90, first0, first90));
    stop_search();
    check_known();
    end_case();
  endtask

  task case_reset(input string params, input bit hr5);
    int cycles, wrong;
    string name;
    name = "reset mid-search and after done";
    if (hr5)
      name = {name, ", HR5 mode"};
    begin_case(name);
    quiet_die(params);
    cal_hr5 = hr5;
    reset_logic();
    start_search();
    cycles = 0;
    while (monitor.measurements() < 6 && cycles < SEARCH_CYCLES) begin
      @(negedge clk_adc);
      cycles++;
    end

    // asserted between clock edges, since the reset is asynchronous
    #5 rst_n = 0;
    #1;
    check(c0 === 6'd32 && c90 === 6'd32 && done === 1'b0 && tone_hr5 === 1'b0,
          $sformatf("codes %b %b, done %b, tone_hr5 %b right after the reset", c0, c90, done, tone_hr5));
    wrong = 0;
    repeat (10) begin
      @(negedge clk_adc);
      if (c0 !== 6'd32 || c90 !== 6'd32 || done !== 1'b0 || tone_hr5 !== 1'b0)
        wrong++;
    end
    check(wrong == 0, $sformatf("codes, done or tone_hr5 off reset on %0d of 10 cycles", wrong));
    rst_n = 1;
    monitor.start();
    wait_done();
    check(done === 1'b1, "no search after the reset with cal_en high");
    check(tone_hr5 === hr5, $sformatf("tone_hr5 %b at done in the %s mode", tone_hr5, mode_name(hr5)));
    check(c0 == reference0[hr5] && c90 == reference90[hr5],
          $sformatf("the search after the reset ends at %0d %0d, the reference at %0d %0d", c0, c90, reference0[hr5],
                    reference90[hr5]));

    #5 rst_n = 0;
    #1;
    check(c0 === 6'd32 && c90 === 6'd32 && done === 1'b0 && tone_hr5 === 1'b0,
          $sformatf("codes %b %b, done %b, tone_hr5 %b right after a reset with done high", c0, c90, done, tone_hr5));
    cal_en = 0;
    repeat (4) @(negedge clk_adc);
    rst_n = 1;
    hold_steady(HOLD_CYCLES, 6'd32, 6'd32, 1'b0, "idle after the reset");
    cal_hr5 = 0;
    check_known();
    end_case();
  endtask

  // The same die is searched in one mode and then in the other, without a
  // reset, and each search must land on the optimum of its own harmonic.
  task case_both_modes(input string params, input int seed, input bit first);
    int best0[2], best90[2];
    bit hr5;
    begin_case($sformatf("%s search, then %s search on the same die", mode_name(first), mode_name(!first)));
    model.load_params(params);
    model.set_seed(seed);
    optimum(3, best0[0], best90[0]);
    optimum(5, best0[1], best90[1]);
    check(distance(best0[0], best0[1]) > 2 || distance(best90[0], best90[1]) > 2,
          $sformatf("the HR3 optimum %0d %0d and the HR5 optimum %0d %0d lie too close to tell the modes apart",
                    best0[0], best90[0], best0[1], best90[1]));
    reset_logic();
    for (int i = 0; i < 2; i++) begin
      hr5 = i == 0 ? first : !first;
      cal_hr5 = hr5;
      repeat (SYNC_CYCLES) @(negedge clk_adc);
      run_search();
      $display("# case %s: %s optimum %0d %0d at %.1f dBc, search %0d %0d at %.1f dBc after %0d measurements",
               case_name, mode_name(hr5), best0[hr5], best90[hr5], model.hr_db(harmonic(hr5), best0[hr5], best90[hr5]),
               c0, c90, model.hr_db(harmonic(hr5), c0, c90), monitor.at_done);
      check(tone_hr5 === hr5, $sformatf("tone_hr5 %b at done in the %s mode", tone_hr5, mode_name(hr5)));
      check(distance(c0, best0[hr5]) <= 1 && distance(c90, best90[hr5]) <= 1,
            $sformatf("the %s search ends at %0d %0d, its optimum is %0d %0d", mode_name(hr5), c0, c90, best0[hr5],
                      best90[hr5]));
      stop_search();
    end
    cal_hr5 = 0;
    check_known();
    end_case();
  endtask

  // cal_hr5 changes mid-window after a number of finished measurements, and
  // the search must still end on the codes that its own mode gives
  task case_mode_change(input string params, input bit hr5, input int after);
    int cycles;
    begin_case($sformatf("cal_hr5 %s after %0d measurements of an %s search", hr5 ? "falls" : "rises", after,
                         mode_name(hr5)));
    check(reference0[0] != reference0[1] || reference90[0] != reference90[1],
          "the HR3 and HR5 references coincide, so the codes cannot show a change of harmonic");
    quiet_die(params);
    cal_hr5 = hr5;
    reset_logic();
    start_search();
    cycles = 0;
    while (!(monitor.measurements() >= after && monitor.held() >= 100) && done !== 1'b1
           && cycles < SEARCH_CYCLES) begin
      @(negedge clk_adc);
      cycles++;
    end
    check(done !== 1'b1, "the search ended before the mode changed");
    cal_hr5 = !hr5;
    wait_done();
    $display("# case %s: search %0d %0d after %0d measurements, the %s reference %0d %0d", case_name, c0, c90,
             monitor.at_done, mode_name(hr5), reference0[hr5], reference90[hr5]);
    check(done === 1'b1, "the search did not finish");
    check(tone_hr5 === hr5, $sformatf("tone_hr5 %b at done, the search started in the %s mode", tone_hr5,
                                      mode_name(hr5)));
    check(c0 == reference0[hr5] && c90 == reference90[hr5],
          $sformatf("the search ends at %0d %0d, the %s reference at %0d %0d", c0, c90, mode_name(hr5),
                    reference0[hr5], reference90[hr5]));
    hold_steady(HOLD_CYCLES, c0, c90, 1'b1, "done held after the mode change");
    stop_search();
    check(tone_hr5 === hr5, $sformatf("tone_hr5 %b after cal_en fell, before the next start", tone_hr5));
    hold_steady(HOLD_CYCLES, c0, c90, 1'b0, "idle before the next start");

    start_search();
    expect_fresh_start("search in the new mode");
    wait_done();
    $display("# case %s: next search %0d %0d after %0d measurements, the %s reference %0d %0d", case_name, c0, c90,
             monitor.at_done, mode_name(!hr5), reference0[!hr5], reference90[!hr5]);
    check(done === 1'b1, "the search in the new mode did not finish");
    check(tone_hr5 === !hr5, $sformatf("tone_hr5 %b at done of the search in the %s mode", tone_hr5,
                                       mode_name(!hr5)));
    check(c0 == reference0[!hr5] && c90 == reference90[!hr5],
          $sformatf("the search in the new mode ends at %0d %0d, the %s reference at %0d %0d", c0, c90,
                    mode_name(!hr5), reference0[!hr5], reference90[!hr5]));
    stop_search();
    cal_hr5 = 0;
    check_known();
    end_case();
  endtask

  // corner files

  string files[$];

  task read_list(input string path);
    int fd;
    string line, name;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "%s: cannot open the list of parameter files", path);
    while ($fgets(line, fd))
      if ($sscanf(line, "%s", name) == 1)
        files.push_back(name);
    $fclose(fd);
  endtask

  initial begin
    string list, base;
    if (!$value$plusargs("list=%s", list))
      $fatal(1, "cal_bench: +list=FILE is required");
    read_list(list);
    if ($test$plusargs("stand_in"))
      $display("# no corner parameter files yet, so the ideal set stands in for them");
    if (files.size() == 0) begin
      failures++;
      failed_cases.push_back("no parameter files");
      $display("# FAIL no parameter files in %s", list);
    end else begin
      base = files[0];

      // each corner's nominal die
      foreach (files[i])
        case_optimum($sformatf("nominal %s", files[i]), files[i], SEED + i, -1000.0, -1000.0, 0.0, 1.0, 0.0, 0);

      // lowest gain, nulls between codes (R1)
      for (int seed = 0; seed < 3; seed++) begin
        case_optimum($sformatf("14 dB, null half a code off on both axes, seed %0d", seed), base, SEED + 10 + seed,
                     39.5, 21.5, LOWEST_GAIN_DB, 1.0, R1_OFFSET_V, 0);
        case_optimum($sformatf("14 dB, null at 27.3 44.6, seed %0d", seed), base, SEED + 20 + seed,
                     27.3, 44.6, LOWEST_GAIN_DB, 1.0, R1_OFFSET_V, 0);
        case_optimum($sformatf("14 dB, steps x2.4 for an optimum near 60 dBc, seed %0d", seed), base,
                     SEED + 30 + seed, 35.5, 28.5, LOWEST_GAIN_DB, 2.4, R1_OFFSET_V, 0);
      end

      // nulls beyond the trim range
      case_saturation("null below code 0 of c0", base, -6.0, 37.0);
      case_saturation("null above code 63 of c0", base, 70.0, 27.0);
      case_saturation("null below code 0 of c90", base, 26.0, -6.0);
      case_saturation("null above code 63 of c90", base, 38.0, 70.0);

      // HR5 mode on each corner's nominal die, and at the lowest gain
      foreach (files[i])
        case_optimum($sformatf("HR5 mode, nominal %s", files[i]), files[i], SEED + 40 + i, -1000.0, -1000.0, 0.0,
                     1.0, 0.0, 1);
      for (int seed = 0; seed < 3; seed++)
        case_optimum($sformatf("HR5 mode, 14 dB, seed %0d", seed), base, SEED + 50 + seed, -1000.0, -1000.0,
                     LOWEST_GAIN_DB, 1.0, R1_OFFSET_V, 1);

      // both modes on one die, in both orders
      case_both_modes(base, SEED + 60, 0);
      case_both_modes(base, SEED + 61, 1);

      // enable sequences and reset (R8, R10)
      case_reference(base, 0);
      case_reference(base, 1);
      case_held(base);
      case_abort(base, 1);
      case_abort(base, 5);
      case_abort(base, 12);
      case_glitch(base, 3);
      case_pulse(base, 3);
      case_two_searches(base);
      case_reset(base, 0);

      // mode changes mid-search and reset in the HR5 mode (R23)
      case_mode_change(base, 0, 5);
      case_mode_change(base, 1, 5);
      case_reset(base, 1);
    end

    $display("# %0d cases, %0d failed", cases, failed_cases.size());
    foreach (failed_cases[i])
      $display("# failed case: %s", failed_cases[i]);
    $display("failures = %0d", failures);
    $display("cal_bench end");
    $finish;
  end

endmodule
