// Real-number model of the sar_adc analog core: Cint with the OTA, the two sharing pairs and the
// comparator, driven by sar_ctrl's phase requests.
//
// Sampling freezes VIN on Cint together with its kT/C noise and the noise on Caz and A. Each
// integration adds the selected transfer unit's charge a·Cu/Cint to Vo, short by the loop's
// static error, plus the summing-node residue and the frozen offset of A. Both pairs then share,
// each with its halving error and with the charge that its transfer unit kept from the reset, and
// the comparator decides on Vo less the part of the last step not yet settled, with its offset
// and noise. Leakage drifts Vo at a fixed rate, so slow mode sees ten times the drift of fast
// mode. Parameters come from plusargs, so one compiled image serves every corner, and the
// defaults give an ideal converter.

`timescale 1ns / 10ps

module sar_adc_model (
    input  logic clk,
    input  logic track,
    input  logic integrate_en,
    input  logic compare_en,
    input  logic decision,
    input  logic fast_bias,
    input  real  vin,
    output logic comp
);

  // references
  real vrefp = 1.4;
  real vrefn = 0.4;
  real vcm = 0.9;

  // capacitors and their mismatch
  real unit_f = 100e-15;
  real unit_sigma = 0.0;

  // integrator
  real step_gain_error = 0.0;
  real step_shortfall_v = 0.0;
  real residue_v = 0.0;
  real settling_error = 0.0;
  real compare_kick_v = 0.0;
  real sample_offset_v = 0.0;

  // sharing pairs
  // A transfer unit reset to VCM keeps some injected charge, which differs with whether its U
  // plate was at A or at VSUM, so each pair has two reset levels.
  real halving_error_p = 0.0;
  real halving_error_n = 0.0;
  real reset_level_p_selected_v = 0.0;
  real reset_level_p_idle_v = 0.0;
  real reset_level_n_selected_v = 0.0;
  real reset_level_n_idle_v = 0.0;

  // noise, rms
  // sharing_noise_v[1] is the sampling kT/C, [2] to [8] what each integration adds. The OTA's
  // noise on A is frozen into Cint as each U plate leaves A, while the comparator sees the
  // whole of its output noise afresh at every decision.
  real az_noise_v = 0.0;
  real ota_noise_v = 0.0;
  real ota_output_noise_v = 0.0;
  real sharing_noise_v[1:8];

  // comparator
  real comp_offset_v = 0.0;
  real comp_noise_v = 0.0;

  // leakage
  real drift_v_per_s = 0.0;

  integer seed = 1;

  // state
  real c1, c2, c3, c4, cint;
  real a1, a2, a3, a4;
  real vo;
  real a_offset;
  real last_step;
  realtime last_time;
  integer integrations;
  integer conversions;
  integer bias_changes;

  function automatic real uniform();
    return (($random(seed) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
  endfunction

  // Box-Muller
  function automatic real gauss(input real sigma);
    if (sigma == 0.0) return 0.0;
    return sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  function automatic real read_real(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  // drift of Vo since the last event
  task automatic leak();
    vo = vo + drift_v_per_s * (($realtime - last_time) * 1e-9);
    last_time = $realtime;
  endtask

  initial begin
    vrefp = read_real("vrefp", vrefp);
    vrefn = read_real("vrefn", vrefn);
    vcm = read_real("vcm", vcm);
    unit_f = read_real("unit_f", unit_f);
    unit_sigma = read_real("unit_sigma", unit_sigma);
    step_gain_error = read_real("step_gain_error", step_gain_error);
    step_shortfall_v = read_real("step_shortfall_v", step_shortfall_v);
    residue_v = read_real("residue_v", residue_v);
    settling_error = read_real("settling_error", settling_error);
    compare_kick_v = read_real("compare_kick_v", compare_kick_v);
    sample_offset_v = read_real("sample_offset_v", sample_offset_v);
    halving_error_p = read_real("halving_error_p", halving_error_p);
    halving_error_n = read_real("halving_error_n", halving_error_n);
    reset_level_p_selected_v = read_real("reset_level_p_selected_v", reset_level_p_selected_v);
    reset_level_p_idle_v = read_real("reset_level_p_idle_v", reset_level_p_idle_v);
    reset_level_n_selected_v = read_real("reset_level_n_selected_v", reset_level_n_selected_v);
    reset_level_n_idle_v = read_real("reset_level_n_idle_v", reset_level_n_idle_v);
    az_noise_v = read_real("az_noise_v", az_noise_v);
    ota_noise_v = read_real("ota_noise_v", ota_noise_v);
    ota_output_noise_v = read_real("ota_output_noise_v", ota_output_noise_v);
    for (int clock = 1; clock <= 8; clock++)
      sharing_noise_v[clock] = read_real($sformatf("sharing_noise_v%0d", clock), 0.0);
    comp_offset_v = read_real("comp_offset_v", comp_offset_v);
    comp_noise_v = read_real("comp_noise_v", comp_noise_v);
    drift_v_per_s = read_real("drift_v_per_s", drift_v_per_s);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    // one chip: units and the two halves of Cint drawn once
    c1 = unit_f * (1.0 + gauss(unit_sigma));
    c2 = unit_f * (1.0 + gauss(unit_sigma));
    c3 = unit_f * (1.0 + gauss(unit_sigma));
    c4 = unit_f * (1.0 + gauss(unit_sigma));
    cint = unit_f * (2.0 + gauss(unit_sigma) + gauss(unit_sigma));

    vo = vcm;
    a1 = 0.0;
    a2 = 0.0;
    a3 = 0.0;
    a4 = 0.0;
    a_offset = 0.0;
    last_step = 0.0;
    last_time = 0.0;
    integrations = 0;
    conversions = 0;
    bias_changes = 0;
    comp = 1'b0;
  end

  // Sampling ends as TRACK falls: Vo starts at VIN with the noise frozen on Cint, and the noise
  // frozen on Caz and A stays as an offset of A for the whole conversion.
  always @(negedge track) begin
    a_offset = gauss(az_noise_v);
    vo = vin + sample_offset_v + gauss(sharing_noise_v[1]) + a_offset;
    a1 = vrefp - vcm;
    a2 = vrefp - vcm;
    a3 = vrefn - vcm;
    a4 = vrefn - vcm;
    last_step = 0.0;
    last_time = $realtime;
    integrations = 0;
    conversions = conversions + 1;
  end

  // Integration in the high half, after phase_gen's delayed clock: decision 1 takes U4 and Vo
  // falls, decision 0 takes U2 and Vo rises. Both transfer units are then reset to VCM.
  always @(posedge clk) begin
    #2;
    if (integrate_en && !track) begin
      real a_selected;
      real c_selected;
      real step;
      leak();
      integrations = integrations + 1;
      a_selected = decision ? a4 : a2;
      c_selected = decision ? c4 : c2;
      step = a_selected * c_selected / cint * (1.0 - step_gain_error);
      step = step - (a_selected > 0.0 ? step_shortfall_v : -step_shortfall_v);
      step = step + residue_v + a_offset * c_selected / cint + gauss(ota_noise_v);
      if (integrations + 1 <= 8) step = step + gauss(sharing_noise_v[integrations + 1]);
      vo = vo + step;
      last_step = step;
      a2 = decision ? reset_level_p_idle_v : reset_level_p_selected_v;
      a4 = decision ? reset_level_n_selected_v : reset_level_n_idle_v;
    end
  end

  // Share and compare in the low half. The comparator fires a few nanoseconds after the share,
  // on Vo less the part of the last step not yet settled and moved by the share's kick, and its
  // output holds until the next decision.
  always @(negedge clk) begin
    if (compare_en && !track) begin
      leak();
      a1 = a2 + (a1 - a2) * c1 / (c1 + c2) * (1.0 + halving_error_p);
      a2 = a1;
      a3 = a4 + (a3 - a4) * c3 / (c3 + c4) * (1.0 + halving_error_n);
      a4 = a3;
      #3;
      leak();
      comp = (vo - settling_error * last_step + compare_kick_v + gauss(ota_output_noise_v)
          + gauss(comp_noise_v)) > (vcm + comp_offset_v);
    end
  end

  // FAST must only change while sampling, where sar_ctrl takes it. TRACK rises on the same
  // clock edge, so it is read a nanosecond later.
  always @(fast_bias) begin
    #1;
    if ($realtime > 1 && !track) begin
      bias_changes = bias_changes + 1;
      $display("sar_adc_model: bias setting changed during a conversion at %0t", $realtime);
    end
  end

endmodule
