// -----------------------------------------------------------------------------
// nutgbandamp_model.sv  real-number model of the macro
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module nutgbandamp_model (
  input  logic       pd,
  input  logic [5:0] en,
  input  logic       den,
  input  logic [6:0] sel,
  input  logic       cen,
  output logic       inlo,
  output logic       inhi
);

  // test states
  nutgbandamp_teststate test (
    .pd   (pd),
    .en   (en),
    .den  (den),
    .sel  (sel),
    .cen  (cen),
    .inlo (inlo),
    .inhi (inhi)
  );

  // ---------------------------------------------------------------------------
  // chain at 180 GHz
  // ---------------------------------------------------------------------------
  // Every block is a two-port in chain (ABCD) form with its noise as the
  // correlation of an input voltage v and current i: cvv = <|v|^2>,
  // cii = <|i|^2>, cvi = <v i*>, single-sided, at the block's own temperature.

  localparam int  BLOCKS    = 14;
  localparam int  DETECTOR  = 12;      // shunt at C6, between stage 6 and the output network
  localparam real Z0        = 50.0;
  localparam real BOLTZMANN = 1.38064852e-23;   // ngspice 45's own value
  localparam real T0        = 290.0;
  localparam real PI        = 3.14159265358979;

  string block_name [0:BLOCKS-1] = '{
    "input", "stage1", "net12", "stage2", "net23", "stage3", "net34",
    "stage4", "net45", "stage5", "net56", "stage6", "detector", "output"};

  real a_re [0:BLOCKS-1], a_im [0:BLOCKS-1], b_re [0:BLOCKS-1], b_im [0:BLOCKS-1];
  real c_re [0:BLOCKS-1], c_im [0:BLOCKS-1], d_re [0:BLOCKS-1], d_im [0:BLOCKS-1];
  real cvv [0:BLOCKS-1], cii [0:BLOCKS-1], cvi_re [0:BLOCKS-1], cvi_im [0:BLOCKS-1];

  // detector, tt values of det alone: the settled rise of DET at two tone
  // amplitudes on IN (C6)
  real det_quiet_v          = 0.275;
  real det_tau_ns           = 0.45;
  real det_point_v [0:1]    = '{10.0e-3, 40.0e-3};
  real det_point_rise [0:1] = '{6.5e-3, 104.0e-3};

  // tone at RFIN, available power from 50 ohm
  real  tone_dbm = -35.0;
  logic tone_on  = 1'b0;

  // figures
  real s21_re, s21_im, s21_db;
  real noise_factor, nf_db;
  real det_node_v;                     // C6 amplitude for the tone
  real det_rise_v;
  int  parameters_read = 0;

  // ---------------------------------------------------------------------------
  // complex helpers
  // ---------------------------------------------------------------------------

  function automatic real mul_re(input real ar, ai, br, bi);
    return ar * br - ai * bi;
  endfunction

  function automatic real mul_im(input real ar, ai, br, bi);
    return ar * bi + ai * br;
  endfunction

  function automatic real div_re(input real ar, ai, br, bi);
    return (ar * br + ai * bi) / (br * br + bi * bi);
  endfunction

  function automatic real div_im(input real ar, ai, br, bi);
    return (ai * br - ar * bi) / (br * br + bi * bi);
  endfunction

  // ---------------------------------------------------------------------------
  // cascade
  // ---------------------------------------------------------------------------
  // The running product T of the blocks before block k refers block k's noise
  // to the chain's input: N += T Ck T^H, then T = T Ak.

  real t_re [0:3], t_im [0:3];         // A B C D of the running product
  real n_vv, n_ii, n_vi_re, n_vi_im;   // its input-referred noise

  task automatic cascade(input int first, input int last);
    real ar, ai, br, bi, cr, ci, dr, di;
    real p_re [0:3], p_im [0:3];
    real avr, avi, bvr, bvi, cvr, cvi_i, dvr, dvi;
    for (int j = 0; j < 4; j++) begin
      t_re[j] = (j == 0 || j == 3) ? 1.0 : 0.0;
      t_im[j] = 0.0;
    end
    n_vv = 0.0; n_ii = 0.0; n_vi_re = 0.0; n_vi_im = 0.0;

    for (int k = first; k <= last; k++) begin
      ar = t_re[0]; ai = t_im[0]; br = t_re[1]; bi = t_im[1];
      cr = t_re[2]; ci = t_im[2]; dr = t_re[3]; di = t_im[3];

      // noise of block k through T: rows (A, B) and (C, D) against [v; i]
      // (A cvv + B cvi*), (A cvi + B cii), and the same for C, D
      avr = ar * cvv[k] + mul_re(br, bi, cvi_re[k], -cvi_im[k]);
      avi = ai * cvv[k] + mul_im(br, bi, cvi_re[k], -cvi_im[k]);
      bvr = mul_re(ar, ai, cvi_re[k], cvi_im[k]) + br * cii[k];
      bvi = mul_im(ar, ai, cvi_re[k], cvi_im[k]) + bi * cii[k];
      cvr   = cr * cvv[k] + mul_re(dr, di, cvi_re[k], -cvi_im[k]);
      cvi_i = ci * cvv[k] + mul_im(dr, di, cvi_re[k], -cvi_im[k]);
      dvr = mul_re(cr, ci, cvi_re[k], cvi_im[k]) + dr * cii[k];
      dvi = mul_im(cr, ci, cvi_re[k], cvi_im[k]) + di * cii[k];
      n_vv    += mul_re(avr, avi, ar, -ai) + mul_re(bvr, bvi, br, -bi);
      n_ii    += mul_re(cvr, cvi_i, cr, -ci) + mul_re(dvr, dvi, dr, -di);
      n_vi_re += mul_re(avr, avi, cr, -ci) + mul_re(bvr, bvi, dr, -di);
      n_vi_im += mul_im(avr, avi, cr, -ci) + mul_im(bvr, bvi, dr, -di);

      // T = T Ak
      p_re[0] = mul_re(ar, ai, a_re[k], a_im[k]) + mul_re(br, bi, c_re[k], c_im[k]);
      p_im[0] = mul_im(ar, ai, a_re[k], a_im[k]) + mul_im(br, bi, c_re[k], c_im[k]);
      p_re[1] = mul_re(ar, ai, b_re[k], b_im[k]) + mul_re(br, bi, d_re[k], d_im[k]);
      p_im[1] = mul_im(ar, ai, b_re[k], b_im[k]) + mul_im(br, bi, d_re[k], d_im[k]);
      p_re[2] = mul_re(cr, ci, a_re[k], a_im[k]) + mul_re(dr, di, c_re[k], c_im[k]);
      p_im[2] = mul_im(cr, ci, a_re[k], a_im[k]) + mul_im(dr, di, c_re[k], c_im[k]);
      p_re[3] = mul_re(cr, ci, b_re[k], b_im[k]) + mul_re(dr, di, d_re[k], d_im[k]);
      p_im[3] = mul_im(cr, ci, b_re[k], b_im[k]) + mul_im(dr, di, d_re[k], d_im[k]);
      for (int j = 0; j < 4; j++) begin
        t_re[j] = p_re[j];
        t_im[j] = p_im[j];
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // figures between 50 ohm ports
  // ---------------------------------------------------------------------------

  task automatic chain_figures();
    real den_re, den_im;
    real front_re [0:3], front_im [0:3];
    real zin_re, zin_im, num_re, num_im, low_re, low_im;
    real ya_re, ya_im, yb_re, yb_im, emf_v;

    // S21 = 2 / (A + B/Z0 + C Z0 + D)
    cascade(0, BLOCKS - 1);
    den_re = t_re[0] + t_re[1] / Z0 + t_re[2] * Z0 + t_re[3];
    den_im = t_im[0] + t_im[1] / Z0 + t_im[2] * Z0 + t_im[3];
    s21_re = div_re(2.0, 0.0, den_re, den_im);
    s21_im = div_im(2.0, 0.0, den_re, den_im);
    s21_db = 10.0 * $log10(s21_re * s21_re + s21_im * s21_im);

    // F from a 50 ohm source, referred to 290 K
    noise_factor = 1.0 + (n_vv + Z0 * Z0 * n_ii + 2.0 * Z0 * n_vi_re)
                         / (4.0 * BOLTZMANN * T0 * Z0);
    nf_db = 10.0 * $log10(noise_factor);

    // load at C6: the detector and output network into 50 ohm
    cascade(DETECTOR, BLOCKS - 1);
    num_re = t_re[0] * Z0 + t_re[1];
    num_im = t_im[0] * Z0 + t_im[1];
    low_re = t_re[2] * Z0 + t_re[3];
    low_im = t_im[2] * Z0 + t_im[3];
    zin_re = div_re(num_re, num_im, low_re, low_im);
    zin_im = div_im(num_re, num_im, low_re, low_im);

    // C6 from the source EMF: V6 = Vs / (A + B/Zin + Z0 (C + D/Zin))
    cascade(0, DETECTOR - 1);
    for (int j = 0; j < 4; j++) begin
      front_re[j] = t_re[j];
      front_im[j] = t_im[j];
    end
    ya_re = div_re(front_re[1], front_im[1], zin_re, zin_im);
    ya_im = div_im(front_re[1], front_im[1], zin_re, zin_im);
    yb_re = div_re(front_re[3], front_im[3], zin_re, zin_im);
    yb_im = div_im(front_re[3], front_im[3], zin_re, zin_im);
    den_re = front_re[0] + ya_re + Z0 * (front_re[2] + yb_re);
    den_im = front_im[0] + ya_im + Z0 * (front_im[2] + yb_im);
    emf_v = $sqrt(8.0 * Z0 * 1.0e-3 * $pow(10.0, tone_dbm / 10.0));
    det_node_v = emf_v / $sqrt(den_re * den_re + den_im * den_im);

    det_rise_v = det_law(det_node_v);
  endtask

  // Square law below the lower point, and a power law through both points
  // above it. Points closer than 5 % in amplitude give no exponent, so the
  // square law holds throughout.
  function automatic real det_law(input real amplitude);
    real low_v, low_rise, high_v, high_rise, exponent;
    if (det_point_v[0] <= det_point_v[1]) begin
      low_v  = det_point_v[0];  low_rise  = det_point_rise[0];
      high_v = det_point_v[1];  high_rise = det_point_rise[1];
    end else begin
      low_v  = det_point_v[1];  low_rise  = det_point_rise[1];
      high_v = det_point_v[0];  high_rise = det_point_rise[0];
    end
    exponent = 2.0;
    if (high_v > 1.05 * low_v)
      exponent = $ln(high_rise / low_rise) / $ln(high_v / low_v);
    if (amplitude <= low_v)
      return low_rise * (amplitude / low_v) ** 2;
    return low_rise * (amplitude / low_v) ** exponent;
  endfunction

  // ---------------------------------------------------------------------------
  // parameters from the model bench
  // ---------------------------------------------------------------------------
  // +model_parameters=FILE names a table written at the corner: one line per
  // block in chain order, then the detector. A file that cannot be read in
  // full stops the run, so no figure comes from the defaults.

  task automatic read_parameters(input string path);
    int fd, count, index;
    reg [8*16-1:0] word, name;
    real values [0:11];
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open %0s", path);

    for (int k = 0; k < BLOCKS; k++) begin
      count = $fscanf(fd, "%s %d %s %e %e %e %e %e %e %e %e %e %e %e %e",
                      word, index, name, values[0], values[1], values[2], values[3],
                      values[4], values[5], values[6], values[7], values[8],
                      values[9], values[10], values[11]);
      if (count != 15 || word != "block" || index != k)
        $fatal(1, "model: %0s line %0d is not block %0d", path, k + 1, k);
      a_re[k] = values[0];  a_im[k] = values[1];
      b_re[k] = values[2];  b_im[k] = values[3];
      c_re[k] = values[4];  c_im[k] = values[5];
      d_re[k] = values[6];  d_im[k] = values[7];
      cvv[k]  = values[8];  cii[k]  = values[9];
      cvi_re[k] = values[10]; cvi_im[k] = values[11];
      parameters_read++;
    end

    count = $fscanf(fd, "%s %e %e %e %e %e %e", word, det_quiet_v, det_tau_ns,
                    det_point_v[0], det_point_rise[0], det_point_v[1], det_point_rise[1]);
    if (count != 7 || word != "detector" || det_tau_ns <= 0.0
        || det_point_v[0] <= 0.0 || det_point_v[1] <= 0.0
        || det_point_rise[0] <= 0.0 || det_point_rise[1] <= 0.0)
      $fatal(1, "model: %0s has no usable detector line", path);
    parameters_read++;
    $fclose(fd);
  endtask

  // Each block defaults to a noiseless thru, so the test states run without
  // a parameter file.
  task automatic thru_defaults();
    for (int k = 0; k < BLOCKS; k++) begin
      a_re[k] = 1.0; a_im[k] = 0.0; b_re[k] = 0.0; b_im[k] = 0.0;
      c_re[k] = 0.0; c_im[k] = 0.0; d_re[k] = 1.0; d_im[k] = 0.0;
      cvv[k] = 0.0; cii[k] = 0.0; cvi_re[k] = 0.0; cvi_im[k] = 0.0;
    end
  endtask

  initial begin
    string path;
    thru_defaults();
    if ($value$plusargs("model_parameters=%s", path))
      read_parameters(path);
    chain_figures();
  end

  always @(tone_dbm) chain_figures();

  // ---------------------------------------------------------------------------
  // detector output
  // ---------------------------------------------------------------------------
  // DET settles towards its target with the detector's slowest time
  // constant. The chain gives no tone to the detector unless every stage is
  // on, and DET sits at VSS while the detector is off.

  logic detector_on, chain_on;
  real  det_target_v;
  real  det_from_v  = 0.0;
  real  det_to_v    = 0.0;
  real  det_since_ns = 0.0;

  assign detector_on = den && !pd;
  assign chain_on    = (&en) && !pd;

  always @* begin
    if (!detector_on)
      det_target_v = 0.0;
    else if (chain_on && tone_on)
      det_target_v = det_quiet_v + det_rise_v;
    else
      det_target_v = det_quiet_v;
  end

  function automatic real det_at(input real time_ns);
    return det_to_v + (det_from_v - det_to_v) * $exp(-(time_ns - det_since_ns) / det_tau_ns);
  endfunction

  always @(det_target_v) begin
    det_from_v   = det_at($realtime);
    det_to_v     = det_target_v;
    det_since_ns = $realtime;
  end

endmodule
