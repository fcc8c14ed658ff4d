// ============================================================================
// model_params.sv   parameter file reader of the converter model
// ============================================================================

package model_params;

  typedef string words_t[$];
  typedef real   reals_t[$];

  // --------------------------------------------------------------------------
  // Parameters, SI units
  // --------------------------------------------------------------------------

  real         vref;
  real         vcm;
  logic [63:0] seed;
  reals_t      held_vin;
  reals_t      held_top;
  real         tau;
  real         slew;
  real         cap_bit [10];
  real         cap_dummy;
  reals_t      cap_top_volt;
  reals_t      cap_top_farad;
  real         comparator_offset;
  real         comparator_noise;
  real         sampled_noise;
  real         reference_noise;
  bit          loaded = 0;

  localparam string SCALARS [10] = '{
    "vref", "vcm", "seed", "tau", "slew", "cap_dummy",
    "comparator_offset", "comparator_noise", "sampled_noise", "reference_noise"
  };

  // --------------------------------------------------------------------------
  // Words and numbers
  // --------------------------------------------------------------------------

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  // Words of a line, up to a # comment
  function automatic words_t split(string line);
    words_t words;
    string  word;
    byte    character;
    word = "";
    for (int index = 0; index < line.len(); index++) begin
      character = line.getc(index);
      if (character == "#")
        break;
      if (is_space(character)) begin
        if (word.len() > 0)
          words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(character)};
      end
    end
    if (word.len() > 0)
      words.push_back(word);
    return words;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // A decimal number with an optional sign, fraction and exponent. nan, inf
  // and trailing letters are refused here, because atoreal would read a
  // prefix of them without a word.
  function automatic bit is_number(string word);
    int index;
    int digits;
    index  = 0;
    digits = 0;
    if (index < word.len() && (word.getc(index) == "+" || word.getc(index) == "-"))
      index++;
    while (index < word.len() && is_digit(word.getc(index))) begin
      index++;
      digits++;
    end
    if (index < word.len() && word.getc(index) == ".") begin
      index++;
      while (index < word.len() && is_digit(word.getc(index))) begin
        index++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (index < word.len() && (word.getc(index) == "e" || word.getc(index) == "E")) begin
      index++;
      if (index < word.len() && (word.getc(index) == "+" || word.getc(index) == "-"))
        index++;
      digits = 0;
      while (index < word.len() && is_digit(word.getc(index))) begin
        index++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return index == word.len();
  endfunction

  function automatic bit is_scalar(string name);
    foreach (SCALARS[index])
      if (SCALARS[index] == name)
        return 1;
    return 0;
  endfunction

  function automatic bit is_ascending(reals_t values);
    for (int index = 1; index < values.size(); index++)
      if (values[index] <= values[index - 1])
        return 0;
    return 1;
  endfunction

  // --------------------------------------------------------------------------
  // Reader
  // --------------------------------------------------------------------------
  // Returns an empty string when the file is good, else the reason it is
  // refused.

  function automatic string read(string path);
    int     file;
    int     line_number;
    string  line;
    words_t words;
    string  name;
    reals_t values;
    string  seen [string];
    bit     bit_seen [10];
    int     index;

    loaded = 0;
    file   = $fopen(path, "r");
    if (file == 0)
      return $sformatf("cannot open the parameter file %s", path);

    held_vin.delete();
    held_top.delete();
    cap_top_volt.delete();
    cap_top_farad.delete();
    foreach (bit_seen[k])
      bit_seen[k] = 0;

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      words = split(line);
      if (words.size() == 0)
        continue;

      name = words[0];
      values.delete();
      for (int word = 1; word < words.size(); word++) begin
        if (!is_number(words[word])) begin
          $fclose(file);
          return $sformatf("%s line %0d: '%s' is no number", path, line_number, words[word]);
        end
        values.push_back(words[word].atoreal());
      end

      // Scalars, once each
      if (is_scalar(name)) begin
        if (seen.exists(name)) begin
          $fclose(file);
          return $sformatf("%s line %0d: %s is given twice", path, line_number, name);
        end
        if (values.size() != 1) begin
          $fclose(file);
          return $sformatf("%s line %0d: %s takes one value", path, line_number, name);
        end
        seen[name] = "";
        case (name)
          "vref":              vref              = values[0];
          "vcm":               vcm               = values[0];
          "tau":               tau               = values[0];
          "slew":              slew              = values[0];
          "cap_dummy":         cap_dummy         = values[0];
          "comparator_offset": comparator_offset = values[0];
          "comparator_noise":  comparator_noise  = values[0];
          "sampled_noise":     sampled_noise     = values[0];
          "reference_noise":   reference_noise   = values[0];
          "seed": begin
            if (values[0] < 0.0 || values[0] >= 9.0e15 || values[0] != real'(longint'(values[0]))) begin
              $fclose(file);
              return $sformatf("%s line %0d: seed must be a whole number from 0", path, line_number);
            end
            seed = 64'(longint'(values[0]));
          end
          default: ;
        endcase
        continue;
      end

      // Tables, two values a line
      if (name != "held" && name != "cap_top" && name != "cap_bit") begin
        $fclose(file);
        return $sformatf("%s line %0d: unknown parameter '%s'", path, line_number, name);
      end
      if (values.size() != 2) begin
        $fclose(file);
        return $sformatf("%s line %0d: %s takes two values", path, line_number, name);
      end
      case (name)
        "held": begin
          held_vin.push_back(values[0]);
          held_top.push_back(values[1]);
        end
        "cap_top": begin
          cap_top_volt.push_back(values[0]);
          cap_top_farad.push_back(values[1]);
        end
        default: begin
          index = int'(values[0]);
          if (values[0] != real'(index) || index < 0 || index > 9) begin
            $fclose(file);
            return $sformatf("%s line %0d: cap_bit index must be 0 to 9", path, line_number);
          end
          if (bit_seen[index]) begin
            $fclose(file);
            return $sformatf("%s line %0d: cap_bit %0d is given twice", path, line_number, index);
          end
          bit_seen[index] = 1;
          cap_bit[index]  = values[1];
        end
      endcase
    end
    $fclose(file);

    // Completeness
    foreach (SCALARS[scalar])
      if (!seen.exists(SCALARS[scalar]))
        return $sformatf("%s: %s is missing", path, SCALARS[scalar]);
    foreach (bit_seen[k])
      if (!bit_seen[k])
        return $sformatf("%s: cap_bit %0d is missing", path, k);
    if (held_vin.size() < 2)
      return $sformatf("%s: held needs at least two lines", path);
    if (cap_top_volt.size() < 2)
      return $sformatf("%s: cap_top needs at least two lines", path);

    // Ranges
    if (!is_ascending(held_vin))
      return $sformatf("%s: held must rise in vin", path);
    if (!is_ascending(cap_top_volt))
      return $sformatf("%s: cap_top must rise in voltage", path);
    if (vref <= 0.0 || tau <= 0.0 || slew <= 0.0)
      return $sformatf("%s: vref, tau and slew must be positive", path);
    foreach (cap_bit[k])
      if (cap_bit[k] <= 0.0)
        return $sformatf("%s: cap_bit %0d must be positive", path, k);
    if (cap_dummy < 0.0)
      return $sformatf("%s: cap_dummy must not be negative", path);
    foreach (cap_top_farad[point])
      if (cap_top_farad[point] <= 0.0)
        return $sformatf("%s: cap_top must be positive", path);
    if (comparator_noise < 0.0 || sampled_noise < 0.0 || reference_noise < 0.0)
      return $sformatf("%s: noise must not be negative", path);

    loaded = 1;
    return "";
  endfunction

  // --------------------------------------------------------------------------
  // Inputs, one voltage a line
  // --------------------------------------------------------------------------

  function automatic string read_inputs(string path, output reals_t inputs);
    int     file;
    int     line_number;
    string  line;
    words_t words;

    inputs.delete();
    file = $fopen(path, "r");
    if (file == 0)
      return $sformatf("cannot open the input file %s", path);

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      words = split(line);
      if (words.size() != 1 || !is_number(words[0])) begin
        $fclose(file);
        return $sformatf("%s line %0d: expected one input voltage", path, line_number);
      end
      inputs.push_back(words[0].atoreal());
    end
    $fclose(file);

    if (inputs.size() == 0)
      return $sformatf("%s holds no input", path);
    return "";
  endfunction

endpackage
