// ----------------------------------------------------------------------------
// kaitrim_params.sv    model parameters, design values and loader
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

package kaitrim_params;

  localparam int BANDS  = 8;
  localparam int POINTS = 10;
  localparam int KICKS  = 15;

  // Fixed delays of the models, not fitted. Only their differences reach the
  // loop, and those are the fitted skews.
  localparam real GATE_DELAY  = 60e-12;
  localparam real FLOP_DELAY  = 100e-12;
  localparam real DECIDE      = 150e-12;
  localparam real BUFFER      = 200e-12;

  // ----------------------------------------------------------------------------
  // Values in SI units
  // ----------------------------------------------------------------------------

  real vdd, vmid, vhi, vlo;
  real t_bias_en, t_pump_en;
  real c_filter;
  real icp_up, icp_dn, trim_step, leak;
  real icp_weight [5];
  real pfd_reset, pfd_skew, bb_skew, mux_skew;

  // The FB window closes a clock-to-Q after the injected edge reaches OUT, so
  // these two set how late a ring can be and still give an FB edge.
  real mux_delay, clock_to_q;

  // time constant by which the ring period follows VCTRL
  real line_lag;

  // Charge of a detector event beyond the DC currents times the pulse
  // widths, in coulombs, tabled against FB less REFD at the detector's pins
  // at two ICP codes of kick_units_lo and _hi units.
  real kick_d  [KICKS];
  real kick_lo [KICKS];
  real kick_hi [KICKS];
  real kick_units_lo, kick_units_hi;
  real band_c0 [BANDS];
  real band_c1 [BANDS];
  real band_c2 [BANDS];
  real vctrl_min, vctrl_max;

  // Optional table of each band's period on a VCTRL grid, interpolated by a
  // monotone cubic. Where a file gives it, it takes the place of the quadratic.
  real grid_v [POINTS];
  real band_t [BANDS][POINTS];
  real band_m [BANDS][POINTS];
  bit  tabled = 0;
  int  table_entries = 0;

  // Optional table of the pump's unit current against VCTRL on the same grid,
  // relative to icp_up and icp_dn, interpolated linearly and held at the ends.
  // Without it the unit follows the ring's frequency (see icp_scale_at).
  real icp_scale [POINTS];
  bit  scaled = 0;
  int  scale_entries = 0;

  // factor on every band's period, for drift of the ring's speed
  real ring_scale = 1.0;
  real cmp_off_hi, cmp_off_mid, cmp_off_lo;

  bit loaded = 0;

  // ----------------------------------------------------------------------------
  // Design values
  // ----------------------------------------------------------------------------

  // Bands sit in geometric steps from 320 to 1000 MHz at VMID, each with a
  // period that falls by 40% of itself a volt, so N x K_T is near 8 ns/V at
  // the lock point of every N: the window's chord, about half the typical
  // corner's N x K_T at VMID (15 ns/V). The design values carry no charge
  // table either, while near lock the detector and pump give about twice the
  // DC current's charge (design notes, "The pump's charge near zero error").
  // The loop capacitor here is the drawn 10.8 pF over 4, which gives a
  // geometric mean of beta at the lock points of N = 8 to 16 of 0.228 at the
  // controller's pump codes, against 0.229 under the former pump table.
  function automatic void defaults();
    real step;
    vdd         = 1.8;
    vmid        = 0.9;
    vhi         = 1.25;
    vlo         = 0.55;
    t_bias_en   = 100e-9;
    t_pump_en   = 2e-9;
    c_filter    = 2.7e-12;  // the drawn 10.8 pF over 4, see above
    icp_up      = 10e-6;
    icp_dn      = 10e-6;
    trim_step   = 0.0125;
    for (int b = 0; b < 5; b++) icp_weight[b] = 1 << b;
    leak        = 2e-9;
    pfd_reset   = 220e-12;
    pfd_skew    = 0.0;
    bb_skew     = 0.0;
    mux_skew    = 0.0;
    mux_delay   = 100e-12;
    clock_to_q  = 100e-12;
    line_lag    = 12.3e-9;  // lag run of the fit at ss_125C_1v71, N = 16 lock point
    // no charge beyond the pulses at the design values
    kick_units_lo = 6.0;
    kick_units_hi = 24.0;
    for (int k = 0; k < KICKS; k++) begin
      kick_d[k]  = (k - KICKS / 2) * 20e-12;
      kick_lo[k] = 0.0;
      kick_hi[k] = 0.0;
    end
    vctrl_min   = 0.5;
    vctrl_max   = 1.3;
    cmp_off_hi  = 0.0;
    cmp_off_mid = 0.0;
    cmp_off_lo  = 0.0;
    ring_scale  = 1.0;
    step = $pow(1000.0 / 320.0, 1.0 / (BANDS - 1));
    for (int b = 0; b < BANDS; b++) begin
      band_c0[b] = 1.0 / (320e6 * $pow(step, b));
      band_c1[b] = -0.40 * band_c0[b];
      band_c2[b] = 0.10 * band_c0[b];
    end
  endfunction

  // A measure with no edge to take it from reads as not-a-number.
  function automatic real nan();
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  // ----------------------------------------------------------------------------
  // Detector and pump charge beyond the pulses
  // ----------------------------------------------------------------------------

  // Linear in the offset between table points and held at the ends. Linear
  // in the units through both codes, and below the lower code in proportion
  // to the units, so that no current gives no charge.
  function automatic real kick_at(real values [KICKS], real offset);
    int k;
    if (offset <= kick_d[0]) return values[0];
    if (offset >= kick_d[KICKS - 1]) return values[KICKS - 1];
    k = 0;
    while (k < KICKS - 2 && offset > kick_d[k + 1]) k++;
    return values[k] + (values[k + 1] - values[k]) * (offset - kick_d[k]) / (kick_d[k + 1] - kick_d[k]);
  endfunction

  function automatic real kick_charge(real offset, real units);
    real low, high;
    low  = kick_at(kick_lo, offset);
    high = kick_at(kick_hi, offset);
    if (units < kick_units_lo) return low * units / kick_units_lo;
    return low + (high - low) * (units - kick_units_lo) / (kick_units_hi - kick_units_lo);
  endfunction

  // ----------------------------------------------------------------------------
  // Ring period
  // ----------------------------------------------------------------------------

  function automatic real quadratic(int band, real vctrl);
    real v;
    v = vctrl < vctrl_min ? vctrl_min : (vctrl > vctrl_max ? vctrl_max : vctrl);
    v = v - vmid;
    return band_c0[band] + band_c1[band] * v + band_c2[band] * v * v;
  endfunction

  // The fit holds only between vctrl_min and vctrl_max, or across the table's
  // grid, so the control is clamped there rather than the fit extrapolated.
  function automatic real period(int band, real vctrl);
    return ring_scale * fitted_period(band, vctrl);
  endfunction

  function automatic real fitted_period(int band, real vctrl);
    real v, h, t;
    int k;
    if (tabled) begin
      v = vctrl < grid_v[0] ? grid_v[0] : (vctrl > grid_v[POINTS - 1] ? grid_v[POINTS - 1] : vctrl);
      k = 0;
      while (k < POINTS - 2 && v > grid_v[k + 1]) k++;
      h = grid_v[k + 1] - grid_v[k];
      t = (v - grid_v[k]) / h;
      return (2 * t * t * t - 3 * t * t + 1) * band_t[band][k] + (t * t * t - 2 * t * t + t) * h * band_m[band][k]
           + (-2 * t * t * t + 3 * t * t) * band_t[band][k + 1] + (t * t * t - t * t) * h * band_m[band][k + 1];
    end
    return quadratic(band, vctrl);
  endfunction

  // ----------------------------------------------------------------------------
  // Pump unit against VCTRL
  // ----------------------------------------------------------------------------

  // The fit gives a table, flat while the pump runs on the bias's IREF. The
  // design values carry the planned unit, a copy of the ring's starving
  // current (R39) for the logic bench: without a table the
  // ring's frequency is taken to follow that current, from band 0's quadratic,
  // so N x K_T x Icp at a lock point is nearly the same across the window.
  function automatic real icp_scale_at(real vctrl);
    real v;
    int k;
    if (!scaled) return quadratic(0, vmid) / quadratic(0, vctrl);
    if (vctrl <= grid_v[0]) return icp_scale[0];
    if (vctrl >= grid_v[POINTS - 1]) return icp_scale[POINTS - 1];
    k = 0;
    while (k < POINTS - 2 && vctrl > grid_v[k + 1]) k++;
    v = (vctrl - grid_v[k]) / (grid_v[k + 1] - grid_v[k]);
    return icp_scale[k] + (icp_scale[k + 1] - icp_scale[k]) * v;
  endfunction

  // slopes of the monotone cubic at the grid points (Fritsch and Carlson)
  function automatic void table_slopes();
    real h [POINTS - 1];
    real delta [POINTS - 1];
    real w1, w2, value, near, far, step, other;
    for (int b = 0; b < BANDS; b++) begin
      for (int k = 0; k < POINTS - 1; k++) begin
        h[k] = grid_v[k + 1] - grid_v[k];
        delta[k] = (band_t[b][k + 1] - band_t[b][k]) / h[k];
      end
      for (int k = 1; k < POINTS - 1; k++) begin
        band_m[b][k] = 0.0;
        if (delta[k - 1] * delta[k] > 0.0) begin
          w1 = 2 * h[k] + h[k - 1];
          w2 = h[k] + 2 * h[k - 1];
          band_m[b][k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k]);
        end
      end
      for (int side = 0; side < 2; side++) begin
        step  = side == 0 ? h[0] : h[POINTS - 2];
        other = side == 0 ? h[1] : h[POINTS - 3];
        near  = side == 0 ? delta[0] : delta[POINTS - 2];
        far   = side == 0 ? delta[1] : delta[POINTS - 3];
        value = ((2 * step + other) * near - step * far) / (step + other);
        if (value * near <= 0.0) value = 0.0;
        else if (near * far <= 0.0 && (value > 0.0 ? value : -value) > (near > 0.0 ? 3 * near : -3 * near))
          value = 3 * near;
        band_m[b][side == 0 ? 0 : POINTS - 1] = value;
      end
    end
  endfunction

  // ICP code in pump units, each bit at its own weight
  function automatic real icp_units(logic [4:0] code);
    real units;
    units = 0.0;
    for (int b = 0; b < 5; b++) if (code[b]) units += icp_weight[b];
    return units;
  endfunction

  // ----------------------------------------------------------------------------
  // File
  // ----------------------------------------------------------------------------

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  // Accepts [sign] digits [. digits] [e [sign] digits] and nothing else.
  function automatic bit is_number(string text);
    int i, digits, exponent_digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      exponent_digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic void tokens(string line, ref string words[$]);
    int start;
    words.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i])) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  function automatic bit set(string name, real value);
    case (name)
      "vdd":         vdd         = value;
      "vmid":        vmid        = value;
      "vhi":         vhi         = value;
      "vlo":         vlo         = value;
      "t_bias_en":   t_bias_en   = value;
      "t_pump_en":   t_pump_en   = value;
      "c_filter":    c_filter    = value;
      "icp_up":      icp_up      = value;
      "icp_dn":      icp_dn      = value;
      "trim_step":   trim_step   = value;
      "leak":        leak        = value;
      "pfd_reset":   pfd_reset   = value;
      "pfd_skew":    pfd_skew    = value;
      "bb_skew":     bb_skew     = value;
      "mux_skew":    mux_skew    = value;
      "mux_delay":   mux_delay   = value;
      "clock_to_q":  clock_to_q  = value;
      "line_lag":    line_lag    = value;
      "kick_units_lo": kick_units_lo = value;
      "kick_units_hi": kick_units_hi = value;
      "vctrl_min":   vctrl_min   = value;
      "vctrl_max":   vctrl_max   = value;
      "cmp_off_hi":  cmp_off_hi  = value;
      "cmp_off_mid": cmp_off_mid = value;
      "cmp_off_lo":  cmp_off_lo  = value;
      default: begin
        for (int b = 0; b < 5; b++)
          if (name == $sformatf("icp_weight%0d", b)) begin icp_weight[b] = value; return 1; end
        for (int k = 0; k < KICKS; k++) begin
          if (name == $sformatf("kick_d%0d", k))  begin kick_d[k]  = value; return 1; end
          if (name == $sformatf("kick_lo%0d", k)) begin kick_lo[k] = value; return 1; end
          if (name == $sformatf("kick_hi%0d", k)) begin kick_hi[k] = value; return 1; end
        end
        for (int k = 0; k < POINTS; k++) begin
          if (name == $sformatf("icp_scale%0d", k)) begin icp_scale[k] = value; scale_entries++; return 1; end
          if (name == $sformatf("grid_v%0d", k)) begin grid_v[k] = value; table_entries++; return 1; end
          for (int b = 0; b < BANDS; b++)
            if (name == $sformatf("band%0d_t%0d", b, k)) begin band_t[b][k] = value; table_entries++; return 1; end
        end
        for (int b = 0; b < BANDS; b++) begin
          if (name == $sformatf("band%0d_c0", b)) begin band_c0[b] = value; return 1; end
          if (name == $sformatf("band%0d_c1", b)) begin band_c1[b] = value; return 1; end
          if (name == $sformatf("band%0d_c2", b)) begin band_c2[b] = value; return 1; end
        end
        return 0;
      end
    endcase
    return 1;
  endfunction

  function automatic void read(string file);
    int fd, number, hash;
    string line, text;
    string words[$];
    string seen[string];
    real value;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "kaitrim_params: cannot open %s", file);
    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      hash = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin hash = i; break; end
      text = hash < 0 ? line : (hash == 0 ? "" : line.substr(0, hash - 1));
      tokens(text, words);
      if (words.size() == 0) continue;
      if (words.size() != 2 || !is_number(words[1]))
        $fatal(1, "kaitrim_params: %s line %0d is not 'name value': %s", file, number, line);
      if (seen.exists(words[0]))
        $fatal(1, "kaitrim_params: %s line %0d sets %s again", file, number, words[0]);
      seen[words[0]] = words[1];
      void'($sscanf(words[1], "%f", value));
      if (!set(words[0], value))
        $fatal(1, "kaitrim_params: %s line %0d names no parameter: %s", file, number, words[0]);
    end
    $fclose(fd);
    if (number == 0) $fatal(1, "kaitrim_params: %s is empty", file);
  endfunction

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  function automatic void check();
    real v, t, previous, low, high;
    if (!(vdd > 1.0 && vdd < 2.5)) $fatal(1, "kaitrim_params: vdd %g V out of range", vdd);
    if (!(0.0 < vlo && vlo < vmid && vmid < vhi && vhi < vdd))
      $fatal(1, "kaitrim_params: references not in order: vlo %g, vmid %g, vhi %g", vlo, vmid, vhi);
    if (!(0.0 < vctrl_min && vctrl_min < vctrl_max && vctrl_max < vdd))
      $fatal(1, "kaitrim_params: fit range %g to %g V is not inside the rails", vctrl_min, vctrl_max);
    if (!(t_bias_en >= 0.0 && t_bias_en < 10e-6)) $fatal(1, "kaitrim_params: t_bias_en %g s", t_bias_en);
    if (!(t_pump_en >= 0.0 && t_pump_en < 10e-6)) $fatal(1, "kaitrim_params: t_pump_en %g s", t_pump_en);
    if (!(c_filter > 0.1e-12 && c_filter < 100e-12)) $fatal(1, "kaitrim_params: c_filter %g F", c_filter);
    if (!(icp_up > 0.0 && icp_up < 1e-3 && icp_dn > 0.0 && icp_dn < 1e-3))
      $fatal(1, "kaitrim_params: pump unit currents %g and %g A", icp_up, icp_dn);
    for (int b = 0; b < 5; b++)
      if (!(icp_weight[b] > 0.0 && icp_weight[b] < 64.0))
        $fatal(1, "kaitrim_params: icp_weight%0d %g", b, icp_weight[b]);
    if (!(trim_step > 0.0 && trim_step < 0.1)) $fatal(1, "kaitrim_params: trim_step %g", trim_step);
    if (!(leak > -1e-6 && leak < 1e-6)) $fatal(1, "kaitrim_params: leak %g A", leak);
    if (!(pfd_reset > 0.0 && pfd_reset < 2e-9)) $fatal(1, "kaitrim_params: pfd_reset %g s", pfd_reset);
    if (!(pfd_skew > -1e-9 && pfd_skew < 1e-9)) $fatal(1, "kaitrim_params: pfd_skew %g s", pfd_skew);
    if (!(bb_skew > -1e-9 && bb_skew < 1e-9)) $fatal(1, "kaitrim_params: bb_skew %g s", bb_skew);
    if (!(mux_skew > -1e-9 && mux_skew < 1e-9)) $fatal(1, "kaitrim_params: mux_skew %g s", mux_skew);
    if (!(mux_delay > 0.0 && mux_delay < 1e-9)) $fatal(1, "kaitrim_params: mux_delay %g s", mux_delay);
    if (!(clock_to_q > 0.0 && clock_to_q < 1e-9)) $fatal(1, "kaitrim_params: clock_to_q %g s", clock_to_q);
    if (!(line_lag >= 0.0 && line_lag < 1e-6)) $fatal(1, "kaitrim_params: line_lag %g s", line_lag);
    if (!(kick_units_lo > 0.0 && kick_units_lo < kick_units_hi && kick_units_hi < 64.0))
      $fatal(1, "kaitrim_params: kick units %g and %g", kick_units_lo, kick_units_hi);
    for (int k = 0; k < KICKS; k++) begin
      if (k > 0 && !(kick_d[k] > kick_d[k - 1]))
        $fatal(1, "kaitrim_params: kick offsets do not rise at kick_d%0d", k);
      if (!(kick_lo[k] > -1e-12 && kick_lo[k] < 1e-12 && kick_hi[k] > -1e-12 && kick_hi[k] < 1e-12))
        $fatal(1, "kaitrim_params: kick %0d of %g and %g C", k, kick_lo[k], kick_hi[k]);
    end
    if (!(cmp_off_hi > -0.2 && cmp_off_hi < 0.2 && cmp_off_mid > -0.2 && cmp_off_mid < 0.2
          && cmp_off_lo > -0.2 && cmp_off_lo < 0.2))
      $fatal(1, "kaitrim_params: comparator offsets %g %g %g V", cmp_off_hi, cmp_off_mid, cmp_off_lo);
    if (!(ring_scale >= 0.25 && ring_scale <= 4.0)) $fatal(1, "kaitrim_params: ring_scale %g", ring_scale);
    if (scaled)
      for (int k = 0; k < POINTS; k++)
        if (!(icp_scale[k] > 0.0 && icp_scale[k] < 10.0))
          $fatal(1, "kaitrim_params: icp_scale%0d %g", k, icp_scale[k]);

    // every band's period positive and falling across the range in use
    low  = tabled ? grid_v[0] : vctrl_min;
    high = tabled ? grid_v[POINTS - 1] : vctrl_max;
    for (int b = 0; b < BANDS; b++) begin
      previous = 0.0;
      for (int k = 0; k <= 64; k++) begin
        v = low + (high - low) * k / 64.0;
        t = period(b, v);
        if (!(t > 2 * mux_delay && t < 20e-9))
          $fatal(1, "kaitrim_params: band %0d period %g s at %g V, against a mux delay of %g s", b, t, v, mux_delay);
        if (k > 0 && !(t < previous))
          $fatal(1, "kaitrim_params: band %0d period does not fall as VCTRL rises near %g V", b, v);
        previous = t;
      end
    end
  endfunction

  function automatic void load();
    string file, text;
    if (loaded) return;
    defaults();
    if ($value$plusargs("params=%s", file)) read(file);
    if ($value$plusargs("ring_scale=%s", text)) begin
      if (!is_number(text)) $fatal(1, "kaitrim_params: +ring_scale=%s is not a number", text);
      void'($sscanf(text, "%f", ring_scale));
    end
    if (table_entries != 0 && table_entries != POINTS * (BANDS + 1))
      $fatal(1, "kaitrim_params: %0d of the %0d table entries given", table_entries, POINTS * (BANDS + 1));
    tabled = table_entries != 0;
    if (tabled) begin
      for (int k = 1; k < POINTS; k++)
        if (!(grid_v[k] > grid_v[k - 1])) $fatal(1, "kaitrim_params: table grid does not rise at grid_v%0d", k);
      table_slopes();
    end
    if (scale_entries != 0 && scale_entries != POINTS)
      $fatal(1, "kaitrim_params: %0d of the %0d icp_scale entries given", scale_entries, POINTS);
    if (scale_entries != 0 && !tabled)
      $fatal(1, "kaitrim_params: icp_scale given without the period table's grid");
    scaled = scale_entries != 0;
    check();
    loaded = 1;
  endfunction

endpackage
