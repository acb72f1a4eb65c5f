// This block sets the trim codes c0 and c90 by coordinate descent on the
// power of the ADC samples, which the calibration tone at 3 fLO + 5 MHz turns
// into a measure of the residual third harmonic. With cal_hr5 high at the
// start of a search, tone_hr5 asks for the tone at 5 fLO + 5 MHz instead and
// the same search nulls the fifth harmonic.
// Each measurement waits 64 samples after a code change and then sums 256
// squared samples. The codes are searched in turn with steps 8, 4, 2 and 1,
// moving while the power falls, and the search stops after the pass at step 1
// or after 128 measurements, leaving the best codes on c0 and c90.
module druhm_cal_search (
  input  logic               clk_adc,
  input  logic               rst_n,
  input  logic               cal_en,
  input  logic               cal_hr5,
  input  logic signed [13:0] adc,
  output logic        [5:0]  c0,
  output logic        [5:0]  c90,
  output logic               done,
  output logic               tone_hr5
);

  localparam logic [5:0] CODE_START   = 6'd32;
  localparam logic [8:0] SETTLE       = 9'd64;
  localparam logic [8:0] WINDOW       = 9'd256;
  localparam logic [7:0] MEASUREMENTS = 8'd128;

  typedef enum logic [2:0] {IDLE, MEASURE, DECIDE, PLAN, FINISHED} state_t;

  // reset synchroniser
  // The first stage samples rst_n in place of a constant 1, which leaves the
  // netlist without a tie cell.
  logic rst_meta, rst_sync_n;

  always_ff @(posedge clk_adc or negedge rst_n)
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= rst_n;
      rst_sync_n <= rst_meta;
    end

  // cal_en synchroniser
  logic enable_meta, enable;

  always_ff @(posedge clk_adc or negedge rst_sync_n)
    if (!rst_sync_n) begin
      enable_meta <= 1'b0;
      enable      <= 1'b0;
    end else begin
      enable_meta <= cal_en;
      enable      <= enable_meta;
    end

  // cal_hr5 synchroniser
  // The mode reaches tone_hr5 only when a search starts, and is held until
  // the next start, so that a change mid-search cannot move the tone under it.
  logic mode_meta, mode;

  always_ff @(posedge clk_adc or negedge rst_sync_n)
    if (!rst_sync_n) begin
      mode_meta <= 1'b0;
      mode      <= 1'b0;
    end else begin
      mode_meta <= cal_hr5;
      mode      <= mode_meta;
    end

  // search state
  state_t      state;
  logic [5:0]  best0, best90;
  logic [35:0] best_power;
  logic        first;
  logic [1:0]  pass;
  logic        axis;       // 0: c0, 1: c90
  logic        down;
  logic        moved;
  logic [7:0]  measurements;

  // power measurement
  logic signed [13:0] sample;
  logic        [8:0]  count;
  logic        [35:0] power;
  logic signed [27:0] square;

  assign square = sample * sample;

  // trial code of the current axis
  logic [5:0] step, best_axis, target;
  logic [6:0] up_sum;

  assign step       = 6'd8 >> pass;
  assign best_axis  = axis ? best90 : best0;
  assign up_sum     = {1'b0, best_axis} + {1'b0, step};
  assign target     = down ? ((best_axis > step) ? best_axis - step : 6'd0)
                           : (up_sum[6] ? 6'd63 : up_sum[5:0]);

  // judgement of a finished measurement
  logic       keep;
  logic [5:0] best0_next, best90_next;

  assign keep        = (state == DECIDE) && !first && (power < best_power);
  assign best0_next  = (keep && !axis) ? c0 : best0;
  assign best90_next = (keep && axis) ? c90 : best90;

  // next direction, axis or pass after a trial that fails, or that
  // saturation would leave at the best code and is skipped
  logic       advance, advance_down, advance_axis, advance_finish;
  logic [1:0] advance_pass;

  assign advance = (state == DECIDE && !first && !keep) || (state == PLAN && target == best_axis);

  always_comb begin
    advance_down   = 1'b0;
    advance_axis   = axis;
    advance_pass   = pass;
    advance_finish = 1'b0;
    if (!down && !moved)
      advance_down = 1'b1;
    else if (!axis)
      advance_axis = 1'b1;
    else if (pass == 2'd3)
      advance_finish = 1'b1;
    else begin
      advance_axis = 1'b0;
      advance_pass = pass + 2'd1;
    end
  end

  always_ff @(posedge clk_adc)
    sample <= adc;

  always_ff @(posedge clk_adc or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state        <= IDLE;
      c0           <= CODE_START;
      c90          <= CODE_START;
      done         <= 1'b0;
      tone_hr5     <= 1'b0;
      best0        <= CODE_START;
      best90       <= CODE_START;
      best_power   <= '0;
      first        <= 1'b0;
      pass         <= '0;
      axis         <= 1'b0;
      down         <= 1'b0;
      moved        <= 1'b0;
      measurements <= '0;
      count        <= '0;
      power        <= '0;
    end else begin
      case (state)
        IDLE:
          if (enable) begin
            c0           <= CODE_START;
            c90          <= CODE_START;
            tone_hr5     <= mode;
            best0        <= CODE_START;
            best90       <= CODE_START;
            first        <= 1'b1;
            pass         <= '0;
            axis         <= 1'b0;
            down         <= 1'b0;
            moved        <= 1'b0;
            measurements <= '0;
            count        <= '0;
            power        <= '0;
            state        <= MEASURE;
          end

        // The sample register delays the ADC by one clock, so the window
        // starts one count after the settling time.
        MEASURE: begin
          count <= count + 9'd1;
          if (count > SETTLE)
            power <= power + {8'd0, square};
          if (count == SETTLE + WINDOW) begin
            measurements <= measurements + 8'd1;
            state        <= DECIDE;
          end
        end

        DECIDE: begin
          best0  <= best0_next;
          best90 <= best90_next;
          c0     <= best0_next;
          c90    <= best90_next;
          first  <= 1'b0;
          state  <= PLAN;
          if (first || keep) begin
            best_power <= power;
            moved      <= moved | keep;
          end
        end

        PLAN:
          if (!advance) begin
            if (axis)
              c90 <= target;
            else
              c0 <= target;
            count <= '0;
            power <= '0;
            state <= MEASURE;
          end

        FINISHED:
          if (!enable) begin
            done  <= 1'b0;
            state <= IDLE;
          end

        default:
          state <= IDLE;
      endcase

      if (advance) begin
        down  <= advance_down;
        axis  <= advance_axis;
        pass  <= advance_pass;
        moved <= 1'b0;
        done  <= advance_finish;
        state <= PLAN;
        if (advance_finish)
          state <= FINISHED;
      end

      if (state == DECIDE && measurements == MEASUREMENTS) begin
        done  <= 1'b1;
        state <= FINISHED;
      end

      // abort keeps the best codes measured so far
      if (!enable && state != IDLE && state != FINISHED) begin
        c0    <= best0_next;
        c90   <= best90_next;
        done  <= 1'b0;
        state <= IDLE;
      end
    end

endmodule
