// ----------------------------------------------------------------------------
// model_tb.sv    model runs of the model bench
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// delays are computed at run time
// verilator lint_off ZERODLY

module model_tb;

  import kaitrim_params::*;

  localparam real REF_PERIOD = 20e-9;
  localparam real PI         = 3.14159265358979;

  // ----------------------------------------------------------------------------
  // Reference, with a period that the tone runs modulate
  // ----------------------------------------------------------------------------

  logic ref_clk    = 0;
  logic tones_mode = 0;
  logic manual_mode = 0;
  logic running    = 0;
  real  ref_period = REF_PERIOD;
  real  last_period = REF_PERIOD;
  int   cycle      = 0;

  // a late phase step: the low half of cycle step_cycle lasts step_late longer
  int   step_cycle = -1;
  real  step_late  = 0.0;

  initial begin
    wait (running);
    forever begin
      ref_clk = 1;
      cycle++;
      last_period = ref_period;
      #(0.5 * last_period * 1e12);
      ref_clk = 0;
      #((0.5 * last_period + (cycle == step_cycle ? step_late : 0.0)) * 1e12);
    end
  end

  // ----------------------------------------------------------------------------
  // Controller closed around the model
  // ----------------------------------------------------------------------------

  logic       rst_n = 0, we = 0;
  logic [3:0] addr  = 0;
  logic [7:0] wdata = 0;
  logic [7:0] rdata;
  logic       lock, loss, calfail, error, injected;
  real        vctrl, phase_err, period_err;

  kaitrim_loop loop (.*);

  // ----------------------------------------------------------------------------
  // Model alone with codes from the testbench
  // ----------------------------------------------------------------------------

  logic              fixed_en = 0, fixed_pump_en = 0, fixed_rstb = 0, fixed_rstb_pfd = 0;
  logic        [4:0] fixed_n = 16, fixed_icp = 16;
  logic signed [5:0] fixed_trim = 0;
  logic        [2:0] fixed_band = 0;
  logic              fixed_early, fixed_qhi, fixed_qmid, fixed_qlo, fixed_clkout, fixed_clkdiv;
  logic              fixed_injected;
  real               fixed_vctrl, fixed_phase_err, fixed_period_err;
  logic              fixed_clock;

  assign fixed_clock = ref_clk && tones_mode;

  kaitrim_model fixed (
    .ref_clk(fixed_clock), .en(fixed_en), .pump_en(fixed_pump_en), .rstb(fixed_rstb),
    .rstb_pfd(fixed_rstb_pfd), .preset(1'b0), .rstb_div(1'b0), .oe(1'b0), .oe_div(1'b0),
    .n(fixed_n), .icp(fixed_icp), .trim(fixed_trim), .band(fixed_band), .sel5(1'b0), .sel(2'd0),
    .early(fixed_early), .qhi(fixed_qhi), .qmid(fixed_qmid), .qlo(fixed_qlo),
    .clkout(fixed_clkout), .clkdiv(fixed_clkdiv), .vctrl(fixed_vctrl),
    .phase_err(fixed_phase_err), .period_err(fixed_period_err), .injected(fixed_injected)
  );

  // ----------------------------------------------------------------------------
  // Steps
  // ----------------------------------------------------------------------------

  task automatic after_rise(int count);
    repeat (count) @(posedge ref_clk);
    #(FLOP_DELAY * 1e12);
  endtask

  task automatic after_fall(int count);
    repeat (count) @(negedge ref_clk);
    #(FLOP_DELAY * 1e12);
  endtask

  // a write is taken by the controller at the next REF edge
  task automatic write(logic [3:0] where, logic [7:0] value);
    after_rise(1);
    we    = 1;
    addr  = where;
    wdata = value;
    after_rise(1);
    we = 0;
  endtask

  task automatic mark(string name);
    $fdisplay(log_file, "mark %s %0d", name, cycle);
  endtask

  // ----------------------------------------------------------------------------
  // Log, one line a reference cycle
  // ----------------------------------------------------------------------------

  int  log_file    = 0;
  int  posted      = 0;
  int  fixed_posted = 0;
  real ring_period = 0.0;

  always @(posedge injected) posted++;

  always @(posedge fixed_injected) begin
    fixed_posted++;
    ring_period = fixed.others > 0 ? fixed.others_sum / fixed.others : nan();
  end

  always @(posedge ref_clk) begin
    if (log_file != 0 && !tones_mode && !manual_mode)
      $fdisplay(log_file, "%0d %0d %.6e %.6e %.6e %0d %0d %0d %0d", cycle, lock, vctrl, phase_err,
                posted > 0 ? period_err : nan(), loop.band, $signed(loop.trim), loop.icp, calfail);
    if (log_file != 0 && tones_mode)
      $fdisplay(log_file, "%0d %.9e %.9e %.6e %.6e", cycle, last_period,
                fixed_posted > 0 ? ring_period : nan(), fixed_vctrl, fixed_phase_err);
    posted = 0;
    fixed_posted = 0;
  end

  // ----------------------------------------------------------------------------
  // Cold start and relock, controller in charge
  // ----------------------------------------------------------------------------

  task automatic loop_runs(int ratio, int cold_cycles, int relock_cycles, string standby_list);
    string words[$];
    real standby;
    tokens(standby_list, words);
    after_rise(2);
    rst_n = 1;
    write(4'd1, 8'(ratio));
    mark("enable");
    write(4'd0, 8'h01);
    after_rise(cold_cycles);
    foreach (words[i]) begin
      if (!is_number(words[i])) $fatal(1, "model_tb: standby time %s is not a number", words[i]);
      void'($sscanf(words[i], "%f", standby));
      mark($sformatf("standby_%s", words[i]));
      write(4'd0, 8'h03);
      #(standby * 1e12);
      mark("exit");
      write(4'd0, 8'h01);
      after_rise(relock_cycles);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Tone runs, model alone at fixed codes
  // ----------------------------------------------------------------------------

  // The reference period is modulated by amplitude (s) at each tone in turn,
  // with the phase of the sine restarted at each tone.
  task automatic tone_runs(string tone_file, real amplitude, int settle);
    int fd, count, tone;
    real frequency, wait_bias;
    string line;
    string words[$];
    tones_mode = 1;
    after_rise(1);
    fixed_en = 1;
    wait_bias = t_bias_en > t_pump_en ? t_bias_en : t_pump_en;
    after_rise(2 + int'(wait_bias / REF_PERIOD));
    after_fall(1);
    fixed_rstb = 1;
    after_fall(1);
    fixed_rstb_pfd = 1;
    fixed_pump_en = 1;
    after_rise(settle);

    fd = $fopen(tone_file, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", tone_file);
    tone = 0;
    while ($fgets(line, fd) != 0) begin
      tokens(line, words);
      if (words.size() == 0 || words[0][0] == "#") continue;
      if (words.size() != 2 || !is_number(words[0]) || !is_number(words[1]))
        $fatal(1, "model_tb: tone line is not 'frequency cycles': %s", line);
      void'($sscanf(words[0], "%f", frequency));
      void'($sscanf(words[1], "%d", count));
      mark($sformatf("tone_%0d", tone));
      for (int k = 0; k < count; k++) begin
        @(posedge ref_clk);
        ref_period = REF_PERIOD + amplitude * $sin(2.0 * PI * frequency * REF_PERIOD * k);
      end
      tone++;
    end
    $fclose(fd);
    ref_period = REF_PERIOD;
    after_rise(1);
  endtask

  // ----------------------------------------------------------------------------
  // MANUAL start, as in the transistor lock run
  // ----------------------------------------------------------------------------

  // 1 ns after REF falls the error of the last rising edge is final
  int step_after = -1;

  always @(negedge ref_clk)
    if (log_file != 0 && manual_mode) begin
      #1000;
      $fdisplay(log_file, "%0d %0d %.6e %.6e", cycle, loop.rstb_pfd, vctrl, phase_err);
      // the step lands on valid sample step_after, counted from 0 at the first
      if (step_after > 0 && step_cycle < 0 && loop.rstb_pfd)
        step_cycle = cycle + step_after;
    end

  task automatic manual_run(int ratio, int band_code, int trim_code, int gain_code, int cycles);
    manual_mode = 1;
    after_rise(1);
    rst_n = 1;
    write(4'd1, 8'(ratio));
    write(4'd0, 8'h05);
    write(4'd4, 8'(band_code));
    write(4'd5, 8'(trim_code & 63));
    write(4'd3, 8'(gain_code));
    after_rise(cycles);
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    string path, mode, text, standby_list;
    int ratio, code, cold_cycles, relock_cycles, settle;
    real amplitude;

    load();
    if (!$value$plusargs("log=%s", path)) $fatal(1, "model_tb: no +log");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode");
    if (!$value$plusargs("n=%d", ratio) || ratio < 8 || ratio > 16) $fatal(1, "model_tb: +n missing or out of range");
    log_file = $fopen(path, "w");
    if (log_file == 0) $fatal(1, "model_tb: cannot write %s", path);
    running = 1;

    case (mode)
      "loop": begin
        if (!$value$plusargs("cold=%d", cold_cycles)) $fatal(1, "model_tb: no +cold");
        if (!$value$plusargs("relock=%d", relock_cycles)) $fatal(1, "model_tb: no +relock");
        if (!$value$plusargs("standby=%s", standby_list)) standby_list = "";
        foreach (standby_list[i]) if (standby_list[i] == ",") standby_list[i] = " ";
        $fdisplay(log_file, "# cycle lock vctrl phase_err period_err band trim icp calfail");
        loop_runs(ratio, cold_cycles, relock_cycles, standby_list);
      end
      "tones": begin
        if (!$value$plusargs("tones=%s", text)) $fatal(1, "model_tb: no +tones");
        if (!$value$plusargs("band=%d", code) || code < 0 || code > 7) $fatal(1, "model_tb: +band missing or out of range");
        fixed_band = 3'(code);
        if (!$value$plusargs("trim=%d", code) || code < -32 || code > 31) $fatal(1, "model_tb: +trim missing or out of range");
        fixed_trim = 6'(code);
        if (!$value$plusargs("icp=%d", code) || code < 1 || code > 31) $fatal(1, "model_tb: +icp missing or out of range");
        fixed_icp = 5'(code);
        fixed_n = 5'(ratio);
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tb: no +amplitude");
        if (!$value$plusargs("settle=%d", settle)) $fatal(1, "model_tb: no +settle");
        $fdisplay(log_file, "# cycle ref_period ring_period vctrl phase_err");
        tone_runs(text, amplitude, settle);
      end
      "manual": begin
        int band_code, trim_code, gain_code, cycles;
        if (!$value$plusargs("band=%d", band_code) || band_code < 0 || band_code > 7)
          $fatal(1, "model_tb: +band missing or out of range");
        if (!$value$plusargs("trim=%d", trim_code) || trim_code < -32 || trim_code > 31)
          $fatal(1, "model_tb: +trim missing or out of range");
        if (!$value$plusargs("icpg=%d", gain_code) || gain_code < 1 || gain_code > 7)
          $fatal(1, "model_tb: +icpg missing or out of range");
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "model_tb: no +cycles");
        if ($value$plusargs("step_after=%d", step_after)) begin
          if (step_after < 1 || step_after >= cycles) $fatal(1, "model_tb: +step_after out of range");
          if (!$value$plusargs("step_ps=%f", step_late)) $fatal(1, "model_tb: +step_after without +step_ps");
          if (!(step_late > -5000.0 && step_late < 5000.0)) $fatal(1, "model_tb: +step_ps beyond 5 ns");
          step_late = step_late * 1e-12;
        end
        $fdisplay(log_file, "# cycle released vctrl phase_err");
        manual_run(ratio, band_code, trim_code, gain_code, cycles);
      end
      default: $fatal(1, "model_tb: no mode %s", mode);
    endcase

    mark("end");
    $fclose(log_file);
    log_file = 0;
    $finish;
  end

endmodule
