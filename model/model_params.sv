// Model parameter file

`timescale 1ps / 1fs

package model_params;

  // The reader is a class with static members because Verilator emits class
  // methods once, where it would copy a package function's whole body into
  // each of the model's hundreds of calls.
  class parameter_file;

    // RESPONSE is a sampled response of at least two values, GRID a
    // common-mode grid of at least one point, and ON_GRID one value for each
    // point of the grid named beside it.
    static int    RESPONSE = 0;
    static int    GRID = -1;
    static int    ON_GRID = -2;

    static string path;
    static bit    loaded;
    static real   records[string][$];
    static int    expected[string];
    static string grid_of[string];

    static function void fail(string record, string message);
      $fatal(1, "model parameters %s: record %s: %s", path, record, message);
    endfunction

    static function void expect_record(string name, int count, string grid = "");
      expected[name] = count;
      grid_of[name] = grid;
    endfunction

    // List the records of the file format and their counts
    static function void expect_records();
      string singles[$] = '{"corner_vdd", "corner_vddq", "corner_temp", "sample_ps", "dq_idle_v", "dq_rx_poles",
                            "dq_rx_tau_ps", "dq_rx_offset_mean_mv", "dq_rx_offset_sigma_mv", "dq_rx_noise_mv",
                            "dqs_rx_poles", "dqs_rx_tau_ps", "gate_rise_ps", "gate_fall_ps", "gate_open_ps",
                            "open_rise_ps", "open_fall_ps", "split_rise_ps", "split_fall_ps",
                            "sampler_offset_ps", "sampler_aperture_ps", "sampler_clk_q_ps", "load_delay_ps",
                            "load_width_ps", "demux_q_ps", "odt_ohm", "pad_ff", "bias_ua"};
      foreach (singles[k]) expect_record(singles[k], 1);

      expect_record("dq_self_step", RESPONSE);
      expect_record("dq_agg1_step", RESPONSE);
      expect_record("dq_agg2_step", RESPONSE);
      expect_record("dqs_diff_step", RESPONSE);
      expect_record("dqs_cm_step", RESPONSE);
      expect_record("dqs_idle_v", 2);

      expect_record("dq_rx_cm_v", GRID);
      expect_record("dq_rx_rise_ps", ON_GRID, "dq_rx_cm_v");
      expect_record("dq_rx_fall_ps", ON_GRID, "dq_rx_cm_v");
      expect_record("dq_rx_fit_ps", 2);
      expect_record("dqs_rx_cm_v", GRID);
      expect_record("dqs_rx_builtin_mv", ON_GRID, "dqs_rx_cm_v");
      expect_record("dqs_rx_rise_ps", ON_GRID, "dqs_rx_cm_v");
      expect_record("dqs_rx_fall_ps", ON_GRID, "dqs_rx_cm_v");
      expect_record("dqs_rx_fit_ps", 2);

      expect_record("strobe_line_rise_ps", 128);
      expect_record("strobe_line_fall_ps", 128);
      expect_record("deskew_line_rise_ps", 128);
      expect_record("deskew_line_fall_ps", 128);
      expect_record("clk_even_ps", 32);
      expect_record("clk_odd_ps", 32);
    endfunction

    static function bit is_space(byte c);
      return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    static function bit is_digit(byte c);
      return c >= "0" && c <= "9";
    endfunction

    // Accept [+-]digits[.digits][(e|E)[+-]digits] with a digit on either side of the point
    static function bit is_real(string token);
      int position = 0;
      int digits = 0;
      if (token.len() == 0) return 0;
      if (token[0] == "+" || token[0] == "-") position++;
      while (position < token.len() && is_digit(token[position])) begin
        position++;
        digits++;
      end
      if (position < token.len() && token[position] == ".") begin
        position++;
        while (position < token.len() && is_digit(token[position])) begin
          position++;
          digits++;
        end
      end
      if (digits == 0) return 0;
      if (position < token.len() && (token[position] == "e" || token[position] == "E")) begin
        position++;
        if (position < token.len() && (token[position] == "+" || token[position] == "-")) position++;
        digits = 0;
        while (position < token.len() && is_digit(token[position])) begin
          position++;
          digits++;
        end
        if (digits == 0) return 0;
      end
      return position == token.len();
    endfunction

    static function bit is_count(string token);
      if (token.len() == 0 || token.len() > 6) return 0;
      foreach (token[k]) if (!is_digit(token[k])) return 0;
      return 1;
    endfunction

    static function bit is_name(string token);
      if (token.len() == 0 || is_digit(token[0])) return 0;
      foreach (token[k])
        if (!(is_digit(token[k]) || (token[k] >= "a" && token[k] <= "z") || (token[k] >= "A" && token[k] <= "Z")
              || token[k] == "_"))
          return 0;
      return 1;
    endfunction

    // Split the file into tokens after the comment lines at its top
    static function void tokens(int handle, ref string list[$]);
      string line;
      bit    header = 1;
      while ($fgets(line, handle) != 0) begin
        int start = -1;
        if (header && line.len() > 0 && line[0] == "#") continue;
        header = 0;
        for (int k = 0; k <= line.len(); k++) begin
          if (k == line.len() || is_space(line[k])) begin
            if (start >= 0) list.push_back(line.substr(start, k - 1));
            start = -1;
          end else if (start < 0) begin
            start = k;
          end
        end
      end
    endfunction

    static function void check_records();
      foreach (expected[name]) begin
        int count = expected[name];
        if (!records.exists(name)) fail(name, "missing");
        if (count > 0 && records[name].size() != count)
          fail(name, $sformatf("has %0d values, expected %0d", records[name].size(), count));
        if (count == RESPONSE && records[name].size() < 2)
          fail(name, $sformatf("has %0d values, a response needs at least 2", records[name].size()));
        if (count == GRID && records[name].size() < 1)
          fail(name, "has no values");
        if (count == ON_GRID && records[name].size() != records[grid_of[name]].size())
          fail(name, $sformatf("has %0d values, expected one for each of the %0d points of %s",
                               records[name].size(), records[grid_of[name]].size(), grid_of[name]));
      end

      if (records["sample_ps"][0] != 1.0) fail("sample_ps", "the model samples responses at 1.0 ps only");
      check_poles("dq_rx_poles");
      check_poles("dqs_rx_poles");
      check_positive("dq_rx_tau_ps");
      check_positive("dqs_rx_tau_ps");
      check_ascending("dq_rx_cm_v");
      check_ascending("dqs_rx_cm_v");
      check_positive("sampler_clk_q_ps");
      check_positive("load_width_ps");
      check_positive("corner_vddq");
      check_not_negative("sampler_aperture_ps");
      check_not_negative("dq_rx_offset_sigma_mv");
      check_not_negative("dq_rx_noise_mv");
    endfunction

    static function void check_poles(string name);
      real poles = records[name][0];
      if (poles != 1.0 && poles != 2.0 && poles != 3.0) fail(name, "must be 1, 2 or 3");
    endfunction

    static function void check_positive(string name);
      if (records[name][0] <= 0.0) fail(name, "must be positive");
    endfunction

    static function void check_not_negative(string name);
      if (records[name][0] < 0.0) fail(name, "is negative");
    endfunction

    static function void check_ascending(string name);
      for (int k = 1; k < records[name].size(); k++)
        if (records[name][k] <= records[name][k - 1]) fail(name, "must be ascending");
    endfunction

    // Read +params=PATH once, on the first request of any block
    static function void load();
      int    handle;
      string list[$];
      int    position;
      bit    ended = 0;
      if (loaded) return;
      loaded = 1;
      expect_records();
      if (!$value$plusargs("params=%s", path)) $fatal(1, "model parameters: no +params=PATH given");
      handle = $fopen(path, "r");
      if (handle == 0) fail("(file)", "cannot be opened");
      tokens(handle, list);
      $fclose(handle);

      if (list.size() < 2 || list[0] != "dasher_model_parameters")
        fail("(magic)", "the file must begin with dasher_model_parameters 1");
      if (list[1] != "1") fail("(magic)", $sformatf("format version %s, the model reads version 1", list[1]));

      position = 2;
      while (position < list.size()) begin
        string name = list[position];
        int    count;
        if (!is_name(name)) fail(name, "is not a record name");
        if (position + 1 >= list.size()) fail(name, "has no count");
        if (!is_count(list[position + 1])) fail(name, $sformatf("count %s is not a whole number", list[position + 1]));
        count = list[position + 1].atoi();
        position += 2;
        if (name == "end") begin
          if (count != 0) fail(name, "must have a count of 0");
          if (position != list.size()) fail(name, "is followed by more tokens");
          ended = 1;
          break;
        end
        if (!expected.exists(name)) fail(name, "is not a record the model knows");
        if (records.exists(name)) fail(name, "appears twice");
        if (position + count > list.size()) fail(name, $sformatf("has fewer than its %0d values", count));
        records[name] = {};
        for (int k = 0; k < count; k++) begin
          real   level;
          string token = list[position + k];
          if (!is_real(token) || $sscanf(token, "%f", level) != 1)
            fail(name, $sformatf("value %0d '%s' is not a number", k, token));
          records[name].push_back(level);
        end
        position += count;
      end
      if (!ended) fail("end", "missing, the file must end with end 0");
      check_records();
    endfunction

    static function real value(string name);
      load();
      if (!records.exists(name)) fail(name, "missing");
      return records[name][0];
    endfunction

    static function void values(string name, ref real list[$]);
      load();
      if (!records.exists(name)) fail(name, "missing");
      list = records[name];
    endfunction

  endclass

  // Single value of a record
  function automatic real value(string name);
    return parameter_file::value(name);
  endfunction

  // Whole record
  function automatic void values(string name, ref real list[$]);
    parameter_file::values(name, list);
  endfunction

  function automatic string path();
    parameter_file::load();
    return parameter_file::path;
  endfunction

  function automatic void fail(string record, string message);
    parameter_file::fail(record, message);
  endfunction

  // Bench settings from plusargs, which must be numbers when given
  function automatic real setting(string name, real default_value);
    string text;
    real   result;
    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if (!parameter_file::is_real(text) || $sscanf(text, "%f", result) != 1)
      $fatal(1, "model: +%s=%s is not a number", name, text);
    return result;
  endfunction

  function automatic int setting_int(string name, int default_value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if (!parameter_file::is_count(text)) $fatal(1, "model: +%s=%s is not a whole number", name, text);
    return text.atoi();
  endfunction

  function automatic bit flag(string name);
    return $test$plusargs(name) != 0;
  endfunction

  // Linear interpolation in a grid, held at its ends
  function automatic real interpolate(const ref real grid[$], const ref real level[$], input real x);
    int last = grid.size() - 1;
    if (x <= grid[0]) return level[0];
    if (x >= grid[last]) return level[last];
    for (int k = 1; k <= last; k++)
      if (x <= grid[k]) return level[k - 1] + (level[k] - level[k - 1]) * (x - grid[k - 1]) / (grid[k] - grid[k - 1]);
    return level[last];
  endfunction

endpackage
