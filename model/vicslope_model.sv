// Real-number model of the sample-and-hold, ramp and comparator, resolved on every clock edge.
`timescale 1ns/1ps

module vicslope_model (
    input  real  vin,
    input  logic clk,
    input  logic smp,
    input  logic sel,
    input  logic ramp_rst,
    input  logic c2_on,
    output logic comp
);

  localparam int MAX_POINTS = 64;
  localparam int TABLES = 7;
  localparam int DELAY = 0;
  localparam int SHAPE = 1;  // SHAPE + range, range 0 is 1v0
  localparam int HELD = 3;  // HELD + range
  localparam int RAMP_NOISE = 5;  // RAMP_NOISE + range, in uV
  localparam real TWO_PI = 6.283185307179586;

  // PARAMETERS
  real period_ns;
  real comparator_v;  // on every decision
  real offset_v;
  real slope_v_per_ns[2];
  real start_v[2];
  real ktc_v[2];  // hold and bank, frozen for a conversion
  real table_level[TABLES][MAX_POINTS];
  real table_value[TABLES][MAX_POINTS];
  int  table_points[TABLES];

  bit  noise_on = 1'b1;
  longint unsigned random_state;

  // CONVERSION STATE
  logic smp_before;
  real  vin_held;
  int   range_held;
  int   edges;  // edges since ramp release
  real  held_v;
  real  crossing_ns;
  real  zero_ns;
  real  frozen_v;  // kT/C and ramp source noise at the crossing

  // FILE READER
  string path;
  int    line_number;
  string words[3];
  int    word_count;

  // Character codes stand in for escapes because Icarus reads "\r" as a plain r.
  function automatic bit is_space(input byte character);
    return character == 8'd32 || (character >= 8'd9 && character <= 8'd13);
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Only plain decimal numbers are taken, because $sscanf reads the leading part of a word
  // such as "1.2x" or "inf" and would let a garbled value through.
  function automatic bit is_number(input string text);
    int  position = 0;
    int  digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  function automatic void fail(input string message);
    $fatal(1, "%s line %0d: %s", path, line_number, message);
  endfunction

  function automatic void split(input string line);
    int position = 0;
    int first;
    word_count = 0;
    while (position < line.len() && line[position] != "#") begin
      if (is_space(line[position])) begin
        position++;
      end else begin
        first = position;
        while (position < line.len() && !is_space(line[position]) && line[position] != "#")
          position++;
        if (word_count == 3) fail("too many fields");
        words[word_count] = line.substr(first, position - 1);
        word_count++;
      end
    end
  endfunction

  function automatic real number(input string text);
    real value;
    if (!is_number(text)) fail($sformatf("'%s' is not a number", text));
    void'($sscanf(text, "%f", value));
    return value;
  endfunction

  function automatic real scalar(input bit seen);
    if (seen) fail($sformatf("%s given twice", words[0]));
    if (word_count != 2) fail($sformatf("%s takes one value", words[0]));
    return number(words[1]);
  endfunction

  function automatic void add_point(input int index);
    int  points = table_points[index];
    real level;
    real value;
    if (word_count != 3) fail($sformatf("%s takes a level and a value", words[0]));
    level = number(words[1]);
    value = number(words[2]);
    if (points == MAX_POINTS) fail($sformatf("more than %0d %s points", MAX_POINTS, words[0]));
    if (points > 0 && level <= table_level[index][points-1])
      fail($sformatf("%s levels must rise", words[0]));
    table_level[index][points] = level;
    table_value[index][points] = value;
    table_points[index] = points + 1;
  endfunction

  task automatic read_parameters();
    int    file;
    string line;
    int    section = -1;  // -1 before the first range line
    bit    seen_period = 1'b0;
    bit    seen_comparator = 1'b0;
    bit    seen_offset = 1'b0;
    bit    seen_range[2] = '{1'b0, 1'b0};
    bit    seen_slope[2] = '{1'b0, 1'b0};
    bit    seen_start[2] = '{1'b0, 1'b0};
    bit    seen_ktc[2] = '{1'b0, 1'b0};
    real   comparator_uv;
    real   ktc_uv[2];
    real   offset_mv;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
    for (int index = 0; index < TABLES; index++) table_points[index] = 0;

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      split(line);
      if (word_count == 0) continue;

      if (words[0] == "range") begin
        if (word_count != 2) fail("range takes a name");
        if (words[1] == "1v0") section = 0;
        else if (words[1] == "0v5") section = 1;
        else fail($sformatf("unknown range '%s'", words[1]));
        if (seen_range[section]) fail($sformatf("range %s given twice", words[1]));
        seen_range[section] = 1'b1;
      end else if (section < 0) begin
        if (words[0] == "period_ns") begin
          period_ns = scalar(seen_period);
          seen_period = 1'b1;
        end else if (words[0] == "comparator_uv") begin
          comparator_uv = scalar(seen_comparator);
          seen_comparator = 1'b1;
        end else if (words[0] == "offset_mv") begin
          offset_mv = scalar(seen_offset);
          seen_offset = 1'b1;
        end else if (words[0] == "delay") begin
          add_point(DELAY);
        end else begin
          fail($sformatf("unknown key '%s' before the first range", words[0]));
        end
      end else begin
        if (words[0] == "slope_mv_per_ns") begin
          slope_v_per_ns[section] = 1.0e-3 * scalar(seen_slope[section]);
          seen_slope[section] = 1'b1;
        end else if (words[0] == "start_v") begin
          start_v[section] = scalar(seen_start[section]);
          seen_start[section] = 1'b1;
        end else if (words[0] == "shape") begin
          add_point(SHAPE + section);
        end else if (words[0] == "held") begin
          add_point(HELD + section);
        end else if (words[0] == "ktc_uv") begin
          ktc_uv[section] = scalar(seen_ktc[section]);
          seen_ktc[section] = 1'b1;
        end else if (words[0] == "ramp_noise") begin
          add_point(RAMP_NOISE + section);
        end else begin
          fail($sformatf("unknown key '%s' in a range", words[0]));
        end
      end
    end
    $fclose(file);

    // COMPLETENESS
    line_number = 0;
    if (!seen_period || !seen_comparator || !seen_offset)
      fail("period_ns, comparator_uv and offset_mv are required");
    if (period_ns <= 0.0) fail("period_ns must be positive");
    if (comparator_uv < 0.0) fail("comparator_uv must not be negative");
    if (table_points[DELAY] < 2) fail("at least two delay points are required");
    for (int range_index = 0; range_index < 2; range_index++) begin
      if (!seen_range[range_index] || !seen_slope[range_index] || !seen_start[range_index] ||
          !seen_ktc[range_index] || table_points[SHAPE+range_index] < 2 ||
          table_points[HELD+range_index] < 2 || table_points[RAMP_NOISE+range_index] < 2)
        fail($sformatf("range %s needs slope_mv_per_ns, start_v, ktc_uv and two shape, held and ramp_noise points",
                       range_index == 0 ? "1v0" : "0v5"));
      if (slope_v_per_ns[range_index] <= 0.0) fail("slope_mv_per_ns must be positive");
      if (ktc_uv[range_index] < 0.0) fail("ktc_uv must not be negative");
      for (int point = 0; point < table_points[RAMP_NOISE+range_index]; point++)
        if (table_value[RAMP_NOISE+range_index][point] < 0.0) fail("ramp_noise must not be negative");
      ktc_v[range_index] = 1.0e-6 * ktc_uv[range_index];
    end

    comparator_v = 1.0e-6 * comparator_uv;
    offset_v     = 1.0e-3 * offset_mv;
  endtask

  // SETTINGS
  initial begin
    int  seed;
    int  noise_setting;
    real offset_mv;

    comp       = 1'b0;
    smp_before = 1'b0;
    edges      = 0;
    read_parameters();
    seed = 1;
    if ($value$plusargs("seed=%d", seed)) begin
      if (seed < 0) $fatal(1, "+seed must not be negative");
    end
    random_state = 64'(seed);
    if ($value$plusargs("noise=%d", noise_setting)) begin
      if (noise_setting != 0 && noise_setting != 1) $fatal(1, "+noise takes 0 or 1");
      noise_on = noise_setting[0];
    end
    if ($value$plusargs("offset_mv=%f", offset_mv)) offset_v = 1.0e-3 * offset_mv;
  end

  // TABLES
  function automatic real interpolate(input int index, input real level);
    int last = table_points[index] - 1;
    if (level <= table_level[index][0]) return table_value[index][0];
    if (level >= table_level[index][last]) return table_value[index][last];
    for (int point = 1; point <= last; point++) begin
      if (level < table_level[index][point])
        return table_value[index][point-1] + (level - table_level[index][point-1]) *
               (table_value[index][point] - table_value[index][point-1]) /
               (table_level[index][point] - table_level[index][point-1]);
    end
    return table_value[index][last];
  endfunction

  // NOISE
  function automatic longint unsigned splitmix64();
    longint unsigned mixed;
    random_state += 64'h9E3779B97F4A7C15;
    mixed = random_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    return mixed ^ (mixed >> 31);
  endfunction

  function automatic real uniform();
    longint unsigned bits = splitmix64() >> 11;
    return (real'(bits) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input real sigma);
    real radius;
    if (!noise_on || sigma == 0.0) return 0.0;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return sigma * radius * $cos(TWO_PI * uniform());
  endfunction

  // The comparator's noise is drawn on every decision. The hold's and the bank's kT/C and the ramp
  // source's integrated noise are drawn once at release, with the source's term at the held level.
  function automatic real frozen_sigma(input int range_index, input real level);
    real ramp_v = 1.0e-6 * interpolate(RAMP_NOISE + range_index, level);
    return $sqrt(ktc_v[range_index] * ktc_v[range_index] + ramp_v * ramp_v);
  endfunction

  // HOLD, RAMP AND LATCH
  always @(posedge clk) begin
    if (smp_before && !smp) begin
      vin_held   = vin;
      range_held = c2_on ? 1 : 0;
    end
    smp_before = smp;

    if (!sel) begin
      edges = 0;
      comp <= offset_v + gaussian(comparator_v) > 0.0;
    end else if (ramp_rst) begin
      edges = 0;
      comp <= 1'b0;
    end else begin
      edges++;
      if (edges == 1) begin
        held_v      = vin_held + interpolate(HELD + range_held, vin_held);
        crossing_ns = (held_v - start_v[range_held]) / slope_v_per_ns[range_held] +
                      interpolate(SHAPE + range_held, held_v);
        zero_ns     = crossing_ns + interpolate(DELAY, held_v);
        frozen_v    = gaussian(frozen_sigma(range_held, held_v));
      end
      comp <= slope_v_per_ns[range_held] * (edges * period_ns - zero_ns) + offset_v + frozen_v +
              gaussian(comparator_v) > 0.0;
    end
  end

endmodule
