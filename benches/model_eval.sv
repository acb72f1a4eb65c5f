// V_IF at K = 1, 3 and 5 for each code pair of a list, per volt of source EMF
module model_eval;
  import druhm_model_complex::*;

  logic               clk_adc = 0;
  logic        [5:0]  c0 = 6'd32;
  logic        [5:0]  c90 = 6'd32;
  logic signed [13:0] adc;

  druhm_model model (.clk_adc, .c0, .c90, .tone_hr5(1'b0), .adc);

  initial begin
    string params, codes, line, first, second, extra;
    int fd, fields, code0, code90, number;
    complex_t h1, h3, h5;

    if (!$value$plusargs("params=%s", params))
      $fatal(1, "model_eval: +params=FILE is required");
    if (!$value$plusargs("codes=%s", codes))
      $fatal(1, "model_eval: +codes=FILE is required");
    model.load_params(params);

    fd = $fopen(codes, "r");
    if (fd == 0)
      $fatal(1, "%s: cannot open the code list", codes);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      fields = $sscanf(model.strip_comment(line), "%s %s %s", first, second, extra);
      if (fields <= 0)
        continue;
      if (fields != 2 || !model.is_number(first) || !model.is_number(second))
        $fatal(1, "%s:%0d: expected two codes", codes, number);
      code0 = first.atoi();
      code90 = second.atoi();
      if (code0 < 0 || code0 > 63 || code90 < 0 || code90 > 63 || first.atoreal() != code0 || second.atoreal() != code90)
        $fatal(1, "%s:%0d: codes must be whole numbers from 0 to 63", codes, number);
      h1 = model.v_if(1, code0, code90);
      h3 = model.v_if(3, code0, code90);
      h5 = model.v_if(5, code0, code90);
      $display("eval %0d %0d %.12e %.12e %.12e %.12e %.12e %.12e", code0, code90,
               re(h1), im(h1), re(h3), im(h3), re(h5), im(h5));
    end
    $fclose(fd);
    $display("model_eval end");
    $finish;
  end
endmodule
