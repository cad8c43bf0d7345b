// ----------------------------------------------------------------------------
// logic_tb.sv    controller closed around the loop model, one case a run
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module logic_tb;

  localparam real PERIOD_LIMIT  = 40e-12;
  localparam int  COLD_LIMIT    = 400;
  localparam int  RELOCK_LIMIT  = 60;
  localparam int  SETTLED_RUN   = 16;
  localparam int  MANUAL_FROZEN = 36;    // bias wait 10, release 2, settling count 24

  localparam logic [7:0] ENABLE  = 8'h01;
  localparam logic [7:0] STANDBY = 8'h02;
  localparam logic [7:0] MANUAL  = 8'h04;
  localparam logic [7:0] OE      = 8'h08;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       we      = 1'b0;
  logic [3:0] addr    = 4'd0;
  logic [7:0] wdata   = 8'd0;
  logic [7:0] rdata;
  logic       lock, loss, calfail, error;
  real        vctrl, phase_err, period_err;
  logic       injected;

  kaitrim_loop loop (.*);

  // --------------------------------------------------------------------------
  // Reference and cycle count
  // --------------------------------------------------------------------------

  realtime half_period = 10000;
  int      cycle       = 0;

  initial forever begin
    #(half_period) ref_clk = ~ref_clk;
  end

  always @(posedge ref_clk) cycle++;

  // one line a cycle for debugging a case, with +trace
  bit trace = 0;

  always @(posedge ref_clk)
    if (trace)
      $display("trace %0d %s band %0d icp %0d trim %0d vctrl %.4f early %0d hi %0d lo %0d err %.1f",
               cycle, loop.control.seq.state.name(), loop.control.band, loop.control.icp,
               int'($signed(loop.control.trim)), vctrl, loop.control.early_sync,
               loop.control.above_hi, loop.control.below_lo, period_err * 1e12);

  function automatic real out_period();
    return 2.0 * half_period * 1e-12 / real'(loop.control.n);
  endfunction

  function automatic int ratio(logic [1:0] select);
    case (select)
      2'd0:    return 1;
      2'd1:    return 2;
      2'd2:    return 3;
      default: return 5;
    endcase
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // --------------------------------------------------------------------------
  // Reporting
  // --------------------------------------------------------------------------

  string name;
  string scenario;

  function automatic void check(string what, bit ok, string detail);
    $display("check %s.%s %s %s", name, what, ok ? "pass" : "fail", detail);
  endfunction

  function automatic void note(string what, string value);
    $display("note %s.%s %s", name, what, value);
  endfunction

  // --------------------------------------------------------------------------
  // Register port
  // --------------------------------------------------------------------------

  task automatic write(input logic [3:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    we    = 1'b1;
    addr  = where;
    wdata = value;
    @(negedge ref_clk);
    we    = 1'b0;
  endtask

  task automatic read(input logic [3:0] where, output logic [7:0] value);
    @(negedge ref_clk);
    addr = where;
    #1000;
    value = rdata;
  endtask

  task automatic run(input int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  // --------------------------------------------------------------------------
  // LOCK against the injected cycle's period error
  // --------------------------------------------------------------------------

  // Each rise of LOCK is judged on the last posted error and the next one.
  int  lock_rises  = 0;
  int  lock_judged = 0;
  int  lock_falls  = 0;
  int  lock_early  = 0;
  int  lock_cycle  = -1;
  real lock_worst  = 0.0;

  always @(posedge lock) begin
    real at_rise;
    at_rise = period_err;
    lock_rises++;
    lock_cycle = cycle;
    @(posedge injected);
    lock_judged++;
    if (!(magnitude(at_rise) <= PERIOD_LIMIT && magnitude(period_err) <= PERIOD_LIMIT))
      lock_early++;
    if (!(magnitude(at_rise) <= lock_worst)) lock_worst = magnitude(at_rise);
    if (!(magnitude(period_err) <= lock_worst)) lock_worst = magnitude(period_err);
  end

  always @(negedge lock) lock_falls++;

  // TRIM as the trim search leaves it, when the trim's pump code ends
  int search_trim = -100;

  always @(negedge loop.control.trimming)
    if (loop.control.seq.state == loop.control.seq.TRACK)
      search_trim = int'($signed(loop.control.trim));

  // band and purpose of the first step after each LOSS
  int first_band    = -1;
  bit first_settles = 0;

  always @(posedge loss) begin
    first_band = -1;
    wait (loop.control.seq.state == loop.control.seq.PRESET);
    first_band    = int'(loop.control.band);
    first_settles = loop.control.seq.purpose == loop.control.seq.SETTLE;
  end

  // first cycle of the current run of errors within the limit
  int posted        = 0;
  int settled_since = -1;
  int settled_posts = 0;

  always @(posedge injected) begin
    posted++;
    if (magnitude(period_err) <= PERIOD_LIMIT) begin
      if (settled_since < 0) settled_since = cycle;
      settled_posts++;
    end else begin
      settled_since = -1;
      settled_posts = 0;
    end
  end

  // --------------------------------------------------------------------------
  // Output gates, resets and pulse widths
  // --------------------------------------------------------------------------

  realtime clkout_edge = 0, clkout_rise = 0, clkout_fall = 0;
  realtime clkdiv_edge = 0, clkdiv_rise = 0, clkdiv_fall = 0;
  int      clkout_rises = 0, clkdiv_rises = 0;
  int      order_faults = 0, pulse_faults = 0, n_faults = 0, status_faults = 0;
  bit      exempt = 0;
  int      exempt_pulses = 0;
  string   order_first = "", pulse_first = "";
  real     shortest_div = 1.0;
  logic [1:0] div_select = 2'd0;

  // a pulse while the reference itself jumps is counted apart
  function automatic void short_pulse();
    if (exempt) exempt_pulses++;
    else pulse_faults++;
  endfunction

  always @(posedge loop.model.clkout) begin
    clkout_rises++;
    clkout_edge = $realtime;
    clkout_rise = $realtime;
    if (clkout_fall > 0 && ($realtime - clkout_fall) * 1e-12 < 0.45 * out_period()) begin
      short_pulse();
      if (pulse_first == "") pulse_first = $sformatf("CLKOUT low for %.0f ps at %.3f us",
                                                     $realtime - clkout_fall, $realtime * 1e-6);
    end
  end

  always @(negedge loop.model.clkout) begin
    clkout_edge = $realtime;
    clkout_fall = $realtime;
    if (($realtime - clkout_rise) * 1e-12 < 0.45 * out_period()) begin
      short_pulse();
      if (pulse_first == "") pulse_first = $sformatf("CLKOUT high for %.0f ps at %.3f us",
                                                     $realtime - clkout_rise, $realtime * 1e-6);
    end
  end

  // a CLKDIV phase is judged against the shorter of the ratios around it
  function automatic real div_period();
    int now, previous;
    now    = ratio(loop.control.sel);
    previous = ratio(div_select);
    return out_period() * (now < previous ? now : previous);
  endfunction

  always @(posedge loop.model.clkdiv) begin
    real low;
    clkdiv_rises++;
    low = ($realtime - clkdiv_fall) * 1e-12;
    clkdiv_edge = $realtime;
    clkdiv_rise = $realtime;
    if (clkdiv_fall > 0 && low / div_period() < shortest_div) shortest_div = low / div_period();
    if (clkdiv_fall > 0 && low < 0.45 * div_period()) begin
      short_pulse();
      if (pulse_first == "") pulse_first = $sformatf("CLKDIV low for %.0f ps at %.3f us",
                                                     low * 1e12, $realtime * 1e-6);
    end
    div_select = loop.control.sel;
  end

  always @(negedge loop.model.clkdiv) begin
    real high;
    high = ($realtime - clkdiv_rise) * 1e-12;
    clkdiv_edge = $realtime;
    clkdiv_fall = $realtime;
    if (high / div_period() < shortest_div) shortest_div = high / div_period();
    if (high < 0.45 * div_period()) begin
      short_pulse();
      if (pulse_first == "") pulse_first = $sformatf("CLKDIV high for %.0f ps at %.3f us",
                                                     high * 1e12, $realtime * 1e-6);
    end
  end

  function automatic void order_fault(string what);
    order_faults++;
    if (order_first == "") order_first = $sformatf("%s at %.3f us", what, $realtime * 1e-6);
  endfunction

  function automatic bit quiet(logic clock, realtime last, real period);
    return !clock && ($realtime - last) * 1e-12 >= period;
  endfunction

  // counters reset only behind gates closed a whole period before
  always @(negedge loop.control.rstb_div)
    if (rst_n === 1'b1 && !quiet(loop.model.clkdiv, clkdiv_edge, out_period() * ratio(loop.control.sel)))
      order_fault("divider reset under a running CLKDIV");

  always @(negedge loop.control.rstb)
    if (rst_n === 1'b1 && !quiet(loop.model.clkout, clkout_edge, out_period()))
      order_fault("select counter reset under a running CLKOUT");

  always @(loop.control.sel or loop.control.sel5) if (rst_n === 1'b1) begin
    if (loop.control.rstb_div)
      order_fault("divider select changed with the counters running");
    if (!quiet(loop.model.clkdiv, clkdiv_edge, out_period() * ratio(div_select)))
      order_fault("divider select changed within a CLKDIV period of its last edge");
  end

  always @(loop.control.n)
    if (rst_n === 1'b1 && loop.control.rstb) n_faults++;

  always @(posedge ref_clk)
    if (lock && calfail) status_faults++;

  task automatic common_checks();
    check("lock_period_error", lock_early == 0 && lock_judged == lock_rises,
          $sformatf("%0d LOCK rises, %0d judged, %0d with the period error over 40 ps, worst %.1f ps",
                    lock_rises, lock_judged, lock_early, lock_worst * 1e12));
    check("gate_order", order_faults == 0, $sformatf("%0d faults %s", order_faults, order_first));
    check("pulse_width", pulse_faults == 0,
          $sformatf("%0d short pulses %s, shortest CLKDIV phase %.3f of its period",
                    pulse_faults, pulse_first, shortest_div));
    check("n_in_reset", n_faults == 0, $sformatf("%0d changes of N with the counter running", n_faults));
    check("lock_with_calfail", status_faults == 0, $sformatf("%0d cycles", status_faults));
  endtask

  // --------------------------------------------------------------------------
  // Steps shared by the cases
  // --------------------------------------------------------------------------

  int n_start, ideal_trim, expect_band, new_n, standby_ns, step_half_ps;
  int neighbour_band, drift_cycles;
  real expect_vctrl, drift_rate;

  task automatic power_on();
    #500 rst_n = 1'b0;
    run(4);
    @(negedge ref_clk) rst_n = 1'b1;
    run(2);
  endtask

  task automatic wait_lock(input int limit, output int took);
    int start;
    start = cycle;
    while (!lock && !calfail && cycle - start < limit) @(posedge ref_clk);
    took = lock ? cycle - start : -1;
  endtask

  task automatic cold_start(input int n, input logic [7:0] control, output int took);
    write(4'd1, 8'(n));
    write(4'd0, control);
    wait_lock(COLD_LIMIT, took);
  endtask

  // mean CLKOUT and CLKDIV periods over a number of REF cycles
  task automatic measure_clocks(input int cycles, output real out_mean, output real div_mean);
    int out_from, div_from;
    realtime out_at, div_at;
    out_from = clkout_rises;
    div_from = clkdiv_rises;
    out_at   = clkout_rise;
    div_at   = clkdiv_rise;
    run(cycles);
    out_mean = clkout_rises > out_from ? (clkout_rise - out_at) * 1e-12 / (clkout_rises - out_from) : 0.0;
    div_mean = clkdiv_rises > div_from ? (clkdiv_rise - div_at) * 1e-12 / (clkdiv_rises - div_from) : 0.0;
  endtask

  function automatic int trim_value();
    return int'($signed(loop.control.trim));
  endfunction

  task automatic check_trim(string what, int value);
    check(what, value >= ideal_trim - 1 && value <= ideal_trim + 1,
          $sformatf("TRIM %0d, ideal %0d", value, ideal_trim));
  endtask

  task automatic check_locked_run(input int cycles);
    int falls;
    real out_mean, div_mean;
    falls = lock_falls;
    measure_clocks(cycles, out_mean, div_mean);
    check("lock_held", lock && lock_falls == falls && !loss && !calfail,
          $sformatf("LOCK %0d, LOSS %0d, CALFAIL %0d, %0d falls over %0d cycles",
                    lock, loss, calfail, lock_falls - falls, cycles));
    check("clkout_period", magnitude(out_mean / out_period() - 1.0) < 1e-3,
          $sformatf("%.2f ps against %.2f ps", out_mean * 1e12, out_period() * 1e12));
    check("period_error", magnitude(period_err) <= PERIOD_LIMIT,
          $sformatf("%.1f ps", period_err * 1e12));
    note("vctrl", $sformatf("%.4f V", vctrl));
    note("trim", $sformatf("%0d", trim_value()));
    note("band", $sformatf("%0d", loop.control.band));
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  task automatic case_cold();
    int took;
    cold_start(n_start, ENABLE | OE, took);
    check("cold_lock", took >= 0 && took <= COLD_LIMIT, $sformatf("LOCK after %0d cycles", took));
    note("cold_cycles", $sformatf("%0d", took));
    check("band", loop.control.band == 3'(expect_band),
          $sformatf("band %0d, expected %0d", loop.control.band, expect_band));
    check_trim("trim_search", search_trim);
    check_locked_run(200);
    check("no_error", !error, $sformatf("ERROR %0d", error));
  endtask

  task automatic standby_relock();
    int took, exit_cycle, relock, trim_kept, band_kept, frozen_faults, presets;
    realtime entered;
    trim_kept = trim_value();
    band_kept = int'(loop.control.band);
    write(4'd0, ENABLE | STANDBY | OE);
    entered = $realtime;
    run(20);
    check("standby_state",
          !lock && !loop.control.oe && !loop.control.oe_div && !loop.control.rstb
          && !loop.control.rstb_pfd && !loop.control.rstb_div && !loop.control.pump_en
          && loop.control.en && !loop.control.preset,
          $sformatf("LOCK %0d OE %0d OE_DIV %0d RSTB %0d RSTB_PFD %0d RSTB_DIV %0d PUMP_EN %0d EN %0d PRESET %0d",
                    lock, loop.control.oe, loop.control.oe_div, loop.control.rstb,
                    loop.control.rstb_pfd, loop.control.rstb_div, loop.control.pump_en,
                    loop.control.en, loop.control.preset));
    #(standby_ns * 1000.0 - ($realtime - entered));
    note("standby_droop", $sformatf("%.4f V", vctrl));
    write(4'd0, ENABLE | OE);
    exit_cycle = cycle;

    frozen_faults = 0;
    presets = 0;
    fork
      begin
        wait_lock(COLD_LIMIT, took);
      end
      begin
        while (!lock && cycle - exit_cycle < COLD_LIMIT) begin
          @(posedge ref_clk);
          if (trim_value() != trim_kept) frozen_faults++;
          if (loop.control.preset) presets++;
        end
      end
    join
    check("relock_lock", took >= 0 && took <= RELOCK_LIMIT, $sformatf("LOCK after %0d cycles", took));
    check("trim_frozen", frozen_faults == 0 && presets == 0,
          $sformatf("TRIM moved in %0d cycles, PRESET in %0d", frozen_faults, presets));
    run(100);
    relock = settled_since < 0 ? -1 : (settled_since > lock_cycle ? settled_since : lock_cycle) - exit_cycle;
    check("relock", settled_since >= 0 && settled_posts >= SETTLED_RUN && relock <= RELOCK_LIMIT,
          $sformatf("%0d cycles to the later of LOCK and a period error within 40 ps for 16 cycles",
                    relock));
    note("relock_cycles", $sformatf("%0d", relock));
    check("codes_kept", int'(loop.control.band) == band_kept,
          $sformatf("band %0d, before standby %0d", loop.control.band, band_kept));
    check_locked_run(100);
  endtask

  task automatic case_standby();
    int took;
    cold_start(n_start, ENABLE | OE, took);
    check("cold_lock", took >= 0 && took <= COLD_LIMIT, $sformatf("LOCK after %0d cycles", took));
    run(100);
    standby_relock();
  endtask

  task automatic case_window();
    int took;
    cold_start(n_start, ENABLE | OE, took);
    check("cold_lock", took >= 0 && took <= COLD_LIMIT, $sformatf("LOCK after %0d cycles", took));
    check("band", loop.control.band == 3'(expect_band),
          $sformatf("band %0d, expected %0d", loop.control.band, expect_band));
    run(100);
    check("lock_point", magnitude(vctrl - expect_vctrl) < 5e-3,
          $sformatf("VCTRL %.4f V, expected %.4f V", vctrl, expect_vctrl));
    check_locked_run(100);
    standby_relock();
  endtask

  task automatic case_n_change();
    int took, start;
    cold_start(n_start, ENABLE | OE, took);
    check("cold_lock", took >= 0 && took <= COLD_LIMIT, $sformatf("LOCK after %0d cycles", took));
    run(50);
    write(4'd1, 8'(new_n));
    start = cycle;
    run(2);
    check("lock_cleared", !lock, $sformatf("LOCK %0d after the write", lock));
    wait_lock(COLD_LIMIT, took);
    check("relock_new_n", took >= 0, $sformatf("LOCK %0d cycles after the write", cycle - start));
    check("n_applied", loop.control.n == 5'(new_n),
          $sformatf("N %0d, written %0d", loop.control.n, new_n));
    check("band", loop.control.band == 3'(expect_band),
          $sformatf("band %0d, expected %0d", loop.control.band, expect_band));
    check_locked_run(200);
  endtask

  task automatic case_bad_n();
    int took;
    logic [7:0] value;
    int refused [4] = '{0, 7, 17, 31};
    cold_start(n_start, ENABLE | OE, took);
    check("cold_lock", took >= 0 && took <= COLD_LIMIT, $sformatf("LOCK after %0d cycles", took));
    foreach (refused[i]) begin
      write(4'd1, 8'(refused[i]));
      run(2);
      read(4'd1, value);
      check($sformatf("refused_%0d", refused[i]),
            error && value == 8'(n_start) && loop.control.n == 5'(n_start) && lock,
            $sformatf("ERROR %0d, N reads %0d, N out %0d, LOCK %0d",
                      error, value, loop.control.n, lock));
      write(4'd6, 8'h08);
      run(1);
      check($sformatf("error_cleared_%0d", refused[i]), !error, $sformatf("ERROR %0d", error));
    end
    check_locked_run(100);
  endtask

  task automatic case_loss();
    int took, old_band, step_cycle, loss_cycle;
    cold_start(n_start, ENABLE | OE, took);
    check("cold_lock", took >= 0 && took <= COLD_LIMIT, $sformatf("LOCK after %0d cycles", took));
    run(50);
    old_band = int'(loop.control.band);
    @(posedge ref_clk);
    half_period = step_half_ps;
    exempt = 1;
    step_cycle = cycle;
    while (!loss && cycle - step_cycle < 40) @(posedge ref_clk);
    loss_cycle = cycle;
    run(4);
    exempt = 0;
    note("pulses_before_loss", $sformatf("%0d short pulses between the step and the gates closing",
                                         exempt_pulses));
    check("loss_set", loss && !lock, $sformatf("LOSS %0d after %0d cycles, LOCK %0d",
                                               loss, loss_cycle - step_cycle, lock));
    wait_lock(COLD_LIMIT, took);
    check("relock_after_loss", took >= 0, $sformatf("LOCK %0d cycles after LOSS", cycle - loss_cycle));
    check_neighbour_first();
    check("new_band", int'(loop.control.band) != old_band && loop.control.band == 3'(expect_band),
          $sformatf("band %0d, before %0d, expected %0d", loop.control.band, old_band, expect_band));
    write(4'd6, 8'h02);
    run(1);
    check("loss_cleared", !loss, $sformatf("LOSS %0d", loss));
    check_locked_run(200);
  endtask

  task automatic check_neighbour_first();
    check("neighbour_first", first_settles && first_band == neighbour_band,
          $sformatf("first step after LOSS %s in band %0d, expected settling in band %0d",
                    first_settles ? "settling" : "searching", first_band, neighbour_band));
  endtask

  // The reference comes back before the neighbour on the side crossed is
  // tried. That neighbour then fails the window, and the search returns the
  // lost band.
  task automatic case_loss_same();
    int took, old_band, step_cycle;
    realtime nominal;
    cold_start(n_start, ENABLE | OE, took);
    check("cold_lock", took >= 0 && took <= COLD_LIMIT, $sformatf("LOCK after %0d cycles", took));
    run(50);
    old_band = int'(loop.control.band);
    nominal = half_period;
    @(posedge ref_clk);
    half_period = step_half_ps;
    exempt = 1;
    step_cycle = cycle;
    while (!loss && cycle - step_cycle < 40) @(posedge ref_clk);
    half_period = nominal;
    check("loss_set", loss && !lock, $sformatf("LOSS %0d after %0d cycles", loss, cycle - step_cycle));
    run(4);
    exempt = 0;
    wait_lock(COLD_LIMIT, took);
    check_neighbour_first();
    check("calfail_same_band", calfail && !lock && int'(loop.control.band) == old_band,
          $sformatf("CALFAIL %0d LOCK %0d, band %0d, before %0d", calfail, lock, loop.control.band, old_band));
    run(50);
    check("gated_after_calfail", !lock && !loop.control.oe && !loop.control.oe_div,
          $sformatf("LOCK %0d OE %0d OE_DIV %0d", lock, loop.control.oe, loop.control.oe_div));
  endtask

  task automatic case_settle();
    int took;
    cold_start(n_start, ENABLE | OE, took);
    check("cold_lock", took >= 0 && took <= COLD_LIMIT, $sformatf("LOCK after %0d cycles", took));
    note("cold_cycles", $sformatf("%0d", took));
    check_locked_run(300);
  endtask

  task automatic case_no_band();
    int took, rises_out, rises_div;
    logic opened;
    rises_out = clkout_rises;
    rises_div = clkdiv_rises;
    opened = 1'b0;
    fork
      cold_start(n_start, ENABLE | OE, took);
      while (!calfail && cycle < COLD_LIMIT + 20) begin
        @(posedge ref_clk);
        opened |= loop.control.oe | loop.control.oe_div;
      end
    join
    check("calfail_set", calfail, $sformatf("CALFAIL %0d at cycle %0d", calfail, cycle));
    repeat (300) begin
      @(posedge ref_clk);
      opened |= loop.control.oe | loop.control.oe_div;
    end
    check("never_locked", lock_rises == 0 && !lock, $sformatf("%0d LOCK rises", lock_rises));
    check("outputs_gated", !opened && clkout_rises == rises_out && clkdiv_rises == rises_div,
          $sformatf("gates opened %0d, %0d CLKOUT and %0d CLKDIV edges",
                    opened, clkout_rises - rises_out, clkdiv_rises - rises_div));
    check("calfail_held", calfail, $sformatf("CALFAIL %0d", calfail));
    note("band", $sformatf("%0d", loop.control.band));
    note("vctrl", $sformatf("%.4f V", vctrl));
  endtask

  task automatic case_trim_end();
    int took, start;
    start = cycle;
    cold_start(n_start, ENABLE | OE, took);
    while (!calfail && cycle - start < 2 * COLD_LIMIT) @(posedge ref_clk);
    check("calfail_set", calfail, $sformatf("CALFAIL %0d after %0d cycles", calfail, cycle - start));
    check("trim_at_end", trim_value() == 31 || trim_value() == -32, $sformatf("TRIM %0d", trim_value()));
    run(100);
    check("gated_after_calfail", !lock && !loop.control.oe && !loop.control.oe_div,
          $sformatf("LOCK %0d OE %0d OE_DIV %0d", lock, loop.control.oe, loop.control.oe_div));
  endtask

  task automatic case_divsel();
    int took;
    real out_mean, div_mean;
    int steps [4] = '{1, 2, 3, 0};
    cold_start(n_start, ENABLE | OE, took);
    check("cold_lock", took >= 0 && took <= COLD_LIMIT, $sformatf("LOCK after %0d cycles", took));
    run(20);
    foreach (steps[i]) begin
      write(4'd2, 8'(steps[i]));
      run(20);
      measure_clocks(20, out_mean, div_mean);
      check($sformatf("divide_%0d", ratio(2'(steps[i]))),
            loop.control.sel == 2'(steps[i]) && loop.control.sel5 == (steps[i] == 3)
            && magnitude(div_mean / (out_period() * ratio(2'(steps[i]))) - 1.0) < 1e-3,
            $sformatf("SEL %0d SEL5 %0d, CLKDIV %.1f ps against %.1f ps", loop.control.sel,
                      loop.control.sel5, div_mean * 1e12, out_period() * ratio(2'(steps[i])) * 1e12));
    end
    check_locked_run(50);
  endtask

  task automatic case_manual();
    int took, start, moved, presets;
    write(4'd4, 8'(expect_band));
    write(4'd5, 8'(ideal_trim) & 8'h3f);
    write(4'd1, 8'(n_start));
    write(4'd0, ENABLE | MANUAL | OE);
    start = cycle;
    moved = 0;
    presets = 0;
    while (!lock && cycle - start < COLD_LIMIT) begin
      @(posedge ref_clk);
      if (cycle - start <= MANUAL_FROZEN && trim_value() != ideal_trim) moved++;
      if (loop.control.preset) presets++;
    end
    check("manual_lock", lock, $sformatf("LOCK after %0d cycles", cycle - start));
    check("manual_codes", loop.control.band == 3'(expect_band) && moved == 0 && presets == 0,
          $sformatf("band %0d of %0d, TRIM moved in %0d of the first %0d cycles, PRESET in %0d",
                    loop.control.band, expect_band, moved, MANUAL_FROZEN, presets));
    note("lock_cycles", $sformatf("%0d", cycle - start));
    check_locked_run(200);
  endtask

  task automatic case_beta();
    int took, low, high;
    cold_start(n_start, ENABLE | OE, took);
    check("cold_lock", took >= 0 && took <= COLD_LIMIT, $sformatf("LOCK after %0d cycles", took));
    note("cold_cycles", $sformatf("%0d", took));
    check_trim("trim_search", search_trim);
    low = trim_value();
    high = low;
    repeat (300) begin
      @(posedge ref_clk);
      if (trim_value() < low) low = trim_value();
      if (trim_value() > high) high = trim_value();
    end
    note("tracking_range", $sformatf("%0d to %0d", low, high));
    check_locked_run(100);
  endtask

  // The ring's speed drifts by drift_rate a cycle until LOCK returns after a
  // LOSS, or for drift_cycles at most.
  task automatic case_drift();
    int took, old_band, start, loss_cycle, relocked, calfails;
    cold_start(n_start, ENABLE | OE, took);
    check("cold_lock", took >= 0 && took <= COLD_LIMIT, $sformatf("LOCK after %0d cycles", took));
    run(50);
    old_band   = int'(loop.control.band);
    start      = cycle;
    loss_cycle = -1;
    relocked   = -1;
    calfails   = 0;
    while (relocked < 0 && cycle - start < drift_cycles) begin
      @(posedge ref_clk);
      kaitrim_params::ring_scale += drift_rate;
      if (calfail) calfails++;
      if (loss && loss_cycle < 0) loss_cycle = cycle;
      if (loss_cycle >= 0 && lock) relocked = cycle;
    end
    note("ring_scale", $sformatf("%.4f at the end of the ramp", kaitrim_params::ring_scale));
    note("loss_after", $sformatf("%0d", loss_cycle < 0 ? -1 : loss_cycle - start));
    note("relock_cycles", $sformatf("%0d", relocked < 0 ? -1 : relocked - loss_cycle));
    check("loss_set", loss_cycle >= 0, $sformatf("LOSS after %0d cycles of drift", cycle - start));
    check("relock_after_drift", relocked >= 0 && relocked - loss_cycle <= COLD_LIMIT,
          $sformatf("LOCK %0d cycles after LOSS", relocked < 0 ? -1 : relocked - loss_cycle));
    check("no_calfail", calfails == 0 && !calfail, $sformatf("CALFAIL in %0d cycles", calfails));
    check_neighbour_first();
    check("new_band", int'(loop.control.band) == expect_band,
          $sformatf("band %0d, before %0d, expected %0d", loop.control.band, old_band, expect_band));
    write(4'd6, 8'h02);
    run(1);
    check_locked_run(100);
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  // parameters as the model loaded them, for the bench to derive its cases
  task automatic dump_params();
    kaitrim_params::load();
    $display("param vdd %.12e", kaitrim_params::vdd);
    $display("param vmid %.12e", kaitrim_params::vmid);
    $display("param vhi %.12e", kaitrim_params::vhi);
    $display("param vlo %.12e", kaitrim_params::vlo);
    $display("param t_bias_en %.12e", kaitrim_params::t_bias_en);
    $display("param t_pump_en %.12e", kaitrim_params::t_pump_en);
    $display("param c_filter %.12e", kaitrim_params::c_filter);
    $display("param icp_up %.12e", kaitrim_params::icp_up);
    $display("param icp_dn %.12e", kaitrim_params::icp_dn);
    $display("param trim_step %.12e", kaitrim_params::trim_step);
    $display("param leak %.12e", kaitrim_params::leak);
    $display("param pfd_reset %.12e", kaitrim_params::pfd_reset);
    $display("param pfd_skew %.12e", kaitrim_params::pfd_skew);
    $display("param bb_skew %.12e", kaitrim_params::bb_skew);
    $display("param mux_skew %.12e", kaitrim_params::mux_skew);
    $display("param line_lag %.12e", kaitrim_params::line_lag);
    for (int b = 0; b < kaitrim_params::BANDS; b++) begin
      $display("param band%0d_c0 %.12e", b, kaitrim_params::band_c0[b]);
      $display("param band%0d_c1 %.12e", b, kaitrim_params::band_c1[b]);
      $display("param band%0d_c2 %.12e", b, kaitrim_params::band_c2[b]);
    end
    $display("param vctrl_min %.12e", kaitrim_params::vctrl_min);
    $display("param vctrl_max %.12e", kaitrim_params::vctrl_max);
    $display("param cmp_off_hi %.12e", kaitrim_params::cmp_off_hi);
    $display("param cmp_off_mid %.12e", kaitrim_params::cmp_off_mid);
    $display("param cmp_off_lo %.12e", kaitrim_params::cmp_off_lo);
    $display("params end");
  endtask

  initial begin
    if ($test$plusargs("dump_params")) begin
      dump_params();
      $finish;
    end
    trace = $test$plusargs("trace");
    if (!$value$plusargs("name=%s", name)) $fatal(1, "logic_tb: no +name");
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "logic_tb: no +scenario");
    if (!$value$plusargs("n=%d", n_start)) n_start = 8;
    if (!$value$plusargs("ideal_trim=%d", ideal_trim)) ideal_trim = 0;
    if (!$value$plusargs("expect_band=%d", expect_band)) expect_band = -1;
    if (!$value$plusargs("expect_vctrl=%f", expect_vctrl)) expect_vctrl = 0.0;
    if (!$value$plusargs("new_n=%d", new_n)) new_n = 12;
    if (!$value$plusargs("standby_ns=%d", standby_ns)) standby_ns = 1000;
    if (!$value$plusargs("step_half_ps=%d", step_half_ps)) step_half_ps = 12500;
    if (!$value$plusargs("neighbour_band=%d", neighbour_band)) neighbour_band = -1;
    if (!$value$plusargs("drift_rate=%f", drift_rate)) drift_rate = 0.0;
    if (!$value$plusargs("drift_cycles=%d", drift_cycles)) drift_cycles = 0;

    $display("case %s start %s", name, scenario);
    power_on();
    case (scenario)
      "cold":      case_cold();
      "standby":   case_standby();
      "window":    case_window();
      "n_change":  case_n_change();
      "bad_n":     case_bad_n();
      "loss":      case_loss();
      "loss_same": case_loss_same();
      "settle":    case_settle();
      "no_band":   case_no_band();
      "trim_end":  case_trim_end();
      "divsel":    case_divsel();
      "beta":      case_beta();
      "manual":    case_manual();
      "drift":     case_drift();
      default:     $fatal(1, "logic_tb: no scenario %s", scenario);
    endcase
    common_checks();
    $display("case %s end", name);
    $finish;
  end

endmodule
