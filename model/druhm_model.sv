// Behavioural model of the DRUHM I channel, with the bench ADC on its output.
// Each path's current for a tone at K fLO + IF is commuted by its quad's
// switching function into the IF and into the even harmonics of the shared
// virtual ground. Each quad samples that voltage onto its path node's
// capacitance at every commutation and returns the charge to the IF, and the
// node's conductance returns the IF voltage. The TIA's transimpedance turns
// the sum into V_IF[K].
module druhm_model
  import druhm_model_complex::*;
(
  input  logic               clk_adc,
  input  logic        [5:0]  c0,
  input  logic        [5:0]  c90,
  input  logic               tone_hr5,
  output logic signed [13:0] adc
);

  localparam int PATH_A = 0;
  localparam int PATH_B = 1;
  localparam int PATH_C = 2;
  localparam int BITS = 6;
  localparam int CODES = 64;
  localparam int CODE_NOMINAL = 32;
  // Harmonics of the virtual ground up to RETURN fLO; c_P[n] is used from
  // n = -RETURN - 5 up to RETURN - 1.
  localparam int RETURN = 40;
  localparam int SPAN = RETURN + 5;
  localparam real IF_HZ = 5.0e6;

  // from the parameter file
  real      flo;
  complex_t gain[0:2][1:5];
  complex_t bit_step[0:2][0:BITS-1][1:5];
  real      lo_rise[0:7];
  real      lo_fall[0:7];
  complex_t y_out[0:2][-3:3];
  complex_t z_x[-RETURN:RETURN];
  real      node_g[0:2];
  real      node_c[0:2];
  complex_t zt;
  real      tone_v;
  real      offset_v;
  real      noise_v;

  // knobs, reset by every load
  real      path_delay[0:2];
  complex_t path_factor[0:2][1:5];
  real      step_factor[0:2];
  real      zt_factor;

  // kept by update
  complex_t lo_coef[0:2][-SPAN:SPAN];
  complex_t code_gain[0:2][1:5][0:CODES-1];
  complex_t transfer[0:2][1:5];
  bit       loaded = 0;
  int       revision = 0;

  // equations

  // c_P[n], the Fourier coefficients of quad P's switching function
  function complex_t switching(int p, int n);
    real period, omega, rise_plus, fall_plus, rise_minus, fall_minus, width_plus, width_minus;
    period = 1.0 / flo;
    omega = 2.0 * PI * flo;
    rise_plus = lo_rise[p] + path_delay[p];
    fall_plus = lo_fall[p] + path_delay[p];
    rise_minus = lo_rise[p + 4] + path_delay[p];
    fall_minus = lo_fall[p + 4] + path_delay[p];
    // A pulse that wraps past T has T added to its fall, which only the
    // mean sees, since every other coefficient is periodic in T.
    if (n == 0) begin
      width_plus = fall_plus - rise_plus - period * $floor((fall_plus - rise_plus) / period);
      width_minus = fall_minus - rise_minus - period * $floor((fall_minus - rise_minus) / period);
      return cx((width_plus - width_minus) / period, 0.0);
    end
    return cmul(cx(0.0, -1.0 / (2.0 * PI * n)),
                cadd(csub(csub(cexpj(-n * omega * rise_plus), cexpj(-n * omega * fall_plus)),
                          cexpj(-n * omega * rise_minus)),
                     cexpj(-n * omega * fall_minus)));
  endfunction

  // Instants at which quad P commutates, to + and to -: each the midpoint of
  // one line's rise and the other's fall.
  function real commutation(int p, bit to_plus);
    real period, first, second, gap;
    period = 1.0 / flo;
    first = to_plus ? lo_rise[p] : lo_fall[p];
    second = to_plus ? lo_fall[p + 4] : lo_rise[p + 4];
    gap = second - first;
    gap = gap - period * $floor(gap / period + 0.5);
    return first + gap / 2.0 + path_delay[p];
  endfunction

  // IF current that v_x[m] returns through the path nodes, per volt. At each
  // commutation a node's voltage steps from -v_x to +v_x or back, and the
  // charge 2 C v_x flows through the switches that have just closed, into the
  // virtual ground with the same sign either way. The two commutations of a
  // period sample v_x[m] at their instants. The node's conductance and the
  // capacitance between commutations see v_x itself, which reaches the IF
  // from m = 0 only.
  function complex_t returned(int m);
    complex_t sum;
    real period, omega;
    period = 1.0 / flo;
    omega = 2.0 * PI * flo;
    sum = cx(0.0, 0.0);
    for (int p = 0; p < 3; p++) begin
      sum = cadd(sum, cscale(cadd(cexpj(m * omega * commutation(p, 1)), cexpj(m * omega * commutation(p, 0))),
                             2.0 * node_c[p] / period));
      if (m == 0)
        sum = cadd(sum, cx(node_g[p], 2.0 * PI * IF_HZ * node_c[p]));
    end
    return sum;
  endfunction

  // V_IF[K] for path currents I_P at K fLO + IF
  function complex_t if_voltage(int k, complex_t current_a, complex_t current_b, complex_t current_c);
    complex_t current[0:2];
    complex_t i_x, v_x, i_if;
    current[PATH_A] = current_a;
    current[PATH_B] = current_b;
    current[PATH_C] = current_c;

    // direct IF current
    i_if = cx(0.0, 0.0);
    for (int p = 0; p < 3; p++)
      i_if = cadd(i_if, cmul(lo_coef[p][-k], current[p]));

    // even harmonics on the shared virtual ground, returned to the IF
    for (int m = -RETURN; m <= RETURN; m += 2) begin
      i_x = cx(0.0, 0.0);
      for (int p = 0; p < 3; p++)
        i_x = cadd(i_x, cmul(lo_coef[p][m - k], current[p]));
      v_x = cmul(z_x[m], i_x);
      i_if = csub(i_if, cmul(returned(m), v_x));
    end

    return cmul(cscale(zt, zt_factor), i_if);
  endfunction

  function int code_bit(int code, int i);
    return (code >> i) & 1;
  endfunction

  // g_P(code) at K
  function complex_t path_gain(int p, int k, int code);
    complex_t g;
    g = gain[p][k];
    for (int i = 0; i < BITS; i++)
      g = cadd(g, cscale(bit_step[p][i][k], step_factor[p] * (code_bit(code, i) - code_bit(CODE_NOMINAL, i))));
    return cmul(path_factor[p][k], g);
  endfunction

  // Every code but 0 adds its lowest set bit's step to a smaller code, so
  // the table costs one addition a code.
  task fill_code_gain(input int p, input int k);
    complex_t step[0:BITS-1];
    for (int i = 0; i < BITS; i++)
      step[i] = cscale(cmul(path_factor[p][k], bit_step[p][i][k]), step_factor[p]);
    code_gain[p][k][0] = path_gain(p, k, 0);
    for (int code = 1; code < CODES; code++)
      for (int i = 0; i < BITS; i++)
        if (code_bit(code, i)) begin
          code_gain[p][k][code] = cadd(code_gain[p][k][code & ~(1 << i)], step[i]);
          break;
        end
  endtask

  // The channel is linear in the path currents, so each path's response is
  // kept per unit current and V_IF is their sum weighted by the path gains.
  task update();
    complex_t back[-RETURN:RETURN];
    complex_t i_if;

    for (int p = 0; p < 3; p++)
      for (int n = -SPAN; n <= SPAN; n++)
        lo_coef[p][n] = switching(p, n);
    for (int k = 1; k <= 5; k += 2) begin
      fill_code_gain(PATH_A, k);
      fill_code_gain(PATH_C, k);
      code_gain[PATH_B][k][CODE_NOMINAL] = path_gain(PATH_B, k, CODE_NOMINAL);
    end

    // The current that v_x[m] returns to the IF does not depend on the tone,
    // so if_voltage's sums are taken in the other order here to save time.
    for (int m = -RETURN; m <= RETURN; m += 2)
      back[m] = cmul(returned(m), z_x[m]);
    for (int k = 1; k <= 5; k += 2)
      for (int p = 0; p < 3; p++) begin
        i_if = lo_coef[p][-k];
        for (int m = -RETURN; m <= RETURN; m += 2)
          i_if = csub(i_if, cmul(back[m], lo_coef[p][m - k]));
        transfer[p][k] = cmul(cscale(zt, zt_factor), i_if);
      end
    revision++;
  endtask

  // results

  // one path's share of V_IF[K], with path B at its fixed gain
  function complex_t path_response(int p, int k, int code);
    return cmul(transfer[p][k], code_gain[p][k][p == PATH_B ? CODE_NOMINAL : code]);
  endfunction

  function complex_t v_if(int k, int code0, int code90);
    return cadd(cadd(path_response(PATH_A, k, code0), path_response(PATH_B, k, CODE_NOMINAL)),
                path_response(PATH_C, k, code90));
  endfunction

  // the same from the equations at once, to check the kept responses
  function complex_t v_if_direct(int k, int code0, int code90);
    return if_voltage(k, code_gain[PATH_A][k][code0], code_gain[PATH_B][k][CODE_NOMINAL],
                      code_gain[PATH_C][k][code90]);
  endfunction

  function real hr_db(int k, int code0, int code90);
    return db20(cabs(v_if(1, code0, code90)) / cabs(v_if(k, code0, code90)));
  endfunction

  function real gain_db(int code0, int code90);
    return db20(cabs(v_if(1, code0, code90)));
  endfunction

  // The calibration tone sits at 3 fLO + IF, or at 5 fLO + IF while the
  // logic's tone_hr5 is high.
  function int tone_harmonic(logic hr5);
    return hr5 ? 5 : 3;
  endfunction

  // noiseless sum of squared ADC codes over one measurement window
  function real window_power(int code0, int code90);
    return adc_bench.window_power(cscale(v_if(tone_harmonic(tone_hr5), code0, code90), tone_v));
  endfunction

  // knobs, applied after loading

  task set_seed(input int seed);
    adc_bench.set_seed(seed);
  endtask

  // a lag of both lines of path P, in degrees of LO phase
  task shift_path(input int p, input real degrees);
    path_delay[p] = degrees / 360.0 / flo;
    update();
  endtask

  task scale_path(input int p, input real factor_re, input real factor_im);
    for (int k = 1; k <= 5; k += 2)
      path_factor[p][k] = cx(factor_re, factor_im);
    update();
  endtask

  task scale_harmonic(input int p, input int k, input real factor_re, input real factor_im);
    path_factor[p][k] = cx(factor_re, factor_im);
    update();
  endtask

  // every trim step of path P, at every harmonic
  task scale_steps(input int p, input real factor);
    step_factor[p] = factor;
    update();
  endtask

  task scale_zt(input real factor);
    zt_factor = factor;
    update();
  endtask

  task set_offset(input real volts);
    offset_v = volts;
  endtask

  task set_noise(input real volts);
    noise_v = volts;
  endtask

  // parameter file

  function string path_name(int p);
    return p == PATH_A ? "a" : p == PATH_B ? "b" : "c";
  endfunction

  function void declare_all();
    params.forget();
    params.declare("flo");
    for (int p = 0; p < 3; p++)
      for (int k = 1; k <= 5; k += 2)
        params.declare_complex($sformatf("g_%s_h%0d", path_name(p), k));
    for (int p = 0; p < 3; p += 2)
      for (int i = 0; i < BITS; i++)
        for (int k = 1; k <= 5; k += 2)
          params.declare_complex($sformatf("s_%s_b%0d_h%0d", path_name(p), i, k));
    for (int line = 0; line < 8; line++) begin
      params.declare($sformatf("lo%0d_rise", line));
      params.declare($sformatf("lo%0d_fall", line));
    end
    for (int p = 0; p < 3; p++)
      for (int q = 1; q <= 3; q += 2) begin
        params.declare_complex($sformatf("y_%s_h%0d_p", path_name(p), q));
        params.declare_complex($sformatf("y_%s_h%0d_m", path_name(p), q));
      end
    params.declare_complex("zx_h0");
    params.declare_complex("zx_h2_p");
    params.declare_complex("zx_h2_m");
    params.declare_complex("zx_h4_p");
    params.declare_complex("zx_h4_m");
    params.declare_complex("zt");
    params.declare("tone_v");
    params.declare("offset_v");
    params.declare("noise_v");
  endfunction

  task load_params(input string path);
    declare_all();
    params.read(path);

    flo = params.value("flo");
    if (!(flo > 0.0))
      $fatal(1, "%s: flo must be positive", path);
    for (int p = 0; p < 3; p++)
      for (int k = 1; k <= 5; k += 2) begin
        gain[p][k] = params.value_complex($sformatf("g_%s_h%0d", path_name(p), k));
        for (int i = 0; i < BITS; i++)
          bit_step[p][i][k] = p == PATH_B ? cx(0.0, 0.0)
                                          : params.value_complex($sformatf("s_%s_b%0d_h%0d", path_name(p), i, k));
      end
    for (int line = 0; line < 8; line++) begin
      lo_rise[line] = params.edge_time(path, $sformatf("lo%0d_rise", line), flo);
      lo_fall[line] = params.edge_time(path, $sformatf("lo%0d_fall", line), flo);
    end
    if (lo_rise[0] != 0.0)
      $fatal(1, "%s: lo0_rise must be 0, the reference of every edge", path);

    // Negative harmonics see the conjugate of the admittance at the image.
    for (int p = 0; p < 3; p++)
      for (int q = 1; q <= 3; q += 2) begin
        y_out[p][q] = params.value_complex($sformatf("y_%s_h%0d_p", path_name(p), q));
        y_out[p][-q] = cconj(params.value_complex($sformatf("y_%s_h%0d_m", path_name(p), q)));
      end
    z_x[0] = params.value_complex("zx_h0");
    z_x[2] = params.value_complex("zx_h2_p");
    z_x[-2] = cconj(params.value_complex("zx_h2_m"));
    z_x[4] = params.value_complex("zx_h4_p");
    z_x[-4] = cconj(params.value_complex("zx_h4_m"));
    extend_z_x(path);
    node_admittance(path);
    zt = params.value_complex("zt");
    tone_v = params.value("tone_v");
    offset_v = params.value("offset_v");
    noise_v = params.value("noise_v");
    if (noise_v < 0.0)
      $fatal(1, "%s: noise_v must not be negative", path);

    for (int p = 0; p < 3; p++) begin
      path_delay[p] = 0.0;
      for (int k = 1; k <= 5; k += 2)
        path_factor[p][k] = cx(1.0, 0.0);
      step_factor[p] = 1.0;
    end
    zt_factor = 1.0;
    loaded = 1;
    update();
  endtask

  // Above 4 fLO the virtual ground keeps the resistance it has at
  // 4 fLO + IF, and its reactance falls as a capacitance's.
  task extend_z_x(input string path);
    real reference;
    if (im(z_x[4]) > 0.0)
      $fatal(1, "%s: zx_h4_p must not be inductive", path);
    reference = 4.0 * flo + IF_HZ;
    for (int m = 6; m <= RETURN; m += 2) begin
      z_x[m] = cx(re(z_x[4]), im(z_x[4]) * reference / (m * flo + IF_HZ));
      z_x[-m] = cconj(cx(re(z_x[4]), im(z_x[4]) * reference / (m * flo - IF_HZ)));
    end
  endtask

  // Each path node as a conductance and a capacitance, fitted to its
  // admittance at fLO +- IF and 3 fLO +- IF: the conductance as the mean
  // real part, the capacitance by least squares through the origin.
  task node_admittance(input string path);
    real omega, weight, moment;
    for (int p = 0; p < 3; p++) begin
      node_g[p] = 0.0;
      weight = 0.0;
      moment = 0.0;
      for (int q = -3; q <= 3; q += 2) begin
        omega = 2.0 * PI * (q * flo + IF_HZ);
        node_g[p] += re(y_out[p][q]) / 4.0;
        weight += omega * omega;
        moment += omega * im(y_out[p][q]);
      end
      node_c[p] = moment / weight;
      if (node_c[p] < 0.0)
        $fatal(1, "%s: the output admittance of path %s is inductive", path, path_name(p));
    end
  endtask

  // The benches read their own files with the same checks.
  function string strip_comment(string line);
    return params.strip_comment(line);
  endfunction

  function bit is_number(string text);
    return params.is_number(text);
  endfunction

  druhm_model_params params ();

  // calibration tone at the ADC
  complex_t tone;
  logic     tone_valid = 0;

  // Icarus 13 reads $isunknown of a concatenation as true, so each input is tested alone.
  always @(c0, c90, tone_hr5, revision)
    if (!loaded || $isunknown(c0) || $isunknown(c90) || $isunknown(tone_hr5))
      tone_valid = 0;
    else begin
      tone = cscale(v_if(tone_harmonic(tone_hr5), c0, c90), tone_v);
      tone_valid = 1;
    end

  druhm_model_adc adc_bench (
    .clk_adc  (clk_adc),
    .valid    (tone_valid),
    .tone     (tone),
    .offset_v (offset_v),
    .noise_v  (noise_v),
    .adc      (adc)
  );

endmodule
