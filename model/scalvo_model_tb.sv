`timescale 1ns / 1ps

module scalvo_model_tb #(
  parameter real OFFSET_V = 0.0
);

  localparam real STEP_NS = 0.25;
  localparam real MODEL_STEP_NS = 0.05;
  localparam real TONE_HZ = 10.0e6;
  localparam real PI = 3.141592653589793;
  localparam int SETTLE_CYCLES = 8;
  localparam int MEASURE_CYCLES = 8;

  logic [5:0] gain_word = 0;
  logic pd = 0;
  real temp_c, vdd_v, vin = 0.0;
  real vout, gain_db;
  string parameters, gains, compression;
  integer out, errors = 0;

  scalvo_model #(.STEP_NS(MODEL_STEP_NS), .OFFSET_V(OFFSET_V)) dut (
    .gain_word(gain_word), .pd(pd), .temp_c(temp_c), .vdd_v(vdd_v),
    .vin(vin), .vout(vout), .gain_db(gain_db)
  );

  function automatic bit finite(real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  // $realtime is read alone first, because within an expression verilator truncates it to whole time units
  function automatic real seconds();
    real now = $realtime;
    return now * 1.0e-9;
  endfunction

  task automatic fail(input string message);
    $display("model testbench: %0s", message);
    errors += 1;
  endtask

  // fundamental of vout by one dft bin, after the pole and the high end have settled
  task automatic tone(input real amplitude, output real fundamental);
    real c, s, t;
    int samples = int'(MEASURE_CYCLES / TONE_HZ / (STEP_NS * 1.0e-9));
    for (int k = 0; k < int'(SETTLE_CYCLES / TONE_HZ / (STEP_NS * 1.0e-9)); k++) begin
      vin = amplitude * $sin(2.0 * PI * TONE_HZ * seconds());
      #(STEP_NS);
    end
    c = 0.0;
    s = 0.0;
    for (int k = 0; k < samples; k++) begin
      t = seconds();
      vin = amplitude * $sin(2.0 * PI * TONE_HZ * t);
      #(STEP_NS);
      if (!finite(vout)) fail($sformatf("vout not finite at %0g V", amplitude));
      c += vout * $cos(2.0 * PI * TONE_HZ * t);
      s += vout * $sin(2.0 * PI * TONE_HZ * t);
    end
    fundamental = 2.0 * $sqrt(c * c + s * s) / samples;
    vin = 0.0;
  endtask

  // drive of the compression search at step k, multiplied up as a walk from 1 mv would
  function automatic real grid(int k);
    real amplitude = 1.0e-3;
    for (int j = 0; j < k; j++) amplitude = amplitude * 1.05;
    return amplitude;
  endfunction

  // mean of vout with no input
  task automatic quiet_output(output real mean);
    int samples = int'(MEASURE_CYCLES / TONE_HZ / (STEP_NS * 1.0e-9));
    vin = 0.0;
    #(SETTLE_CYCLES / TONE_HZ * 1.0e9);
    mean = 0.0;
    for (int k = 0; k < samples; k++) begin
      #(STEP_NS);
      mean += vout;
    end
    mean = mean / samples;
  endtask

  initial begin
    real output_offset, reference, point_gain, linear, amplitude, fundamental, last_out, last_db, compression_db;
    real below_db, below_out;
    int below, step;

    // every later delay is a whole number of model steps, so the testbench never wakes at the same time
    // as the model, and simulators that order those events differently give the same tones
    #(MODEL_STEP_NS / 2.0);

    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "model testbench: no +parameters=FILE");
    if (!$value$plusargs("gains=%s", gains)) $fatal(1, "model testbench: no +gains=FILE");
    dut.load(parameters);
    if (!$value$plusargs("temp=%f", temp_c)) temp_c = dut.point_temp_c[0];
    if (!$value$plusargs("vdd=%f", vdd_v)) vdd_v = dut.point_vdd_v[0];

    // all 64 words
    out = $fopen(gains, "w");
    if (out == 0) $fatal(1, "model testbench: cannot write %0s", gains);
    for (int word = 0; word < 64; word++) begin
      gain_word = word[5:0];
      #1;
      if ($isunknown(gain_word) || !finite(gain_db)) fail($sformatf("word %0d: gain not finite", word));
      reference = dut.gain_at_db(TONE_HZ);
      if (reference != gain_db) fail($sformatf("word %0d: 10 mhz gain %g against %g", word, reference, gain_db));
      if (temp_c == dut.point_temp_c[0] && vdd_v == dut.point_vdd_v[0]) begin
        point_gain = dut.point_gain_db(0, gain_word);
        if (point_gain != gain_db) fail($sformatf("word %0d: %g at the corner, %g at its point", word, gain_db, point_gain));
      end
      $fdisplay(out, "%0d %.9f", word, gain_db);
    end
    $fclose(out);

    // output offset at the top word, before any tone
    gain_word = 63;
    quiet_output(output_offset);
    if (!finite(output_offset) || output_offset - OFFSET_V > 1.0e-9 || OFFSET_V - output_offset > 1.0e-9)
      fail($sformatf("output offset %g V against %g V", output_offset, OFFSET_V));
    $display("model_offset_mv = %.4f", 1000.0 * output_offset);

    // large-signal output at the top word
    tone(1.0e-3, fundamental);
    if (fundamental <= 0.0) fail("no output tone at word 63");

    // power-down
    pd = 1;
    #1;
    if (gain_db > -100.0) fail("pd high still gives gain");
    pd = 0;

    // 1 db compression at word 63, output in differential mvpp
    if ($value$plusargs("compression=%s", compression)) begin
      tone(1.0e-4, fundamental);
      linear = fundamental / 1.0e-4;
      if (!finite(linear) || linear <= 0.0) fail("no linear-signal tone");
      // the first step of the 5 % grid from 1 mv that compresses by 1 db; compression only grows with
      // the drive, so strides of eight steps find the stretch it lies in without changing the step
      below = 0;
      below_db = 0.0;
      below_out = fundamental;
      compression_db = 0.0;
      while (compression_db > -1.0 && grid(below + 8) < 1.0) begin
        tone(grid(below + 8), fundamental);
        compression_db = 20.0 * $log10(fundamental / grid(below + 8) / linear);
        if (compression_db > -1.0) begin
          below = below + 8;
          below_db = compression_db;
          below_out = fundamental;
        end
      end

      // then one step at a time from the last stride that did not compress
      step = below;
      amplitude = grid(step);
      compression_db = below_db;
      fundamental = below_out;
      while (compression_db > -1.0 && amplitude < 1.0) begin
        last_db = compression_db;
        last_out = fundamental;
        step = step + 1;
        amplitude = grid(step);
        tone(amplitude, fundamental);
        compression_db = 20.0 * $log10(fundamental / amplitude / linear);
      end
      if (amplitude >= 1.0) fail("no 1 db compression below 1 v");

      // straight line between the two amplitudes around -1 db
      fundamental = last_out + (fundamental - last_out) * (-1.0 - last_db) / (compression_db - last_db);
      $display("model_p1db_mvpp = %.2f", 2000.0 * fundamental);
    end

    if (errors != 0) $fatal(1, "model testbench: %0d errors", errors);
    $display("model testbench: 64 words, no errors");
    $finish;
  end

endmodule
