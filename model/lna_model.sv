`timescale 1ps / 1fs

module lna_model #(
  // no usable default, so noise without a given step comes out NaN
  parameter real sample_step = 0.0,
  parameter integer seed = 1
) (
  input  logic clock,
  input  logic en,
  input  logic gain,
  input  logic noise_on,
  input  real  x,
  output real  y
);

  localparam real boltzmann = 1.380649e-23;
  localparam real t0 = 290.0;
  localparam real r0 = 50.0;
  localparam real pi = 3.141592653589793;

  real a1, a2, a3;
  real sigma;
  real a1_low, a2_low, a3_low;
  real sigma_low;
  real n, u;
  real last_edge, period;
  bit configured = 0;
  bit configured_low = 0;
  integer state = seed;

  function automatic real not_a_number();
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  function automatic real noise_sigma(input real noise_figure_db);
    real factor;
    factor = 10.0 ** (noise_figure_db / 10.0);
    return $sqrt((factor - 1.0) * boltzmann * t0 * r0 / (2.0 * sample_step));
  endfunction

  // the output stays NaN until the coefficients of both modes have been given
  task configure(input real linear, input real square, input real cube, input real noise_figure_db);
    a1 = linear;
    a2 = square;
    a3 = cube;
    sigma = noise_sigma(noise_figure_db);
    configured = 1;
  endtask

  task configure_low(input real linear, input real square, input real cube, input real noise_figure_db);
    a1_low = linear;
    a2_low = square;
    a3_low = cube;
    sigma_low = noise_sigma(noise_figure_db);
    configured_low = 1;
  endtask

  // box-muller on the seeded stream, uniforms in (0, 1]
  function automatic real gaussian();
    real first, second;
    first = ($unsigned($random(state)) + 1.0) / 4294967296.0;
    second = ($unsigned($random(state)) + 1.0) / 4294967296.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * pi * second);
  endfunction

  initial begin
    y = not_a_number();
    last_edge = -1.0;
  end

  always @(posedge clock) begin
    if (noise_on === 1'b1) n = (gain === 1'b0 ? sigma_low : sigma) * gaussian();
    else if (noise_on === 1'b0) n = 0.0;
    else n = not_a_number();

    // sigma holds for sample_step only, so noise at any other clock period is refused
    period = ($realtime - last_edge) * 1e-12;
    if (noise_on === 1'b1 && last_edge >= 0.0
        && (period < 0.999999 * sample_step || period > 1.000001 * sample_step))
      n = not_a_number();
    last_edge = $realtime;

    u = x + n;

    // en low turns both modes off, so gain does not matter there
    if (!configured || !configured_low) y = not_a_number();
    else if (en === 1'b0) y = 0.0;
    else if (en !== 1'b1) y = not_a_number();
    else if (gain === 1'b1) y = a1 * u + a2 * u ** 2 + a3 * u ** 3;
    else if (gain === 1'b0) y = a1_low * u + a2_low * u ** 2 + a3_low * u ** 3;
    else y = not_a_number();
  end

endmodule
