// Reader of the model's parameter file, shared by every block of the model
`timescale 1ps/1fs

package dibra_params;

  localparam int CODES = 32;
  localparam int STEPS = 32;

  bit    loaded = 0;
  string path;
  string names[$];
  int    first[$];
  int    counts[$];
  real   numbers[$];
  string corner_name;
  real   code_f0[CODES];
  real   code_q[CODES];
  bit    code_seen[CODES];

  // poles read with the transconductor muted, at a few codes in rising order
  int    muted_code[$];
  real   muted_f0[$];
  real   muted_q[$];

  // values an entry takes, 0 for a list of pairs, -1 for an unknown name
  function automatic int expected(input string name);
    string single[$] = '{"corner", "seed", "period_s", "gm_in_s", "mute_rejection_db", "ota1_gm_s",
                         "ota2_gm_s", "sum_k1", "sum_k2", "sum_pole_hz", "loop_delay_s",
                         "dac_switch_c_f"};
    string known;
    foreach (single[i]) begin
      known = single[i];
      if (name == known) return 1;
    end
    if (name == "dac_unit_a" || name == "direct_unit_v" || name == "comparator_threshold_v") return 3;
    if (name == "tone_unit_v") return 2;
    if (name == "gm_in_transfer" || name == "ota1_transfer" || name == "ota2_transfer") return 0;
    if (name == "code" || name == "muted_code") return 3;
    return -1;
  endfunction

  function automatic bit is_number(input string word);
    real value;
    byte c;
    if (word.len() == 0) return 0;
    for (int i = 0; i < word.len(); i++) begin
      c = word[i];
      if (!((c >= "0" && c <= "9") || c == "." || c == "e" || c == "E" || c == "+" || c == "-"))
        return 0;
    end
    return $sscanf(word, "%f", value) == 1;
  endfunction

  // words of the line being read
  string words[$];

  // Splits a line at blanks and tabs; a comment line gives no words
  function automatic void split(input string line);
    string word = "";
    string head;
    byte c;
    words.delete();
    for (int i = 0; i < line.len(); i++) begin
      c = line[i];
      if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) begin  // blank, tab, line ends
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(c)};
      end
    end
    if (word.len() > 0) words.push_back(word);
    if (words.size() > 0) begin
      head = words[0];
      if (head.substr(0, 0) == "#") words.delete();
    end
  endfunction

  function automatic void fail(input string message);
    $fatal(1, "dibra_params: %s: %s", path, message);
  endfunction

  function automatic void load();
    int fd;
    int line_number = 0;
    string line, name, word;
    string required[$];
    int code, values;
    real value;

    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) begin
      path = "(no file)";
      fail("no +params=PATH given");
    end
    fd = $fopen(path, "r");
    if (fd == 0) fail("cannot open the file");

    while ($fgets(line, fd)) begin
      line_number++;
      split(line);
      if (words.size() == 0) continue;

      // Icarus compares string queue elements wrongly, so every word is copied out first.
      name = words[0];
      values = words.size() - 1;
      if (expected(name) < 0)
        fail($sformatf("line %0d: unknown name %s", line_number, name));
      for (int i = (name == "corner") ? 2 : 1; i <= values; i++) begin
        word = words[i];
        if (!is_number(word))
          fail($sformatf("line %0d: %s is not a number", line_number, word));
      end
      if (expected(name) > 0 && values != expected(name))
        fail($sformatf("line %0d: %s takes %0d values, found %0d", line_number, name,
                       expected(name), values));
      if (expected(name) == 0 && (values % 2 != 0 || values < 42))
        fail($sformatf("line %0d: %s needs at least 21 pairs", line_number, name));

      if (name == "code") begin
        word = words[1];
        void'($sscanf(word, "%d", code));
        if (code < 0 || code >= CODES || word != $sformatf("%0d", code))
          fail($sformatf("line %0d: bank code %s out of range", line_number, word));
        if (code_seen[code]) fail($sformatf("line %0d: code %0d given twice", line_number, code));
        code_seen[code] = 1;
        word = words[2];
        void'($sscanf(word, "%f", code_f0[code]));
        word = words[3];
        void'($sscanf(word, "%f", code_q[code]));
        if (code_f0[code] <= 0 || code_q[code] == 0)
          fail($sformatf("line %0d: code %0d needs a positive f0 and a nonzero Q", line_number, code));
        continue;
      end

      if (name == "muted_code") begin
        word = words[1];
        void'($sscanf(word, "%d", code));
        if (code < 0 || code >= CODES || word != $sformatf("%0d", code))
          fail($sformatf("line %0d: bank code %s out of range", line_number, word));
        if (muted_code.size() > 0 && code <= muted_code[muted_code.size() - 1])
          fail($sformatf("line %0d: muted codes must rise", line_number));
        muted_code.push_back(code);
        word = words[2];
        void'($sscanf(word, "%f", value));
        muted_f0.push_back(value);
        word = words[3];
        void'($sscanf(word, "%f", value));
        muted_q.push_back(value);
        if (muted_f0[muted_f0.size() - 1] <= 0 || value == 0)
          fail($sformatf("line %0d: muted code %0d needs a positive f0 and a nonzero Q", line_number, code));
        continue;
      end

      foreach (names[i]) begin
        word = names[i];
        if (word == name) fail($sformatf("line %0d: %s given twice", line_number, name));
      end
      names.push_back(name);
      first.push_back(numbers.size());
      counts.push_back((name == "corner") ? 0 : values);
      if (name == "corner") corner_name = words[1];
      for (int i = (name == "corner") ? 2 : 1; i <= values; i++) begin
        word = words[i];
        void'($sscanf(word, "%f", value));
        numbers.push_back(value);
      end
    end
    $fclose(fd);

    required = '{"corner", "seed", "period_s", "gm_in_s", "gm_in_transfer", "mute_rejection_db",
                 "ota1_gm_s", "ota2_gm_s", "ota1_transfer", "ota2_transfer", "sum_k1", "sum_k2",
                 "sum_pole_hz", "dac_unit_a", "direct_unit_v", "tone_unit_v",
                 "comparator_threshold_v", "loop_delay_s", "dac_switch_c_f"};
    foreach (required[r]) begin
      bit found = 0;
      name = required[r];
      foreach (names[i]) begin
        word = names[i];
        if (word == name) found = 1;
      end
      if (!found) fail($sformatf("no %s", name));
    end
    for (int k = 0; k < CODES; k++)
      if (!code_seen[k]) fail($sformatf("no line for code %0d", k));
    if (muted_code.size() < 2) fail("at least two muted_code lines are needed");
    loaded = 1;

    foreach (required[r]) begin
      name = required[r];
      if (expected(name) == 0) check_transfer(name);
    end
  endfunction

  // A transfer must rise in voltage over -0.5 to +0.5 V and bend the same way as its gm.
  // Its ends may fall 5 mV short, because the transconductor's sweep is read at the gates.
  function automatic void check_transfer(input string name);
    int entry = find(name);
    int pairs = counts[entry] / 2;
    int base = first[entry];
    string gm = (name == "gm_in_transfer") ? "gm_in_s" : (name == "ota1_transfer") ? "ota1_gm_s" : "ota2_gm_s";
    for (int k = 1; k < pairs; k++)
      if (numbers[base + 2 * k] <= numbers[base + 2 * k - 2])
        fail($sformatf("%s: voltages must rise", name));
    if (numbers[base] > -0.495 || numbers[base + 2 * pairs - 2] < 0.495)
      fail($sformatf("%s must span -0.5 to +0.5 V", name));
    if (slope(name) * value(gm) <= 0)
      fail($sformatf("%s and %s differ in sign", name, gm));
  endfunction

  // Piecewise-linear transfer, held at its end values outside the sweep
  function automatic real transfer(input string name, input real v);
    int entry = find(name);
    int pairs = counts[entry] / 2;
    int base = first[entry];
    real v0, v1, i0, i1;
    if (v <= numbers[base]) return numbers[base + 1];
    for (int k = 1; k < pairs; k++) begin
      v1 = numbers[base + 2 * k];
      if (v <= v1) begin
        v0 = numbers[base + 2 * k - 2];
        i0 = numbers[base + 2 * k - 1];
        i1 = numbers[base + 2 * k + 1];
        return i0 + (i1 - i0) * (v - v0) / (v1 - v0);
      end
    end
    return numbers[base + 2 * pairs - 1];
  endfunction

  // Small-signal slope at 0 V, from the points either side of it
  function automatic real slope(input string name);
    int entry = find(name);
    int pairs = counts[entry] / 2;
    int base = first[entry];
    real below = -1.0, above = 1.0;
    for (int k = 0; k < pairs; k++) begin
      real v = numbers[base + 2 * k];
      if (v < 0 && v > below) below = v;
      if (v > 0 && v < above) above = v;
    end
    return (transfer(name, above) - transfer(name, below)) / (above - below);
  endfunction

  function automatic int find(input string name);
    string known;
    load();
    foreach (names[i]) begin
      known = names[i];
      if (known == name) return i;
    end
    fail($sformatf("no %s", name));
    return -1;
  endfunction

  function automatic int count(input string name);
    return counts[find(name)];
  endfunction

  function automatic real value(input string name, input int index = 0);
    int entry = find(name);
    if (index < 0 || index >= counts[entry]) fail($sformatf("%s has no value %0d", name, index));
    return numbers[first[entry] + index];
  endfunction

  function automatic real f0(input int code);
    load();
    return code_f0[code];
  endfunction

  function automatic real q(input int code);
    load();
    return code_q[code];
  endfunction

  // The mute's effect at a muted code read: the pole's ratio to the unmuted one, or the
  // change of 1/Q
  function automatic real shift_at(input int k, input bit loss);
    int code = muted_code[k];
    return loss ? 1.0 / muted_q[k] - 1.0 / code_q[code] : muted_f0[k] / code_f0[code];
  endfunction

  // the same at any code, linear in the code between the codes read and held beyond them
  function automatic real muted_shift(input int code, input bit loss);
    int lower = 0;
    int upper;
    real weight = 0.0;
    load();
    for (int k = 0; k < muted_code.size(); k++)
      if (muted_code[k] <= code) lower = k;
    upper = lower;
    if (code > muted_code[lower] && lower + 1 < muted_code.size()) begin
      upper = lower + 1;
      weight = real'(code - muted_code[lower]) / real'(muted_code[upper] - muted_code[lower]);
    end
    return shift_at(lower, loss) * (1.0 - weight) + shift_at(upper, loss) * weight;
  endfunction

  // pole and 1/Q of a code as the loop sees it, muted or not
  function automatic real pole(input int code, input bit muted);
    return muted ? f0(code) * muted_shift(code, 0) : f0(code);
  endfunction

  function automatic real inverse_q(input int code, input bit muted);
    return muted ? 1.0 / q(code) + muted_shift(code, 1) : 1.0 / q(code);
  endfunction

  function automatic string corner();
    load();
    return corner_name;
  endfunction

endpackage
