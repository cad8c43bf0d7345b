// ----------------------------------------------------------------------------
// kaitrim_seq.sv    start-up, band search, trim, lock and standby
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module kaitrim_seq (
  input  logic       ref_clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       standby,
  input  logic       manual,
  input  logic [4:0] n_request,
  input  logic [2:0] band_start,
  input  logic [5:0] trim_start,

  input  logic       early,
  input  logic       above_hi,
  input  logic       above_mid,
  input  logic       below_lo,

  output logic [4:0] n,
  output logic [2:0] band,
  output logic [5:0] trim,
  output logic       trimming,
  output logic       en_request,
  output logic       pump_request,
  output logic       rstb_request,
  output logic       rstb_pfd_request,
  output logic       repair,
  output logic       preset_request,
  output logic       lock,
  output logic       calfail,
  output logic       loss_event
);

  // --------------------------------------------------------------------------
  // Cycle counts
  // --------------------------------------------------------------------------

  // the bias settles at most 146 ns after EN (fs) in the model's fit
  localparam logic [6:0] BIAS_CYCLES   = 7'd10;
  localparam logic [6:0] WAKE_CYCLES   = 7'd10;
  localparam logic [6:0] PRESET_CYCLES = 7'd2;
  localparam logic [6:0] SEARCH_CYCLES = 7'd12;
  localparam logic [6:0] BAND_SETTLE   = 7'd64;
  // After standby LOCK waits this count from the detector's release. The
  // latest settling within 40 ps after a standby came 27 cycles after the exit,
  // 11 into this count (model bench, ss_125C_1v71 at 125 C, 100 us, with the
  // former pump table); 24 leaves 13 cycles, over twice that (R33).
  localparam logic [6:0] RELOCK_SETTLE = 7'd24;
  localparam logic [6:0] CLOSE_CYCLES  = 7'd4;
  localparam logic [6:0] DECISIONS     = 7'd8;
  localparam logic [5:0] LOSS_MASK     = 6'd48;
  localparam logic [5:0] LOCK_WINDOW   = 6'd32;
  localparam logic [1:0] LOSS_RUN_LAST = 2'd3;
  localparam logic [1:0] END_STEP_LAST = 2'd3;
  localparam logic [1:0] MISPAIR_LAST  = 2'd3;

  // Each trial code waits 3/beta cycles at the trim's pump code, twice the
  // tracking code. The least tracking beta at a lock point is 0.09 (N = 8 at
  // the slowest corner), so 0.18 in the trim and 3 / 0.18 = 16.7, rounded up
  // to 17; a trial's step is then left at 0.82^17 = 3.4%. The greatest
  // tracking beta is 0.3 (N = 16 at the fastest corner), 0.6 in the trim,
  // below the 0.7 that the ring's lag of about a cycle allows; with the whole
  // correction a cycle late, z^2 - z + 0.6 = 0 has its poles at |z| = 0.77,
  // and 0.77^17 = 1.2% of the step is left when the decisions are counted.
  // A trial then takes 17 + 8 = 25 cycles.
  localparam logic [6:0] TRIM_WAIT     = 7'd17;

  typedef enum logic [3:0] {
    IDLE, BIAS, PRESET, RELEASE, RUN, TRIM, TRACK, CLOSE, STANDBY, WAKE, FAIL
  } state_t;

  typedef enum logic [1:0] {SEARCH, SETTLE, RELOCK} purpose_t;
  typedef enum logic [1:0] {TO_IDLE, TO_BIAS, TO_STANDBY} target_t;

  state_t     state;
  purpose_t   purpose;
  target_t    target;
  logic [6:0] count;
  logic [2:0] bit_index;
  logic [5:0] code;
  logic       neighbour_tried;
  logic       cal_done;
  logic       loss_restart;
  logic       loss_step;
  logic [2:0] lost_band;
  logic       lost_high;
  logic       by_decisions;
  logic       woke;

  logic [3:0] early_count, early_previous;
  logic       previous_valid;
  logic [5:0] mask;
  logic [1:0] out_run;
  logic [1:0] mispair_run;
  logic       repair_armed, repaired, late_seen;
  logic [5:0] in_run;
  logic [1:0] end_run;
  logic       last_up, stepped;
  logic [1:0] reversals;
  logic [7:0] recent;
  logic [3:0] recent_count;
  logic [1:0] high_run, low_run;

  // --------------------------------------------------------------------------
  // Decisions
  // --------------------------------------------------------------------------

  logic       outside, monitored, lost, block_end, closed, mispaired;
  logic       leave_early;
  logic [3:0] early_next;
  logic [4:0] early_pair;
  logic [2:0] band_decided;
  target_t    close_target;

  assign outside      = above_hi | below_lo;
  assign early_next   = early_count + {3'd0, early};
  assign early_pair   = {1'b0, early_previous} + {1'b0, early_next};
  assign block_end    = count[2:0] == 3'd7;

  // VCTRL above VMID calls for a faster band, which is a higher code
  assign band_decided = above_mid ? band : band & ~(3'd1 << bit_index);

  // A ring slow at the injected edge loses its FB edge to the enable latch,
  // and the detector then pairs each REF with the next FB and pumps VCTRL to
  // the rail. A detector that pairs right never drives VCTRL up past VHI with
  // the ring early, so once VCTRL has been seen under VHI in a closed loop,
  // every four cycles of VCTRL over VHI with the ring early reset the
  // detector for a cycle.
  assign closed    = state == RUN || state == TRIM || state == TRACK;
  assign mispaired = closed && repair_armed && above_hi && early && mispair_run == MISPAIR_LAST;

  // VCTRL out of the window for 4 samples with the last 8 decisions all
  // pushing it further out. A ring early calls for a lower VCTRL.
  assign leave_early = recent_count == 4'd8
                     && ((high_run == 2'd3 && above_hi && recent == 8'h00)
                      || (low_run == 2'd3 && below_lo && recent == 8'hff));

  assign monitored  = state == TRIM || state == TRACK || (state == RUN && purpose == RELOCK);
  assign lost       = monitored && mask == 0 && outside && out_run == LOSS_RUN_LAST;
  assign loss_event = lost && enable && n_request == n && !standby;

  always_comb
    if (enable)
      close_target = target;
    else
      close_target = TO_IDLE;

  assign trim     = {~code[5], code[4:0]};
  // the trim's trials run at the trim's pump code, every other state at the
  // tracking code (design review R34)
  assign trimming = state == TRIM;

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  task automatic hold_resets();
    preset_request   <= 1'b0;
    rstb_request     <= 1'b0;
    rstb_pfd_request <= 1'b0;
    pump_request     <= 1'b0;
  endtask

  // a restart by LOSS sets loss_restart again after this
  task automatic close_gates(target_t next);
    state        <= CLOSE;
    target       <= next;
    count        <= '0;
    lock         <= 1'b0;
    loss_restart <= 1'b0;
  endtask

  task automatic start_bias();
    state      <= BIAS;
    count      <= '0;
    woke       <= 1'b0;
    n          <= n_request;
    calfail    <= 1'b0;
    cal_done   <= 1'b0;
    en_request <= 1'b1;
  endtask

  task automatic start_step(purpose_t next);
    state            <= PRESET;
    purpose          <= next;
    count            <= '0;
    preset_request   <= 1'b1;
    rstb_request     <= 1'b0;
    rstb_pfd_request <= 1'b0;
    pump_request     <= 1'b0;
  endtask

  task automatic release_resets(purpose_t next);
    recent_count   <= '0;
    repair_armed   <= 1'b0;
    repaired       <= 1'b0;
    state          <= RELEASE;
    purpose        <= next;
    count          <= '0;
    preset_request <= 1'b0;
    rstb_request   <= 1'b1;
  endtask

  task automatic fail();
    state   <= FAIL;
    calfail <= 1'b1;
    lock    <= 1'b0;
  endtask

  task automatic start_tracking(logic decided);
    state          <= TRACK;
    count          <= '0;
    by_decisions   <= decided;
    early_count    <= '0;
    previous_valid <= 1'b0;
    in_run         <= '0;
    end_run        <= '0;
    stepped        <= 1'b0;
    reversals      <= '0;
  endtask

  task automatic step_trim(logic up);
    if (up ? code == 6'd63 : code == 6'd0) begin
      if (end_run == END_STEP_LAST)
        fail();
      else
        end_run <= end_run + 2'd1;
    end else begin
      code    <= up ? code + 6'd1 : code - 6'd1;
      end_run <= '0;
      stepped <= 1'b1;
      last_up <= up;
      if (stepped && last_up != up && reversals != 2'd2)
        reversals <= reversals + 2'd1;
    end
  endtask

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state            <= IDLE;
      purpose          <= SEARCH;
      target           <= TO_IDLE;
      count            <= '0;
      bit_index        <= '0;
      code             <= 6'b100000;
      band             <= '0;
      n                <= 5'd8;
      neighbour_tried  <= 1'b0;
      cal_done         <= 1'b0;
      loss_restart     <= 1'b0;
      loss_step        <= 1'b0;
      lost_band        <= '0;
      lost_high        <= 1'b0;
      by_decisions     <= 1'b0;
      woke             <= 1'b0;
      early_count      <= '0;
      early_previous   <= '0;
      previous_valid   <= 1'b0;
      mask             <= '0;
      out_run          <= '0;
      mispair_run      <= '0;
      repair_armed     <= 1'b0;
      repaired         <= 1'b0;
      late_seen        <= 1'b0;
      repair           <= 1'b0;
      in_run           <= '0;
      end_run          <= '0;
      last_up          <= 1'b0;
      stepped          <= 1'b0;
      reversals        <= '0;
      recent           <= '0;
      recent_count     <= '0;
      high_run         <= '0;
      low_run          <= '0;
      en_request       <= 1'b0;
      pump_request     <= 1'b0;
      rstb_request     <= 1'b0;
      rstb_pfd_request <= 1'b0;
      preset_request   <= 1'b0;
      lock             <= 1'b0;
      calfail          <= 1'b0;
    end else begin
      count <= count + 7'd1;
      if (mask != 0)
        mask <= mask - 6'd1;

      // decisions and window runs for the early end of a band's settling
      recent <= {recent[6:0], early};
      if (state == RUN && recent_count != 4'd8)
        recent_count <= recent_count + 4'd1;
      high_run <= state == RUN && above_hi ? (high_run == 2'd3 ? high_run : high_run + 2'd1) : 2'd0;
      low_run  <= state == RUN && below_lo ? (low_run == 2'd3 ? low_run : low_run + 2'd1) : 2'd0;

      // loss and re-pair runs
      if (!monitored || !outside)
        out_run <= '0;
      else if (out_run != LOSS_RUN_LAST)
        out_run <= out_run + 2'd1;

      repair <= mispaired;
      if (!closed || !above_hi || !early || mispaired)
        mispair_run <= '0;
      else
        mispair_run <= mispair_run + 2'd1;
      if (mispaired) begin
        repaired  <= 1'b1;
        late_seen <= 1'b0;
      end else begin
        if (closed && !above_hi)
          repair_armed <= 1'b1;
        if (closed && !early)
          late_seen <= 1'b1;
      end

      // mode changes
      if (!enable && state != IDLE && state != CLOSE) begin
        if (state == STANDBY) begin
          state      <= IDLE;
          en_request <= 1'b0;
        end else
          close_gates(TO_IDLE);
      end else if (n_request != n && state != IDLE && state != CLOSE && state != STANDBY)
        close_gates(TO_BIAS);
      else if (standby && state == WAKE)
        state <= STANDBY;
      else if (standby && state != IDLE && state != CLOSE && state != STANDBY && state != FAIL)
        close_gates(TO_STANDBY);
      else if (lost) begin
        close_gates(TO_BIAS);
        loss_restart <= !manual;
        lost_band    <= band;
        lost_high    <= above_hi;
      end else
      case (state)
        IDLE:
          if (enable)
            start_bias();

        BIAS:
          if (count == BIAS_CYCLES - 7'd1) begin
            if (manual) begin
              band     <= band_start;
              code     <= {~trim_start[5], trim_start[4:0]};
              cal_done <= 1'b1;
              release_resets(RELOCK);
            end else if (loss_restart) begin
              // A drift past VHI would bring the search back to the lost band,
              // since its neighbour locks below VMID, so the neighbour on the
              // side crossed is tried first (design review R43).
              if (lost_high ? band == 3'd7 : band == 3'd0)
                fail();
              else begin
                band            <= lost_high ? band + 3'd1 : band - 3'd1;
                neighbour_tried <= 1'b1;
                loss_step       <= 1'b1;
                start_step(SETTLE);
              end
            end else begin
              band            <= 3'b100;
              bit_index       <= 3'd2;
              neighbour_tried <= 1'b0;
              loss_step       <= 1'b0;
              start_step(SEARCH);
            end
          end

        PRESET:
          if (count == PRESET_CYCLES - 7'd1)
            release_resets(purpose);

        // the resets went at REF's fall, so the next REF edge is injected
        // The detector waits for the second injected edge, because the ring's
        // first reference cycle from rest reads about 100 ps long on transistors.
        RELEASE:
          if (count == 7'd1) begin
            state            <= RUN;
            count            <= '0;
            rstb_pfd_request <= 1'b1;
            pump_request     <= 1'b1;
            if (purpose == RELOCK)
              mask <= LOSS_MASK;
          end

        RUN:
          case (purpose)
            SEARCH:
              if (count == SEARCH_CYCLES - 7'd1) begin
                band <= band_decided;
                if (bit_index != 0) begin
                  band      <= band_decided | (3'd1 << (bit_index - 3'd1));
                  bit_index <= bit_index - 3'd1;
                  start_step(SEARCH);
                end else
                  start_step(SETTLE);
              end

            // A band settles for 64 cycles. It ends early once VCTRL has
            // been out of the window for 4 samples and is still pushed out,
            // so a lock point just inside VHI, which VCTRL passes on its way
            // in with the ring early, does not count (R44). The first re-pair
            // restarts the count, since VCTRL then comes down from the rail.
            // Only the first, because a lock point just past VHI also looks
            // like a wrong pairing to the re-pair rule.
            SETTLE:
              if (mispaired && !repaired)
                count <= '0;
              else if (count == BAND_SETTLE - 7'd1 || leave_early) begin
                // Where the neighbour tried after a LOSS fails too, the search
                // runs, and CALFAIL follows if it returns the lost band.
                if (above_hi || below_lo) begin
                  if (loss_step) begin
                    band            <= 3'b100;
                    bit_index       <= 3'd2;
                    neighbour_tried <= 1'b0;
                    loss_step       <= 1'b0;
                    start_step(SEARCH);
                  end else if (neighbour_tried || band == (above_hi ? 3'd7 : 3'd0))
                    fail();
                  else begin
                    band            <= above_hi ? band + 3'd1 : band - 3'd1;
                    neighbour_tried <= 1'b1;
                    start_step(SETTLE);
                  end
                end else if (loss_restart && band == lost_band)
                  fail();
                else begin
                  state        <= TRIM;
                  count        <= '0;
                  code         <= 6'b100000;
                  bit_index    <= 3'd5;
                  early_count  <= '0;
                  mask         <= LOSS_MASK;
                  loss_restart <= 1'b0;
                  loss_step    <= 1'b0;
                end
              end

            default:
              // After a re-pair VCTRL comes down from the rail, so the count
              // also waits for the ring to be called late once, or for the
              // count's end where a noiseless loop settles on the early side.
              if (mispaired)
                count <= '0;
              else if ((count >= RELOCK_SETTLE - 7'd1 && (!repaired || late_seen)) || &count) begin
                lock <= woke;
                start_tracking(!woke);
              end
          endcase

        // successive approximation, an early majority clears the trial bit
        TRIM: begin
          if (count >= TRIM_WAIT)
            early_count <= early_next;
          if (count == TRIM_WAIT + DECISIONS - 7'd1) begin
            count       <= '0;
            early_count <= '0;
            if (bit_index != 0) begin
              code      <= (early_next > 4 ? code & ~(6'd1 << bit_index) : code)
                         | (6'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end else begin
              code     <= early_next > 4 ? code & 6'b111110 : code;
              cal_done <= 1'b1;
              start_tracking(1'b1);
            end
          end
        end

        TRACK: begin
          early_count <= early_next;
          if (outside)
            in_run <= '0;
          else if (in_run != LOCK_WINDOW)
            in_run <= in_run + 6'd1;
          if (in_run == LOCK_WINDOW && reversals == 2'd2)
            lock <= 1'b1;

          if (block_end) begin
            early_count    <= '0;
            early_previous <= early_next;
            previous_valid <= 1'b1;
            if (by_decisions && previous_valid && early_pair >= 5'd6 && early_pair <= 5'd10)
              lock <= 1'b1;
            if (early_next >= 4'd7)
              step_trim(1'b0);
            else if (early_next <= 4'd1)
              step_trim(1'b1);
          end
        end

        // resets go a cycle before N or the state moves on
        CLOSE:
          if (count == CLOSE_CYCLES - 7'd1)
            hold_resets();
          else if (count == CLOSE_CYCLES) begin
            case (close_target)
              TO_IDLE: begin
                state      <= IDLE;
                en_request <= 1'b0;
              end
              TO_STANDBY:
                state <= STANDBY;
              default:
                start_bias();
            endcase
          end

        STANDBY:
          if (!standby) begin
            if (n_request != n || !cal_done)
              start_bias();
            else begin
              state <= WAKE;
              count <= '0;
              woke  <= 1'b1;
            end
          end

        WAKE:
          if (count == WAKE_CYCLES - 7'd1)
            release_resets(RELOCK);

        default: ;
      endcase
    end

endmodule
