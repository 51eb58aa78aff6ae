// Loop controller of the Kedrin delay-locked loop on the 50 MHz housekeeping clock. Out of reset it presets the loop
// and searches the four bands, accepting a band once the sampler reads 0, 0, 1, 1 with both window comparators quiet,
// which raises lock and opens the gates asked for. A false lock or a lost reference closes every gate and restarts
// the search from the preset. Beside this, every interpolator code walks towards its target one Gray step at a time
// within the eight-LSB pair clamp. A reset shuts the gates and pfd_en at once, and moves preset, band and the codes
// only two housekeeping edges later, once the detector has closed the line on its own retiming.

`timescale 1ns / 1ps
`default_nettype none

module kedrin_ctrl (
    input  wire        hk_clk,
    input  wire        rst_n,
    input  wire        ref_div16,
    input  wire  [4:0] samp,
    input  wire        vd_fast,
    input  wire        vd_slow,
    input  wire        skew_we,
    input  wire  [2:0] skew_phase,
    input  wire  [4:0] skew_code,
    input  wire        band_force_en,
    input  wire  [1:0] band_force,
    input  wire  [8:1] out_en,
    output logic [1:0] band,
    output logic       preset,
    output logic       pfd_en,
    output wire  [4:0] code1,
    output wire  [4:0] code2,
    output wire  [4:0] code3,
    output wire  [4:0] code4,
    output wire  [4:0] code5,
    output wire  [4:0] code6,
    output wire  [4:0] code7,
    output wire  [4:0] code8,
    output logic [8:1] gate,
    output logic       lock,
    output logic       lor,
    output logic       cal_fail
);

  localparam int PRESET_EDGES = 2;
  localparam int TRIAL_EDGES = 32;
  localparam int REJECT_CYCLES = 4;
  localparam int ACCEPT_CYCLES = 16;
  localparam int FALSE_LOCK_CYCLES = 16;
  localparam int DRAIN_CYCLES = 4;
  localparam int QUIET_CYCLES = 4;
  localparam int RETURN_CYCLES = 16;
  localparam int RETRY_CYCLES = 3200;
  localparam int STEP_CYCLES = 16;
  localparam int CLAMP = 8;
  localparam logic [3:0] LOCKED_PATTERN = 4'b1100;
  localparam logic [4:0] CODE_RESET = 5'd16;

  typedef enum logic [2:0] {START, NEXT, PRESET, TRIAL, LOCK, DRAIN, RETRY, LOST} state_t;

  // reset release
  logic [1:0] reset_sync;
  always_ff @(posedge hk_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  wire stop_n = reset_sync[1];

  // The rest of the controller is reset on the second rising edge with stop_n low, at least 20 ns after rst_n fell,
  // by when the detector has cleared line_en on a falling reference edge. Preset clears line_en at once, so an
  // earlier preset would cut the reference pulse in flight. The release comes on the falling edge after stop_n
  // rises, so both halves leave reset for the same rising edge. These three flip-flops have no reset and come out
  // of power-up known on the second edge.
  logic stopped, held, released;
  always_ff @(posedge hk_clk) begin
    stopped <= !stop_n;
    held <= !stop_n && stopped;
  end
  always_ff @(negedge hk_clk) released <= held && stop_n;
  wire reset_n = !held || released;

  // input synchronisers
  logic       ref_meta, ref_sync, ref_last;
  logic [4:0] samp_meta, samp_sync;
  logic       fast_meta, fast_sync;
  logic       slow_meta, slow_sync;
  always_ff @(posedge hk_clk or negedge reset_n)
    if (!reset_n) begin
      ref_meta <= 1'b0;
      ref_sync <= 1'b0;
      ref_last <= 1'b0;
      samp_meta <= 5'b0;
      samp_sync <= 5'b0;
      fast_meta <= 1'b0;
      fast_sync <= 1'b0;
      slow_meta <= 1'b0;
      slow_sync <= 1'b0;
    end else begin
      ref_meta <= ref_div16;
      ref_sync <= ref_meta;
      ref_last <= ref_sync;
      samp_meta <= samp;
      samp_sync <= samp_meta;
      fast_meta <= vd_fast;
      fast_sync <= fast_meta;
      slow_meta <= vd_slow;
      slow_sync <= slow_meta;
    end

  // divider edges and the reference timeout
  wire ref_edge = ref_sync ^ ref_last;
  logic signed [3:0] quiet;
  wire ref_quiet = !ref_edge && quiet >= QUIET_CYCLES - 1;

  // The synchroniser leaves reset at 0, so a divider that fell just before the release shows no edge until it
  // rises again, up to 80 ns later and 40 ns more through the synchroniser. The count therefore starts at -4.
  always_ff @(posedge hk_clk or negedge reset_n)
    if (!reset_n) quiet <= -4'sd4;
    else if (ref_edge) quiet <= 4'sd0;
    else if (quiet < QUIET_CYCLES) quiet <= quiet + 4'sd1;

  // loop conditions
  wire pattern_ok = samp_sync[3:0] == LOCKED_PATTERN;
  wire loop_good = pattern_ok && !fast_sync && !slow_sync;

  // band choice: the candidate nearest the middle of lo..hi that is not skipped
  function automatic logic [2:0] pick_band(input logic [2:0] lo, input logic [2:0] hi, input logic [3:0] skip);
    int middle, candidate;
    logic found;
    logic [1:0] choice;
    middle = (int'(lo) + int'(hi)) / 2;
    found = 1'b0;
    choice = 2'd0;
    for (int i = 0; i < 5; i++) begin
      candidate = (i % 2 == 1) ? middle + (i + 1) / 2 : middle - i / 2;
      if (!found && candidate >= int'(lo) && candidate <= int'(hi) && !skip[candidate[1:0]]) begin
        found = 1'b1;
        choice = candidate[1:0];
      end
    end
    return {found, choice};
  endfunction

  // sequencer state
  state_t     state, state_next;
  logic [11:0] count, count_next;
  logic [2:0] fast_run, slow_run;
  logic [4:0] good_run, bad_run;
  logic [2:0] lo, hi, lo_next, hi_next;
  logic [3:0] skip, skip_next;
  logic       forced, forced_next;
  logic [1:0] band_next;
  logic       cal_fail_next;

  wire [2:0] fast_run_next = fast_sync ? fast_run + 3'd1 : 3'd0;
  wire [2:0] slow_run_next = slow_sync ? slow_run + 3'd1 : 3'd0;
  wire [4:0] good_run_next = loop_good ? good_run + 5'd1 : 5'd0;
  wire [4:0] bad_run_next = loop_good ? 5'd0 : bad_run + 5'd1;
  wire       found;
  wire [1:0] choice;
  assign {found, choice} = pick_band(lo, hi, forced ? 4'b0000 : skip);

  always_comb begin
    state_next = state;
    count_next = count;
    lo_next = lo;
    hi_next = hi;
    skip_next = skip;
    forced_next = forced;
    band_next = band;
    cal_fail_next = cal_fail;

    case (state)
      START: begin
        forced_next = band_force_en;
        lo_next = band_force_en ? {1'b0, band_force} : 3'd0;
        hi_next = band_force_en ? {1'b0, band_force} : 3'd3;
        state_next = NEXT;
      end

      NEXT:
        if (found) begin
          band_next = choice;
          state_next = PRESET;
        end else begin
          cal_fail_next = 1'b1;
          state_next = RETRY;
        end

      // The first edge counted may predate the preset by up to 40 ns, but the second comes eight reference
      // cycles after it and is seen at least 40 ns later, so preset always lasts 8T or more.
      PRESET:
        if (ref_edge) begin
          count_next = count + 12'd1;
          if (count == PRESET_EDGES - 1) state_next = TRIAL;
        end

      TRIAL: begin
        if (ref_edge) count_next = count + 12'd1;
        if (fast_run_next == REJECT_CYCLES) begin
          if (band == 2'd0) begin
            lo_next = 3'd1;
            hi_next = 3'd0;
          end else hi_next = {1'b0, band} - 3'd1;
          state_next = NEXT;
        end else if (slow_run_next == REJECT_CYCLES) begin
          lo_next = {1'b0, band} + 3'd1;
          state_next = NEXT;
        end else if (good_run_next == ACCEPT_CYCLES) begin
          cal_fail_next = 1'b0;
          state_next = LOCK;
        // A trial that runs out of time goes to a slower band. Every trial starts at the fast edge, so a loop
        // still travelling after 256 reference cycles is most likely in a band too fast for the reference.
        end else if (ref_edge && count == TRIAL_EDGES - 1) begin
          lo_next = {1'b0, band} + 3'd1;
          state_next = NEXT;
        end
      end

      LOCK:
        if (bad_run_next == FALSE_LOCK_CYCLES) begin
          if (!forced) skip_next = skip | (4'b0001 << band);
          state_next = DRAIN;
        end

      DRAIN: begin
        count_next = count + 12'd1;
        if (count == DRAIN_CYCLES - 1) state_next = START;
      end

      RETRY: begin
        count_next = count + 12'd1;
        if (count == RETRY_CYCLES - 1) begin
          skip_next = 4'b0000;
          state_next = START;
        end
      end

      LOST:
        if (ref_quiet) count_next = 12'd0;
        else begin
          count_next = count + 12'd1;
          if (count == RETURN_CYCLES - 1) begin
            skip_next = 4'b0000;
            state_next = START;
          end
        end

      default: state_next = START;
    endcase

    if (ref_quiet && state != LOST) state_next = LOST;
    if (state_next != state) count_next = 12'd0;
  end

  // Preset and pfd_en never overlap: each rises only a cycle after the other has fallen.
  wire wants_preset = state_next == START || state_next == NEXT || state_next == PRESET ||
                      state_next == RETRY || state_next == LOST;
  wire wants_pfd = state_next == TRIAL || state_next == LOCK || state_next == DRAIN;
  wire moving = state_next != state;

  // sequencer, held while stop_n is low and reset with the codes
  always_ff @(posedge hk_clk or negedge reset_n)
    if (!reset_n) begin
      state <= START;
      count <= 12'd0;
      fast_run <= 3'd0;
      slow_run <= 3'd0;
      good_run <= 5'd0;
      bad_run <= 5'd0;
      lo <= 3'd0;
      hi <= 3'd3;
      skip <= 4'b0000;
      forced <= 1'b0;
      band <= 2'd1;
      preset <= 1'b1;
    end else if (stop_n) begin
      state <= state_next;
      count <= count_next;
      fast_run <= moving ? 3'd0 : fast_run_next;
      slow_run <= moving ? 3'd0 : slow_run_next;
      good_run <= moving ? 5'd0 : good_run_next;
      bad_run <= moving ? 5'd0 : bad_run_next;
      lo <= lo_next;
      hi <= hi_next;
      skip <= skip_next;
      forced <= forced_next;
      band <= band_next;
      preset <= wants_preset && !pfd_en;
    end

  // gates, pfd_en and flags, reset at once
  always_ff @(posedge hk_clk or negedge stop_n)
    if (!stop_n) begin
      pfd_en <= 1'b0;
      gate <= 8'b0;
      lock <= 1'b0;
      lor <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      pfd_en <= wants_pfd && !preset;
      gate <= state_next == LOCK ? out_en : 8'b0;
      lock <= state_next == LOCK;
      lor <= state_next == LOST;
      cal_fail <= cal_fail_next;
    end

  // code registers
  logic [4:0] target[8];
  logic [4:0] code[8];
  logic [4:0] code_next[8];
  logic [4:0] code_gray[8];
  logic [3:0] step_count;

  // Codes k and k+4 step eight cycles apart, so each output pulse sees at most one of its two codes move
  // and the clamp holds between the two latch edges as well.
  always_comb
    for (int k = 0; k < 8; k++) begin
      logic [4:0] moved, partner, distance;
      logic due;
      due = step_count == (k < 4 ? 4'd0 : 4'd8);
      moved = code[k] < target[k] ? code[k] + 5'd1 : code[k] > target[k] ? code[k] - 5'd1 : code[k];
      partner = code[(k + 4) % 8];
      distance = moved > partner ? moved - partner : partner - moved;
      code_next[k] = due && distance <= CLAMP ? moved : code[k];
    end

  always_ff @(posedge hk_clk or negedge reset_n)
    if (!reset_n) begin
      step_count <= 4'd0;
      for (int k = 0; k < 8; k++) begin
        target[k] <= CODE_RESET;
        code[k] <= CODE_RESET;
        code_gray[k] <= CODE_RESET ^ (CODE_RESET >> 1);
      end
    end else if (stop_n) begin
      step_count <= step_count == STEP_CYCLES - 1 ? 4'd0 : step_count + 4'd1;
      for (int k = 0; k < 8; k++) begin
        code[k] <= code_next[k];
        code_gray[k] <= code_next[k] ^ (code_next[k] >> 1);
      end
      if (skew_we) target[skew_phase] <= skew_code;
    end

  assign code1 = code_gray[0];
  assign code2 = code_gray[1];
  assign code3 = code_gray[2];
  assign code4 = code_gray[3];
  assign code5 = code_gray[4];
  assign code6 = code_gray[5];
  assign code7 = code_gray[6];
  assign code8 = code_gray[7];

endmodule

`default_nettype wire
