// hogback_vco: real-number model of the oscillator, with the ports of the macro.
// The period follows the multivibrator's law T = 4*Vflip*Cx/I + 2*td. The reference sets the
// current as Vflip/R through the trim DAC, the tuning pair steers extra current into the timing
// nodes, and the core's flip voltage and switching delay follow the current. Every parameter is
// fitted at one corner (T_FIT, VDD_FIT) by benches/model.py. The defaults are its tt fit from the
// run that made the records in doc/records.

`timescale 1ns / 1fs

module hogback_vco #(
    // fit point
    parameter real T_FIT = 27.0,             // C, the corner's temperature
    parameter real VDD_FIT = 1.8,            // V, the corner's supply

    // reference, from the reference bench (benches/model_ref.sp)
    parameter real VREF = 0.20422,           // V, replica Vflip at the fit point
    parameter real VREF_TC1 = -0.0018326,    // 1/K
    parameter real VREF_TC2 = -1.3532e-06,   // 1/K^2
    parameter real VREF_SUPPLY = -0.007006,  // 1/V
    parameter real R_REF = 5339.0,           // ohm, Vflip over the core unit source's current
    parameter real R_TC1 = 0.00027225,       // 1/K
    parameter real R_TC2 = 1.6215e-06,       // 1/K^2
    parameter real R_SUPPLY = -0.013431,     // 1/V
    parameter real TAIL_TC = 0.00017059,     // 1/K, tuning tail against the unit source
    parameter real DAC_X = 0.034684,         // trim0 takes x of the stage-1 diode
    parameter real DAC_Y = 0.073495,         // trim1 adds y of the master
    parameter real DAC_A = 0.15686,          // stage-2 leg on trim2
    parameter real DAC_B = 0.33602,          // stage-2 leg on trim3
    parameter real DAC_C = 0.045081,         // stage-2 leg on trim2 and trim3

    // tuning pair, from the tuning-stage bench (benches/model_tune.sp)
    parameter real I_HALF = 8.4493e-05,      // A, each half tail at code 8
    parameter real R_DEG = 690.61,           // ohm, degeneration between the tails
    parameter real N_UT = 0.036407,          // V, slope factor times kT/q
    parameter real I_SPEC = 5.6665e-05,      // A, EKV specific current of a steering device
    parameter real V_OFFSET = 0.012685,      // V, input offset at a timing-node level of 1 V
    parameter real OFFSET_LEVEL = -0.021575, // V/V, offset against the timing-node level
    parameter real TAIL_SLOPE = 0.07644,     // 1/V, tails against the input
    parameter real C_TUNE = 3.2516e-14,      // F, tuning stage's load on a timing node, in the core bench

    // core, from the core bench (benches/model_core.sp)
    parameter real C_CORE = 1.2993e-12,      // F, capacitance the ramp slews, with C_TUNE
    parameter real I_UNIT = 3.3707e-05,      // A, core's own source current that slews Cx
    parameter real I_NOMINAL = 0.00011239,   // A, timing current at zero tuning
    parameter real VFLIP = 0.21585,          // V, flip voltage at I_NOMINAL
    parameter real VFLIP_LIN = 0.025851,     // V, per unit of I/I_NOMINAL
    parameter real VFLIP_LOG = 0.079524,     // V, per neper of I/I_NOMINAL
    parameter real Q_SW = 1.8787e-14,        // C, switching charge at I_NOMINAL
    parameter real Q_SW_LOG = -2.6346e-16,   // C, per neper of I/I_NOMINAL
    parameter real Q_SW_LOG2 = 2.6114e-15,   // C, per neper squared
    parameter real LEVEL = 1.0328,           // V, mean timing-node level at I_NOMINAL
    parameter real LEVEL_SLOPE = -819.13,    // V/A, against the timing current
    parameter real LEVEL_SUPPLY = 0.96003,   // V/V
    parameter real LEVEL_TC = 0.00062414,    // V/K
    parameter real FLIP_TC1 = -5.9767e-05,   // 1/K, flip voltage beyond the replica's
    parameter real FLIP_TC2 = -1.3153e-06,   // 1/K^2
    parameter real FLIP_SUPPLY1 = -0.038193, // 1/V
    parameter real FLIP_SUPPLY2 = 0.066628,  // 1/V^2
    parameter real FLIP_TRIM1 = -0.056883,   // per neper of the DAC gain against code 8
    parameter real FLIP_TRIM2 = -0.088428,   // per neper squared
    parameter real DELAY_TC1 = 0.0083957,    // 1/K, switching delay
    parameter real DELAY_TC2 = 3.0257e-05,   // 1/K^2
    parameter real DELAY_SUPPLY1 = -0.07362, // 1/V
    parameter real DELAY_SUPPLY2 = 1.2396,   // 1/V^2
    parameter real DELAY_TRIM1 = 0.085158,   // per neper of the DAC gain against code 8
    parameter real DELAY_TRIM2 = 0.62714     // per neper squared
) (
    input real vdd,
    input real vss,
    input logic en,
    input real vtune_p,
    input real vtune_n,
    input logic trim0,
    input logic trim1,
    input logic trim2,
    input logic trim3,
    output logic clk_p,
    output logic clk_n
);

  // die temperature in C, set by a testbench
  real temperature = T_FIT;

  function automatic real dac_gain(input logic b0, input logic b1, input logic b2, input logic b3);
    return (1.0 + DAC_Y * b1) / (1.0 - DAC_X * b0) * (1.0 + DAC_A * b2 + DAC_B * b3 + DAC_C * b2 * b3);
  endfunction

  // gate drive above threshold, EKV
  function automatic real gate_drive(input real current, input real n_ut);
    real ratio;
    ratio = $sqrt((current > 1e-18 ? current : 1e-18) / I_SPEC);
    return 2.0 * n_ut * $ln($exp(ratio) - 1.0 + 1e-300);
  endfunction

  // steered current: vd - offset = R_DEG*(i - tail) + Vgs(i) - Vgs(2*tail - i), by bisection
  function automatic real steered(input real vd, input real half, input real n_ut, input real offset);
    real tail, low, high, middle, error;
    integer step;
    tail = half * (1.0 + TAIL_SLOPE * vd);
    low = 0.0;
    high = 2.0 * tail;
    for (step = 0; step < 60; step = step + 1) begin
      middle = (low + high) / 2.0;
      error = R_DEG * (middle - tail) + gate_drive(middle, n_ut) - gate_drive(2.0 * tail - middle, n_ut) - (vd - offset);
      if (error > 0.0) high = middle;
      else low = middle;
    end
    return (low + high) / 2.0;
  endfunction

  function automatic real period_s(input real supply, input real vd, input real celsius,
                                   input logic b0, input logic b1, input logic b2, input logic b3);
    real dt, dv, dx, vref, r, scale, unit, half, n_ut, level, current, ratio, vflip, delay;
    integer pass;
    dt = celsius - T_FIT;
    dv = supply - VDD_FIT;

    // reference: I = Vflip/R through the DAC
    vref = VREF * (1.0 + VREF_TC1 * dt + VREF_TC2 * dt * dt) * (1.0 + VREF_SUPPLY * dv);
    r = R_REF * (1.0 + R_TC1 * dt + R_TC2 * dt * dt) * (1.0 + R_SUPPLY * dv);
    dx = $ln(dac_gain(b0, b1, b2, b3) / dac_gain(0, 0, 0, 1));
    scale = (vref / r) / (VREF / R_REF) * $exp(dx);
    unit = I_UNIT * scale;
    half = I_HALF * scale * (1.0 + TAIL_TC * dt);

    // tuning: the pair's offset follows the timing-node level, which follows the current
    n_ut = N_UT * (celsius + 273.15) / (T_FIT + 273.15);
    level = LEVEL + LEVEL_SUPPLY * dv + LEVEL_TC * dt;
    current = unit + steered(vd, half, n_ut, V_OFFSET + OFFSET_LEVEL * (level - 1.0));
    for (pass = 0; pass < 3; pass = pass + 1) begin
      level = LEVEL + LEVEL_SLOPE * (current - I_NOMINAL * scale) + LEVEL_SUPPLY * dv + LEVEL_TC * dt;
      current = unit + steered(vd, half, n_ut, V_OFFSET + OFFSET_LEVEL * (level - 1.0));
    end

    // core: flip voltage scaled with the replica's, in the current relative to nominal
    ratio = current / (I_NOMINAL * scale);
    vflip = (vref / VREF) * (VFLIP + VFLIP_LIN * (ratio - 1.0) + VFLIP_LOG * $ln(ratio))
            * (1.0 + FLIP_TC1 * dt + FLIP_TC2 * dt * dt + FLIP_SUPPLY1 * dv + FLIP_SUPPLY2 * dv * dv
               + FLIP_TRIM1 * dx + FLIP_TRIM2 * dx * dx);
    delay = (Q_SW + Q_SW_LOG * $ln(ratio) + Q_SW_LOG2 * $ln(ratio) * $ln(ratio)) / current
            * (1.0 + DELAY_TC1 * dt + DELAY_TC2 * dt * dt + DELAY_SUPPLY1 * dv + DELAY_SUPPLY2 * dv * dv
               + DELAY_TRIM1 * dx + DELAY_TRIM2 * dx * dx);
    return 4.0 * vflip * C_CORE / current + 2.0 * delay;
  endfunction

  // en low holds clk_p low and clk_n high, as the buffers do
  initial begin
    clk_p = 1'b0;
    clk_n = 1'b1;
  end

  // an unknown en or trim pin makes both clocks unknown
  always @(en)
    if (en === 1'b0) begin
      clk_p = 1'b0;
      clk_n = 1'b1;
    end else if (en !== 1'b1) begin
      clk_p = 1'bx;
      clk_n = 1'bx;
    end

  // each half period is computed from the inputs at its start
  always begin
    wait (en === 1'b1);
    if ((^{trim3, trim2, trim1, trim0}) === 1'bx) begin
      clk_p = 1'bx;
      clk_n = 1'bx;
      wait (en !== 1'b1 || (^{trim3, trim2, trim1, trim0}) !== 1'bx);
    end else begin
      #(0.5e9 * period_s(vdd - vss, vtune_p - vtune_n, temperature, trim0, trim1, trim2, trim3));
      if (en === 1'b1 && (^{trim3, trim2, trim1, trim0}) !== 1'bx) begin
        clk_p = (clk_p === 1'b0) ? 1'b1 : 1'b0;
        clk_n = ~clk_p;
      end
    end
  end

endmodule
