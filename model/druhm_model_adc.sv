// Bench ADC: AC coupling, anti-alias filter and 14-bit quantiser, in steady state
module druhm_model_adc
  import druhm_model_complex::*;
(
  input  logic               clk_adc,
  input  logic               valid,
  input  complex_t           tone,
  input  real                offset_v,
  input  real                noise_v,
  output logic signed [13:0] adc
);

  localparam real IF_HZ = 5.0e6;
  localparam int  PHASES = 256;
  localparam int  IF_CYCLES = 31;
  localparam real COUPLING_HZ = 20.0e3;
  localparam real ANTI_ALIAS_HZ = 10.0e6;
  localparam real LSB = 2.0 / 16384.0;
  localparam int  CODE_MIN = -8192;
  localparam int  CODE_MAX = 8191;
  localparam int  NOISE_SCALE = 1000000;

  complex_t filter;
  real rotation_re[0:PHASES-1];
  real rotation_im[0:PHASES-1];
  real filtered_re, filtered_im;
  int  phase = 0;
  int  seed = 1;

  // first-order high-pass
  function complex_t coupling(real frequency);
    complex_t s;
    s = cx(0.0, frequency / COUPLING_HZ);
    return cdiv(s, cadd(cx(1.0, 0.0), s));
  endfunction

  // 4th-order Butterworth low-pass as two biquads
  function complex_t anti_alias(real frequency);
    complex_t s, s2, first, second;
    s = cx(0.0, frequency / ANTI_ALIAS_HZ);
    s2 = cmul(s, s);
    first = cadd(cadd(s2, cscale(s, 2.0 * $cos(3.0 * PI / 8.0))), cx(1.0, 0.0));
    second = cadd(cadd(s2, cscale(s, 2.0 * $cos(PI / 8.0))), cx(1.0, 0.0));
    return cdiv(cx(1.0, 0.0), cmul(first, second));
  endfunction

  // the cast to int rounds to the nearest code
  function int quantise(real volts);
    real code;
    code = volts / LSB;
    if (code < CODE_MIN)
      return CODE_MIN;
    if (code > CODE_MAX)
      return CODE_MAX;
    return int'(code);
  endfunction

  // The 256 samples of a window fall on 256 distinct phases of the IF, so
  // the noiseless power of any window is this sum, wherever it starts.
  function real window_power(complex_t phasor);
    complex_t at_adc;
    real total;
    int code;
    at_adc = cmul(phasor, filter);
    total = 0.0;
    for (int n = 0; n < PHASES; n++) begin
      code = quantise(re(at_adc) * rotation_re[n] - im(at_adc) * rotation_im[n] + offset_v);
      total += real'(code) * real'(code);
    end
    return total;
  endfunction

  task set_seed(input int value);
    seed = value;
  endtask

  initial begin
    complex_t rotation;
    filter = cmul(coupling(IF_HZ), anti_alias(IF_HZ));
    for (int n = 0; n < PHASES; n++) begin
      rotation = cexpj(2.0 * PI * IF_CYCLES * n / PHASES);
      rotation_re[n] = re(rotation);
      rotation_im[n] = im(rotation);
    end
  end

  // The filters act on the phasor once, when the codes change it.
  always @(tone) begin
    complex_t at_adc;
    at_adc = cmul(tone, filter);
    filtered_re = re(at_adc);
    filtered_im = im(at_adc);
  end

  always @(posedge clk_adc) begin
    real volts;
    if (valid) begin
      volts = filtered_re * rotation_re[phase] - filtered_im * rotation_im[phase] + offset_v
              + noise_v * $dist_normal(seed, 0, NOISE_SCALE) / NOISE_SCALE;
      adc <= 14'(quantise(volts));
    end else
      adc <= 'x;
    phase = (phase + 1) % PHASES;
  end

endmodule
