// Reader of the model's parameter files, one name and one value a line
module druhm_model_params
  import druhm_model_complex::*;
();

  string names[$];
  real   values[$];
  int    counts[$];

  // declared names

  function void forget();
    names.delete();
    values.delete();
    counts.delete();
  endfunction

  function void declare(string name);
    names.push_back(name);
    values.push_back(0.0);
    counts.push_back(0);
  endfunction

  function void declare_complex(string name);
    declare({name, "_re"});
    declare({name, "_im"});
  endfunction

  // The search starts after the last name found, since files and readers
  // mostly follow the order of declaration.
  int hint = 0;

  function int find(string name);
    int i;
    for (int tried = 0; tried < names.size(); tried++) begin
      i = (hint + tried) % names.size();
      if (names[i] == name) begin
        hint = i + 1;
        return i;
      end
    end
    return -1;
  endfunction

  function real value(string name);
    return values[find(name)];
  endfunction

  function complex_t value_complex(string name);
    return cx(value({name, "_re"}), value({name, "_im"}));
  endfunction

  // text of a line

  function string strip_comment(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#")
        return line.substr(0, i - 1);
    return line;
  endfunction

  function bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // atoreal alone would read "1.5x" as 1.5 and "abc" as 0, so a value must
  // be a plain decimal number with an optional exponent.
  function bit is_number(string text);
    int i, digits, exponent_digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      exponent_digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0)
        return 0;
    end
    return i == text.len();
  endfunction

  // file

  // A file must give every declared name once, and no other name.
  task read(input string path);
    int fd, fields, index, number;
    string line, name, text, extra;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "%s: cannot open the parameter file", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      fields = $sscanf(strip_comment(line), "%s %s %s", name, text, extra);
      if (fields <= 0)
        continue;
      if (fields != 2)
        $fatal(1, "%s:%0d: expected a name and a value", path, number);
      index = find(name);
      if (index < 0)
        $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
      if (counts[index] != 0)
        $fatal(1, "%s:%0d: %s is given twice", path, number, name);
      if (!is_number(text))
        $fatal(1, "%s:%0d: %s is not a number (%s)", path, number, name, text);
      values[index] = text.atoreal();
      counts[index] = 1;
    end
    $fclose(fd);
    foreach (names[i])
      if (counts[i] == 0)
        $fatal(1, "%s: %s is missing", path, names[i]);
  endtask

  // An edge printed with a dozen digits can round up to exactly 1/flo,
  // which is taken as 0.
  function real edge_time(string path, string name, real flo);
    real time_s;
    time_s = value(name);
    if (time_s < 0.0 || time_s > (1.0 + 1.0e-9) / flo)
      $fatal(1, "%s: %s must lie in [0, 1/flo)", path, name);
    return time_s >= 1.0 / flo ? 0.0 : time_s;
  endfunction

endmodule
