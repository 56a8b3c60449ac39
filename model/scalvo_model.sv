`timescale 1ns / 1ps

module scalvo_model #(
  parameter real STEP_NS = 0.05,
  parameter real OFFSET_V = 0.0
) (
  input  logic [5:0] gain_word,
  input  logic       pd,
  input  real        temp_c,
  input  real        vdd_v,
  input  real        vin,
  output real        vout,
  output real        gain_db
);

  localparam int POINTS = 5;
  localparam int BITS = 6;
  localparam int CORE_TERMS = 4;
  localparam real TONE_HZ = 10.0e6;
  localparam real PI = 3.141592653589793;
  localparam real OFFSET_BOUND_V = 15.0e-3;

  // characterised points: 0 is the corner, 1 and 2 its other temperatures, 3 and 4 its other supplies
  real point_temp_c [0:POINTS-1];
  real point_vdd_v  [0:POINTS-1];
  real lsb_a        [0:POINTS-1];
  real bit_a        [0:POINTS-1][0:BITS-1];
  real tail0_a      [0:POINTS-1];
  real exponent1    [0:POINTS-1];
  real exponent2    [0:POINTS-1];
  real core_db      [0:POINTS-1][0:CORE_TERMS-1];
  real input_db     [0:POINTS-1];
  real buffer_db    [0:POINTS-1];
  real pole_hz;
  real limit_v;
  bit  loaded = 0;
  bit  spans = 0;

  // dac: the sum of the bit currents that the word steers into r_dac
  function automatic real dac_current(int p, logic [5:0] word);
    real sum = 0.0;
    for (int k = 0; k < BITS; k++)
      if (word[k]) sum += bit_a[p][k];
    return sum;
  endfunction

  // converter: i_tail = i_tail0 exp(i_dac r_dac / v_t), counted in dac lsbs, so that
  // exponent1 is r_dac/r_ptat ln 8 times the lsb's share of the ptat branch
  function automatic real tail_current(int p, real dac_a);
    real units = dac_a / lsb_a[p];
    return tail0_a[p] * $exp(exponent1[p] * units + exponent2[p] * units * units);
  endfunction

  // core: gain in db against the natural log of its tail current
  function automatic real core_gain_db(int p, real tail_a);
    real x = $ln(tail_a / tail0_a[p]);
    real sum = 0.0;
    for (int k = CORE_TERMS - 1; k >= 0; k--)
      sum = sum * x + core_db[p][k];
    return sum;
  endfunction

  // chain at one characterised point, at 10 mhz
  function automatic real point_gain_db(int p, logic [5:0] word);
    return input_db[p] + core_gain_db(p, tail_current(p, dac_current(p, word))) + buffer_db[p];
  endfunction

  // quadratic through the corner and the two other points of one axis
  function automatic real lagrange(real x, real x0, real x1, real x2);
    return (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2));
  endfunction

  // a file that holds the corner alone serves its own temperature and supply only
  function automatic real word_gain_db(logic [5:0] word, real t, real v);
    real g0 = point_gain_db(0, word);
    real wt1, wt2, wv3, wv4;
    if (!spans) begin
      if (t != point_temp_c[0] || v != point_vdd_v[0])
        $fatal(1, "model: the parameter file holds its corner alone, %g C and %g V, not %g C and %g V",
               point_temp_c[0], point_vdd_v[0], t, v);
      return g0;
    end
    wt1 = lagrange(t, point_temp_c[0], point_temp_c[1], point_temp_c[2]);
    wt2 = lagrange(t, point_temp_c[0], point_temp_c[2], point_temp_c[1]);
    wv3 = lagrange(v, point_vdd_v[0], point_vdd_v[3], point_vdd_v[4]);
    wv4 = lagrange(v, point_vdd_v[0], point_vdd_v[4], point_vdd_v[3]);
    return g0 + wt1 * (point_gain_db(1, word) - g0) + wt2 * (point_gain_db(2, word) - g0)
              + wv3 * (point_gain_db(3, word) - g0) + wv4 * (point_gain_db(4, word) - g0);
  endfunction

  // gain at any frequency, from the 10 mhz figure and the single pole
  function automatic real gain_at_db(real freq_hz);
    return gain_db - 10.0 * $log10(1.0 + (freq_hz / pole_hz) ** 2)
                   + 10.0 * $log10(1.0 + (TONE_HZ / pole_hz) ** 2);
  endfunction

  // parameter file
  function automatic bit finite(real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  function automatic bit digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // character codes rather than "\t" and "\r", which icarus reads as the letters t and r
  function automatic bit blank(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // the line split at blanks into fields; $sscanf is not used because verilator and icarus differ on it
  string fields[$];

  function automatic void split(string line);
    int first = -1;
    fields.delete();
    for (int k = 0; k <= line.len(); k++) begin
      if (k == line.len() || blank(line[k])) begin
        if (first >= 0) fields.push_back(line.substr(first, k - 1));
        first = -1;
      end else if (first < 0) first = k;
    end
  endfunction

  function automatic bit whole_number(string text);
    if (text.len() == 0) return 0;
    for (int k = 0; k < text.len(); k++)
      if (!digit(text[k])) return 0;
    return 1;
  endfunction

  // sign, digits with at most one point, then an optional exponent
  function automatic bit real_number(string text);
    int k = 0;
    int mantissa = 0;
    if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
    while (k < text.len() && digit(text[k])) begin k++; mantissa++; end
    if (k < text.len() && text[k] == ".") begin
      k++;
      while (k < text.len() && digit(text[k])) begin k++; mantissa++; end
    end
    if (mantissa == 0) return 0;
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      int exponent = 0;
      k++;
      if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
      while (k < text.len() && digit(text[k])) begin k++; exponent++; end
      if (exponent == 0) return 0;
    end
    return k == text.len();
  endfunction

  // one line of numbers: point, name and value
  string keys[$];
  int set_fields [0:POINTS-1];

  task automatic take(input string path, input string line);
    integer p;
    real value;
    string name, key;

    if (fields.size() != 3 || !whole_number(fields[0]) || !real_number(fields[2]))
      $fatal(1, "model: %0s: garbled line: %0s", path, line);
    p = fields[0].atoi();
    name = fields[1];
    value = fields[2].atoreal();
    if (p >= POINTS || !finite(value))
      $fatal(1, "model: %0s: garbled line: %0s", path, line);
    key = $sformatf("%0d %0s", p, name);
    foreach (keys[k])
      if (keys[k] == key) $fatal(1, "model: %0s: repeated line: %0s", path, line);
    keys.push_back(key);

    // icarus compares strings in a case statement as vectors of no width, so this is an if chain
    if (name == "temp_c") point_temp_c[p] = value;
    else if (name == "vdd_v") point_vdd_v[p] = value;
    else if (name == "lsb_a") lsb_a[p] = value;
    else if (name == "bit0_a") bit_a[p][0] = value;
    else if (name == "bit1_a") bit_a[p][1] = value;
    else if (name == "bit2_a") bit_a[p][2] = value;
    else if (name == "bit3_a") bit_a[p][3] = value;
    else if (name == "bit4_a") bit_a[p][4] = value;
    else if (name == "bit5_a") bit_a[p][5] = value;
    else if (name == "tail0_a") tail0_a[p] = value;
    else if (name == "exponent1") exponent1[p] = value;
    else if (name == "exponent2") exponent2[p] = value;
    else if (name == "core0_db") core_db[p][0] = value;
    else if (name == "core1_db") core_db[p][1] = value;
    else if (name == "core2_db") core_db[p][2] = value;
    else if (name == "core3_db") core_db[p][3] = value;
    else if (name == "input_db") input_db[p] = value;
    else if (name == "buffer_db") buffer_db[p] = value;
    else if (name == "pole_hz" && p == 0) pole_hz = value;
    else if (name == "limit_v" && p == 0) limit_v = value;
    else if (name == "pole_hz" || name == "limit_v") $fatal(1, "model: %0s: %0s only at point 0", path, name);
    else $fatal(1, "model: %0s: unknown name in: %0s", path, line);
    set_fields[p] += 1;
  endtask

  // a first field that starts with # makes a comment line
  task automatic take_line(input string path, input string line);
    string first;
    split(line);
    if (fields.size() != 0) first = fields[0];
    if (fields.size() != 0 && first[0] != "#") take(path, line);
  endtask

  task automatic load(input string path);
    integer fd, c;
    byte character;
    string line;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %0s", path);
    keys.delete();
    for (int k = 0; k < POINTS; k++) set_fields[k] = 0;

    // read by character, because icarus 12 takes only a reg in $fgets
    line = "";
    c = $fgetc(fd);
    while (c != -1) begin
      if (c == 10) begin
        take_line(path, line);
        line = "";
      end else begin
        character = c[7:0];
        line = $sformatf("%0s%c", line, character);
      end
      c = $fgetc(fd);
    end
    take_line(path, line);
    $fclose(fd);

    // the corner, then either all four points of its axes or none of them
    spans = set_fields[1] != 0;
    for (int k = 0; k < POINTS; k++)
      if (set_fields[k] != (k == 0 ? 20 : spans ? 18 : 0))
        $fatal(1, "model: %0s: point %0d has %0d fields", path, k, set_fields[k]);
    if (spans && (point_temp_c[1] == point_temp_c[0] || point_temp_c[2] == point_temp_c[0] || point_temp_c[1] == point_temp_c[2]
        || point_vdd_v[3] == point_vdd_v[0] || point_vdd_v[4] == point_vdd_v[0] || point_vdd_v[3] == point_vdd_v[4]))
      $fatal(1, "model: %0s: the points do not span temperature and supply", path);
    if (pole_hz <= 0.0 || limit_v <= 0.0)
      $fatal(1, "model: %0s: pole and limit must be positive", path);
    loaded = 1;
  endtask

  // the offset is the user's choice within the datasheet's bound, not a simulated draw
  initial
    if (!(OFFSET_V >= -OFFSET_BOUND_V && OFFSET_V <= OFFSET_BOUND_V))
      $fatal(1, "model: OFFSET_V of %g V is outside +-%g V", OFFSET_V, OFFSET_BOUND_V);

  // small-signal gain
  always @* begin
    if (!loaded) gain_db = 0.0;
    else if (pd) gain_db = -200.0;
    else gain_db = word_gain_db(gain_word, temp_c, vdd_v);
  end

  // large signal: tanh limit at the core, then the single pole
  real settled = 0.0;
  real state = 0.0;
  real alpha;

  // vout is written nonblocking, so a reader that wakes at the same time sees one value in every simulator
  always #(STEP_NS) begin
    if (loaded) begin
      alpha = 1.0 - $exp(-2.0 * PI * pole_hz * STEP_NS * 1.0e-9);
      settled = pd ? 0.0 : limit_v * $tanh(10.0 ** (gain_at_db(0.0) / 20.0) * vin / limit_v);
      state = state + alpha * (settled - state);
      vout <= pd ? 0.0 : state + OFFSET_V;
    end
  end

endmodule
