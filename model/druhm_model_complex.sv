// Complex arithmetic for the model, a value packed as {re, im} in IEEE doubles
package druhm_model_complex;

  // Icarus has no unpacked structs and no arrays of class handles, so a
  // complex value travels as a 128-bit vector and can be kept in arrays.
  typedef bit [127:0] complex_t;

  localparam real PI = 3.14159265358979323846;

  function complex_t cx(real re, real im);
    return {$realtobits(re), $realtobits(im)};
  endfunction

  function real re(complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function real im(complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction

  function complex_t cadd(complex_t a, complex_t b);
    return cx(re(a) + re(b), im(a) + im(b));
  endfunction

  function complex_t csub(complex_t a, complex_t b);
    return cx(re(a) - re(b), im(a) - im(b));
  endfunction

  function complex_t cmul(complex_t a, complex_t b);
    return cx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction

  function complex_t cdiv(complex_t a, complex_t b);
    real norm;
    norm = re(b) * re(b) + im(b) * im(b);
    return cx((re(a) * re(b) + im(a) * im(b)) / norm, (im(a) * re(b) - re(a) * im(b)) / norm);
  endfunction

  function complex_t cscale(complex_t z, real factor);
    return cx(factor * re(z), factor * im(z));
  endfunction

  function complex_t cconj(complex_t z);
    return cx(re(z), -im(z));
  endfunction

  function real cabs(complex_t z);
    return $sqrt(re(z) * re(z) + im(z) * im(z));
  endfunction

  function real carg(complex_t z);
    return $atan2(im(z), re(z));
  endfunction

  // e^(j phase)
  function complex_t cexpj(real phase);
    return cx($cos(phase), $sin(phase));
  endfunction

  function real db20(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

endpackage
