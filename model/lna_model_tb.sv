`timescale 1ps / 1fs

module lna_model_tb;

  // 25 ps steps, so a 1 us record is 40000 samples and one beat period
  localparam real sample_step = 25e-12;
  localparam real half_step_ps = 12.5;
  localparam integer record = 40000;

  // tone and product bins in MHz
  localparam integer bin_im3_low = 2439;
  localparam integer bin_low = 2440;
  localparam integer bin_high = 2441;
  localparam integer bin_im3_high = 2442;

  localparam real boltzmann = 1.380649e-23;
  localparam real t0 = 290.0;
  localparam real r0 = 50.0;
  localparam real pi = 3.141592653589793;

  localparam integer line_bytes = 1024;

  logic clock = 0;
  logic en = 0;
  logic gain = 1;
  logic noise_on = 0;
  real x = 0.0;
  real y;

  lna_model #(.sample_step(sample_step), .seed(1)) dut (
    .clock(clock), .en(en), .gain(gain), .noise_on(noise_on), .x(x), .y(y)
  );

  integer failures = 0;

  localparam integer parameter_count = 8;

  real a1, a2, a3, nf_given;
  real a1_low, a2_low, a3_low, nf_low_given;
  bit given[0:parameter_count - 1];

  integer measured_bins[0:3];
  real spectrum[0:3];
  real variance;
  integer unfinished;

  real gain_db, gain_large_db, iip3_dbm, nf_db;
  real gain_low_db, iip3_low_dbm, nf_low_db;

  task fail(input string reason);
    $display("lna_model_tb: FAIL %s", reason);
    failures = failures + 1;
  endtask

  function automatic bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real dbm(input real amplitude);
    return 10.0 * $log10(amplitude ** 2 / (2.0 * r0) / 1e-3);
  endfunction

  // parameter file

  function automatic bit blank(input byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string trim(input string text);
    integer first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && blank(text[first])) first = first + 1;
    while (last >= first && blank(text[last])) last = last - 1;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  // plain decimal with an optional exponent, so nan, inf and trailing text are refused
  function automatic bit number(input string text);
    integer i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i = i + 1;
    while (i < text.len() && digit(text[i])) begin
      i = i + 1;
      digits = digits + 1;
    end
    if (i < text.len() && text[i] == ".") begin
      i = i + 1;
      while (i < text.len() && digit(text[i])) begin
        i = i + 1;
        digits = digits + 1;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i = i + 1;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i = i + 1;
      digits = 0;
      while (i < text.len() && digit(text[i])) begin
        i = i + 1;
        digits = digits + 1;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic integer parameter_index(input string name);
    if (name == "a1") return 0;
    if (name == "a2") return 1;
    if (name == "a3") return 2;
    if (name == "nf_db") return 3;
    if (name == "a1_low") return 4;
    if (name == "a2_low") return 5;
    if (name == "a3_low") return 6;
    if (name == "nf_low_db") return 7;
    return -1;
  endfunction

  function automatic string parameter_name(input integer index);
    case (index)
      0: return "a1";
      1: return "a2";
      2: return "a3";
      3: return "nf_db";
      4: return "a1_low";
      5: return "a2_low";
      6: return "a3_low";
      default: return "nf_low_db";
    endcase
  endfunction

  task store(input integer index, input real value);
    case (index)
      0: a1 = value;
      1: a2 = value;
      2: a3 = value;
      3: nf_given = value;
      4: a1_low = value;
      5: a2_low = value;
      6: a3_low = value;
      default: nf_low_given = value;
    endcase
  endtask

  task parse_line(input string file, input integer line_number, input string line);
    string text, name, value_text;
    integer equals, index;
    real value;

    text = trim(line);
    if (text.len() > 0 && text[0] != "#") begin
      equals = -1;
      for (integer i = text.len() - 1; i >= 0; i = i - 1)
        if (text[i] == "=") equals = i;

      if (equals < 0) begin
        fail($sformatf("%s line %0d is not 'name = number': %s", file, line_number, text));
      end else begin
        name = "";
        value_text = "";
        if (equals > 0) name = trim(text.substr(0, equals - 1));
        if (equals < text.len() - 1) value_text = trim(text.substr(equals + 1, text.len() - 1));
        index = parameter_index(name);
        if (index < 0) begin
          fail($sformatf("%s line %0d: unknown parameter '%s'", file, line_number, name));
        end else if (given[index]) begin
          fail($sformatf("%s line %0d: %s given again", file, line_number, name));
        end else begin
          given[index] = 1;
          value = value_text.atoreal();
          if (!number(value_text))
            fail($sformatf("%s line %0d: %s is not a number: '%s'", file, line_number, name, value_text));
          else if (!finite(value))
            fail($sformatf("%s line %0d: %s is not finite: %s", file, line_number, name, value_text));
          else
            store(index, value);
        end
      end
    end
  endtask

  task read_parameters;
    string file;
    reg [8 * line_bytes - 1:0] buffer;
    integer descriptor, count, line_number;

    if (!$value$plusargs("params=%s", file)) begin
      fail("no parameter file, give +params=FILE");
    end else begin
      descriptor = $fopen(file, "r");
      if (descriptor == 0) begin
        fail($sformatf("cannot open %s", file));
      end else begin
        line_number = 0;
        buffer = 0;
        count = $fgets(buffer, descriptor);
        while (count > 0) begin
          line_number = line_number + 1;
          if (count >= line_bytes) begin
            fail($sformatf("%s line %0d is too long", file, line_number));
            count = 0;
          end else begin
            parse_line(file, line_number, string'(buffer));
            buffer = 0;
            count = $fgets(buffer, descriptor);
          end
        end
        $fclose(descriptor);

        for (integer i = 0; i < parameter_count; i = i + 1)
          if (!given[i]) fail($sformatf("%s has no %s", file, parameter_name(i)));

        if (failures == 0) begin
          if (!(a1 > 0.0)) fail($sformatf("%s: a1 = %g, must be above 0", file, a1));
          if (a3 == 0.0) fail($sformatf("%s: a3 = 0 has no intercept to measure", file));
          if (nf_given < 0.0) fail($sformatf("%s: nf_db = %g, must not be negative", file, nf_given));
          if (!(a1_low > 0.0)) fail($sformatf("%s: a1_low = %g, must be above 0", file, a1_low));
          if (a3_low == 0.0) fail($sformatf("%s: a3_low = 0 has no intercept to measure", file));
          if (nf_low_given < 0.0)
            fail($sformatf("%s: nf_low_db = %g, must not be negative", file, nf_low_given));
        end
      end
    end
  endtask

  // sampling

  task step(input real value);
    x = value;
    #(half_step_ps) clock = 1;
    #(half_step_ps) clock = 0;
  endtask

  function automatic real tone(input integer bin, input integer sample);
    return $cos(2.0 * pi * ((bin * sample) % record) / record);
  endfunction

  // one record of two cosines, with the output amplitude at every bin and the output variance
  task measure(input real amplitude_low, input real amplitude_high, input logic noise);
    real sum, square, phase;
    real in_phase[0:3], quadrature[0:3];

    noise_on = noise;
    sum = 0.0;
    square = 0.0;
    unfinished = 0;
    for (integer k = 0; k < 4; k = k + 1) begin
      in_phase[k] = 0.0;
      quadrature[k] = 0.0;
    end

    for (integer i = 0; i < record; i = i + 1) begin
      step(amplitude_low * tone(bin_low, i) + amplitude_high * tone(bin_high, i));
      if (!finite(y)) unfinished = unfinished + 1;
      sum = sum + y;
      square = square + y * y;
      for (integer k = 0; k < 4; k = k + 1) begin
        phase = 2.0 * pi * ((measured_bins[k] * i) % record) / record;
        in_phase[k] = in_phase[k] + y * $cos(phase);
        quadrature[k] = quadrature[k] - y * $sin(phase);
      end
    end

    for (integer k = 0; k < 4; k = k + 1)
      spectrum[k] = 2.0 * $sqrt(in_phase[k] ** 2 + quadrature[k] ** 2) / record;
    variance = square / record - (sum / record) ** 2;
    noise_on = 0;
  endtask

  task check_samples(input string name);
    if (unfinished > 0)
      fail($sformatf("%0d of %0d output samples of the %s record are not finite", unfinished, record, name));
  endtask

  // every product up to third order must stay below half the sample rate
  task check_aliasing;
    integer frequency;
    for (integer m = -3; m <= 3; m = m + 1)
      for (integer n = -3; n <= 3; n = n + 1)
        if ((m < 0 ? -m : m) + (n < 0 ? -n : n) <= 3) begin
          frequency = m * bin_low + n * bin_high;
          if (frequency < 0) frequency = -frequency;
          if (2 * frequency >= record)
            fail($sformatf("product (%0d, %0d) at %0d MHz aliases", m, n, frequency));
        end
  endtask

  // enable
  task check_enable;
    integer wrong;
    logic mode[0:2];

    mode[0] = 1;
    mode[1] = 0;
    mode[2] = 1'bx;
    en = 0;
    for (integer m = 0; m < 3; m = m + 1) begin
      wrong = 0;
      gain = mode[m];
      for (integer i = 0; i < 8; i = i + 1) begin
        step(0.01 * tone(bin_low, i));
        if (y != 0.0) wrong = wrong + 1;
      end
      if (wrong > 0) fail($sformatf("output is not 0 with en low and gain %b", gain));
    end
    gain = 1;

    wrong = 0;
    en = 1'bx;
    for (integer i = 0; i < 4; i = i + 1) begin
      step(0.01 * tone(bin_low, i));
      if (finite(y)) wrong = wrong + 1;
    end
    en = 1'bz;
    for (integer i = 0; i < 4; i = i + 1) begin
      step(0.01 * tone(bin_low, i));
      if (finite(y)) wrong = wrong + 1;
    end
    if (wrong > 0) fail("output is finite with en unknown");

    en = 1;
  endtask

  // mode select
  function automatic real cubic(input real linear, input real square, input real cube, input real value);
    return linear * value + square * value ** 2 + cube * value ** 3;
  endfunction

  function automatic bit close(input real value, input real expected);
    return magnitude(value - expected) <= 1e-9 * magnitude(expected) + 1e-15;
  endfunction

  task check_gain_unknown;
    integer wrong;

    wrong = 0;
    gain = 1'bx;
    for (integer i = 0; i < 4; i = i + 1) begin
      step(0.01 * tone(bin_low, i));
      if (finite(y)) wrong = wrong + 1;
    end
    gain = 1'bz;
    for (integer i = 0; i < 4; i = i + 1) begin
      step(0.01 * tone(bin_low, i));
      if (finite(y)) wrong = wrong + 1;
    end
    if (wrong > 0) fail("output is finite with gain unknown");
    gain = 1;
  endtask

  // the first sample after each edge of gain must follow the new mode
  task check_switching;
    real amplitude, value;
    integer late;

    amplitude = 0.01 * $sqrt(magnitude(a1_low / a3_low));
    late = 0;
    for (integer i = 0; i < 24; i = i + 1) begin
      gain = (i / 8) % 2 == 0;
      value = amplitude * tone(bin_low, i);
      step(value);
      if (gain === 1'b1 && !close(y, cubic(a1, a2, a3, value))) late = late + 1;
      if (gain === 1'b0 && !close(y, cubic(a1_low, a2_low, a3_low, value))) late = late + 1;
    end
    if (late > 0) fail($sformatf("%0d of 24 samples do not follow gain", late));
    gain = 1;
  endtask

  real intercept, two_tone_amplitude, small_amplitude, large_amplitude, gain_linear, factor, fundamental, product;
  real expected_gain_db, expected_iip3_dbm;
  real intercept_low, gain_low_linear;

  initial begin
    measured_bins[0] = bin_im3_low;
    measured_bins[1] = bin_low;
    measured_bins[2] = bin_high;
    measured_bins[3] = bin_im3_high;

    read_parameters;
    if (failures > 0) $fatal(1, "lna_model_tb: stopped on the parameter file");

    check_aliasing;
    dut.configure(a1, a2, a3, nf_given);
    dut.configure_low(a1_low, a2_low, a3_low, nf_low_given);
    check_enable;
    check_gain_unknown;
    check_switching;

    // levels from the fitted cubic
    intercept = $sqrt(4.0 / 3.0 * magnitude(a1 / a3));
    two_tone_amplitude = intercept * 10.0 ** (-30.0 / 20.0);
    small_amplitude = intercept * 10.0 ** (-40.0 / 20.0);
    large_amplitude = intercept * $sqrt(1.0 - 10.0 ** (-1.0 / 20.0));

    // two tones
    measure(two_tone_amplitude, two_tone_amplitude, 0);
    check_samples("two-tone");
    fundamental = (spectrum[1] + spectrum[2]) / 2.0;
    product = (spectrum[0] + spectrum[3]) / 2.0;
    iip3_dbm = dbm(two_tone_amplitude) + 10.0 * $log10(fundamental / product);

    // small and large tone
    measure(small_amplitude, 0.0, 0);
    check_samples("small-tone");
    gain_linear = spectrum[1] / small_amplitude;
    gain_db = 20.0 * $log10(gain_linear);

    measure(large_amplitude, 0.0, 0);
    check_samples("large-tone");
    gain_large_db = 20.0 * $log10(spectrum[1] / large_amplitude);

    // noise floor, input-referred through the small-tone gain
    // the source is noiseless here, so the whole floor is the model's excess noise
    measure(0.0, 0.0, 1);
    check_samples("noise");
    factor = 1.0 + variance * 2.0 * sample_step / (gain_linear ** 2 * boltzmann * t0 * r0);
    nf_db = 10.0 * $log10(factor);

    // low gain, with no compression check because a bypass may expand
    gain = 0;
    intercept_low = $sqrt(4.0 / 3.0 * magnitude(a1_low / a3_low));
    two_tone_amplitude = intercept_low * 10.0 ** (-30.0 / 20.0);
    small_amplitude = intercept_low * 10.0 ** (-40.0 / 20.0);

    measure(two_tone_amplitude, two_tone_amplitude, 0);
    check_samples("low-gain two-tone");
    fundamental = (spectrum[1] + spectrum[2]) / 2.0;
    product = (spectrum[0] + spectrum[3]) / 2.0;
    iip3_low_dbm = dbm(two_tone_amplitude) + 10.0 * $log10(fundamental / product);

    measure(small_amplitude, 0.0, 0);
    check_samples("low-gain small-tone");
    gain_low_linear = spectrum[1] / small_amplitude;
    gain_low_db = 20.0 * $log10(gain_low_linear);

    measure(0.0, 0.0, 1);
    check_samples("low-gain noise");
    factor = 1.0 + variance * 2.0 * sample_step / (gain_low_linear ** 2 * boltzmann * t0 * r0);
    nf_low_db = 10.0 * $log10(factor);
    gain = 1;

    $display("gain_db = %.4f", gain_db);
    $display("gain_large_db = %.4f", gain_large_db);
    $display("iip3_dbm = %.4f", iip3_dbm);
    $display("nf_db = %.4f", nf_db);
    $display("gain_low_db = %.4f", gain_low_db);
    $display("iip3_low_dbm = %.4f", iip3_low_dbm);
    $display("nf_low_db = %.4f", nf_low_db);

    // checks, written so that NaN fails them
    expected_gain_db = 20.0 * $log10(a1);
    expected_iip3_dbm = dbm(intercept);
    if (!(magnitude(gain_db - expected_gain_db) <= 0.05))
      fail($sformatf("gain_db %.4f is not within 0.05 dB of %.4f", gain_db, expected_gain_db));
    if (!(magnitude(iip3_dbm - expected_iip3_dbm) <= 0.2))
      fail($sformatf("iip3_dbm %.4f is not within 0.2 dB of %.4f", iip3_dbm, expected_iip3_dbm));
    if (!(magnitude(nf_db - nf_given) <= 0.3))
      fail($sformatf("nf_db %.4f is not within 0.3 dB of %.4f", nf_db, nf_given));
    if (!(gain_large_db < gain_db))
      fail($sformatf("gain_large_db %.4f is not below gain_db %.4f, a3 does not compress", gain_large_db, gain_db));

    expected_gain_db = 20.0 * $log10(a1_low);
    expected_iip3_dbm = dbm(intercept_low);
    if (!(magnitude(gain_low_db - expected_gain_db) <= 0.05))
      fail($sformatf("gain_low_db %.4f is not within 0.05 dB of %.4f", gain_low_db, expected_gain_db));
    if (!(magnitude(iip3_low_dbm - expected_iip3_dbm) <= 0.2))
      fail($sformatf("iip3_low_dbm %.4f is not within 0.2 dB of %.4f", iip3_low_dbm, expected_iip3_dbm));
    if (!(magnitude(nf_low_db - nf_low_given) <= 0.3))
      fail($sformatf("nf_low_db %.4f is not within 0.3 dB of %.4f", nf_low_db, nf_low_given));

    if (failures > 0) $fatal(1, "lna_model_tb: %0d checks failed", failures);
    $display("lna_model_tb: PASS");
  end

endmodule
