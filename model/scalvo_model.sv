`timescale 1ns / 1ps

module scalvo_model #(
  parameter real STEP_NS = 0.05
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
  real offset_v;
  real limit_v;
  bit  loaded = 0;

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

  function automatic real word_gain_db(logic [5:0] word, real t, real v);
    real g0 = point_gain_db(0, word);
    real wt1 = lagrange(t, point_temp_c[0], point_temp_c[1], point_temp_c[2]);
    real wt2 = lagrange(t, point_temp_c[0], point_temp_c[2], point_temp_c[1]);
    real wv3 = lagrange(v, point_vdd_v[0], point_vdd_v[3], point_vdd_v[4]);
    real wv4 = lagrange(v, point_vdd_v[0], point_vdd_v[4], point_vdd_v[3]);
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

  // strings read by %s sit at the low end of the register
  function automatic logic [7:0] leading(logic [8*32-1:0] word);
    for (int k = 31; k >= 0; k--)
      if (word[8*k +: 8] != 0) return word[8*k +: 8];
    return 0;
  endfunction

  task automatic load(input string path);
    integer fd, count, p, seen;
    real value;
    reg [8*256-1:0] line;
    reg [8*32-1:0] name, rest;
    int set_fields [0:POINTS-1];

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %0s", path);
    for (int k = 0; k < POINTS; k++) set_fields[k] = 0;
    seen = 0;
    while ($fgets(line, fd)) begin
      if ($sscanf(line, "%s", name) != 1 || leading(name) == "#") continue;
      count = $sscanf(line, "%d %s %f %s", p, name, value, rest);
      if (count != 3 || p < 0 || p >= POINTS || !finite(value))
        $fatal(1, "model: %0s: garbled line: %0s", path, line);
      case (name)
        "temp_c":    point_temp_c[p] = value;
        "vdd_v":     point_vdd_v[p] = value;
        "lsb_a":     lsb_a[p] = value;
        "bit0_a":    bit_a[p][0] = value;
        "bit1_a":    bit_a[p][1] = value;
        "bit2_a":    bit_a[p][2] = value;
        "bit3_a":    bit_a[p][3] = value;
        "bit4_a":    bit_a[p][4] = value;
        "bit5_a":    bit_a[p][5] = value;
        "tail0_a":   tail0_a[p] = value;
        "exponent1": exponent1[p] = value;
        "exponent2": exponent2[p] = value;
        "core0_db":  core_db[p][0] = value;
        "core1_db":  core_db[p][1] = value;
        "core2_db":  core_db[p][2] = value;
        "core3_db":  core_db[p][3] = value;
        "input_db":  input_db[p] = value;
        "buffer_db": buffer_db[p] = value;
        "pole_hz":   if (p == 0) pole_hz = value; else $fatal(1, "model: pole_hz only at point 0");
        "offset_v":  if (p == 0) offset_v = value; else $fatal(1, "model: offset_v only at point 0");
        "limit_v":   if (p == 0) limit_v = value; else $fatal(1, "model: limit_v only at point 0");
        default:     $fatal(1, "model: %0s: unknown name in: %0s", path, line);
      endcase
      set_fields[p] += 1;
      seen += 1;
    end
    $fclose(fd);

    for (int k = 0; k < POINTS; k++)
      if (set_fields[k] != (k == 0 ? 21 : 18))
        $fatal(1, "model: %0s: point %0d has %0d fields", path, k, set_fields[k]);
    if (point_temp_c[1] == point_temp_c[0] || point_temp_c[2] == point_temp_c[0] || point_temp_c[1] == point_temp_c[2]
        || point_vdd_v[3] == point_vdd_v[0] || point_vdd_v[4] == point_vdd_v[0] || point_vdd_v[3] == point_vdd_v[4])
      $fatal(1, "model: %0s: the points do not span temperature and supply", path);
    if (pole_hz <= 0.0 || limit_v <= 0.0)
      $fatal(1, "model: %0s: pole and limit must be positive", path);
    loaded = 1;
  endtask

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

  always #(STEP_NS) begin
    if (loaded) begin
      alpha = 1.0 - $exp(-2.0 * PI * pole_hz * STEP_NS * 1.0e-9);
      settled = pd ? 0.0 : limit_v * $tanh(10.0 ** (gain_at_db(0.0) / 20.0) * vin / limit_v);
      state = state + alpha * (settled - state);
      vout = pd ? 0.0 : state + offset_v;
    end
  end

endmodule
