// Testbench of the gain block model, one range a run, writing one line per sample to +out=PATH

`timescale 1ps / 1fs

module gainstage_tb #(
  // model, passed to both ranges
  parameter real GAIN = -2.152,
  parameter real F0_GHZ = 16.66,
  parameter real Q = 0.496,
  parameter real VLIM = 0.548,
  parameter real SHARPNESS = 2.18,
  parameter real VOS = 0.0,
  parameter real VOCM = 1.454,
  parameter real CM_SLOPE = 0.985,
  parameter real VPD = 1.395,
  parameter int HIGH_RANGE = 1,
  parameter real STEP_PS = 1.0,

  // source and run
  parameter int MODE = 0,
  parameter real TONE_GHZ = 1.0,
  parameter real AMPLITUDE = 0.01,
  parameter real BIT_GBPS = 10.0,
  parameter real EDGE_PS = 20.0,
  parameter real VICM = 1.4,
  parameter real STOP_NS = 20.0,
  parameter real START_NS = 0.0,
  parameter real PD_NS = 10.0
);

  localparam real PI = 3.14159265358979323846;
  localparam real BIT_PS = 1000.0 / BIT_GBPS;

  real inp, inn, outp, outn;
  logic pd;

  gainstage_model #(
    .STEP_PS(STEP_PS),
    .HIGH_GAIN(GAIN), .HIGH_F0_GHZ(F0_GHZ), .HIGH_Q(Q), .HIGH_VLIM(VLIM), .HIGH_SHARPNESS(SHARPNESS),
    .HIGH_VOS(VOS), .HIGH_VOCM(VOCM), .HIGH_CM_SLOPE(CM_SLOPE),
    .LOW_GAIN(GAIN), .LOW_F0_GHZ(F0_GHZ), .LOW_Q(Q), .LOW_VLIM(VLIM), .LOW_SHARPNESS(SHARPNESS),
    .LOW_VOS(VOS), .LOW_VOCM(VOCM), .LOW_CM_SLOPE(CM_SLOPE),
    .VPD(VPD)
  ) dut (
    .inp(inp),
    .inn(inn),
    .outp(outp),
    .outn(outn),
    .range(HIGH_RANGE != 0),
    .pd(pd)
  );

  // PRBS7, x^7 + x^6 + 1, each bit the feedback of the register
  logic [6:0] prbs;
  int bit_index;
  real level, last_level;

  function automatic real prbs_source(input real time_ps);
    int index;
    logic feedback;
    real since_edge_ps;
    index = $rtoi($floor(time_ps / BIT_PS));
    while (bit_index < index) begin
      feedback = prbs[6] ^ prbs[5];
      prbs = {prbs[5:0], feedback};
      last_level = level;
      level = feedback ? AMPLITUDE : -AMPLITUDE;
      bit_index = bit_index + 1;
    end
    since_edge_ps = time_ps - bit_index * BIT_PS;
    if (bit_index == 0 || since_edge_ps >= EDGE_PS) return level;
    return last_level + (level - last_level) * since_edge_ps / EDGE_PS;
  endfunction

  function automatic real source(input real time_ps);
    if (MODE == 1) return prbs_source(time_ps);
    return AMPLITUDE * $sin(2.0 * PI * TONE_GHZ * 1.0e-3 * time_ps);
  endfunction

  // source and file
  string path;
  int file;
  longint sample;
  real sample_ps, vs;

  task automatic drive;
    sample_ps = sample * STEP_PS;
    vs = source(sample_ps);
    inp = VICM + vs / 2.0;
    inn = VICM - vs / 2.0;
    pd = MODE == 2 && sample_ps >= PD_NS * 1000.0;
  endtask

  // The source and the file move on half a step after the model samples, to avoid a race
  // between the two processes (at 17 GHz one step of skew is 6 degrees of phase).
  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "gainstage_tb: no output file, give +out=PATH");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "gainstage_tb: cannot open %s", path);
    $fdisplay(file, "# time_ps vs_d vout_d vout_cm");

    prbs = 7'h7f;
    bit_index = -1;
    sample = 0;
    drive();
    #(STEP_PS / 2.0);

    forever begin
      if (sample_ps >= START_NS * 1000.0)
        $fdisplay(file, "%.6e %.6e %.6e %.6e", sample_ps, vs, outp - outn, (outp + outn) / 2.0);
      sample = sample + 1;
      drive();
      #(STEP_PS);
    end
  end

  initial begin
    #(STOP_NS * 1000.0);
    $fclose(file);
    $finish;
  end

endmodule
