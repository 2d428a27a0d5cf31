module cal_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       pd,
    input  logic       lo_sense,
    input  logic       decision,
    output logic [5:0] trim,
    output logic       strobe,
    output logic       busy,
    output logic       done
);

  localparam logic [5:0] MidCode = 6'b100000;
  // with the two release clocks, the wait lasts 32 clocks (6 us) from en
  localparam logic [4:0] WaitLast = 5'd29;
  localparam logic [4:0] StepLast = 5'd31;
  localparam logic [2:0] LoRises = 3'd4;
  // 22 clocks (4.1 us) without an lo edge
  localparam logic [4:0] LoTimeout = 5'd22;
  localparam logic [4:0] Majority = 5'd8;

  // First count of each bit: it settles from there to 15 and strobes from 16
  // to 31. Half an LSB after a trial step of 2^k LSB needs (k + 1) ln 2 + 0.7
  // time constants of the IF nodes, 0.69 us at ss.
  function automatic logic [4:0] settle_start(input logic [2:0] bit_index);
    case (bit_index)
      3'd5: settle_start = 5'd12;  // 4 clocks: the code has held 100000 since en
      3'd4: settle_start = 5'd0;  // 16 clocks, 3.0 us for a 16 LSB step (2.87 us)
      3'd3: settle_start = 5'd3;  // 13 clocks, 2.44 us for 8 LSB (2.40 us)
      3'd2: settle_start = 5'd5;  // 11 clocks, 2.06 us for 4 LSB (1.92 us)
      3'd1: settle_start = 5'd8;  // 8 clocks, 1.50 us for 2 LSB (1.44 us)
      default: settle_start = 5'd10;  // 6 clocks, 1.13 us for 1 LSB (0.96 us)
    endcase
  endfunction

  logic       clk_run, gated_clk;
  logic       wake_n, run_meta, run;

  logic       lo_meta, lo_sync, lo_prev;
  logic [4:0] lo_timer;
  logic       lo_edge, lo_rise, lo_lost;

  typedef struct packed {
    logic       searching;
    logic       done;
    logic [4:0] step;
    logic [2:0] lo_rises;
    logic [2:0] bit_index;
    logic [5:0] code;
    logic [4:0] votes;
  } state_t;

  // waiting, with the top bit on trial
  localparam state_t Idle = {
      1'b0,  // searching
      1'b0,  // done
      5'd0,  // step
      3'd0,  // lo_rises
      3'd5,  // bit_index
      MidCode,  // code
      5'd0  // votes
  };

  state_t     state;

  logic       window;
  logic [5:0] trial_bit, kept_code;
  logic [4:0] votes_total, zeros_total;
  logic       certain;

  // sequencer clock
  // pd stops the clock at the pin, ahead of the clock gate and its buffers.
  // once done, the code holds whether the lo runs or not, so no flop is clocked
  clock_stop stop (
      .clk    (clk),
      .pd     (pd),
      .clk_run(clk_run)
  );

  clock_gate gate (
      .clk      (clk_run),
      .enable   (!done),
      .gated_clk(gated_clk)
  );

  // reset release
  // a power-down during the wait or the search starts it again once pd falls,
  // while a power-down after done keeps the code. done changes only on a clock
  // edge, and the clock is stopped while pd is high, so the reset cannot glitch.
  assign wake_n = en & ~(pd & ~state.done);

  always_ff @(negedge gated_clk or negedge wake_n)
    if (!wake_n) {run, run_meta} <= 2'b00;
    else {run, run_meta} <= {run_meta, 1'b1};

  // lo watchdog
  // on the gated clock, so it stops with the sequencer at done. the
  // synchroniser resets high so that an lo that is already high at release
  // gives no false rising edge.
  always_ff @(negedge gated_clk or negedge run)
    if (!run) begin
      {lo_prev, lo_sync, lo_meta} <= 3'b111;
      lo_timer <= '0;
    end else begin
      {lo_prev, lo_sync, lo_meta} <= {lo_sync, lo_meta, lo_sense};
      if (lo_edge) lo_timer <= '0;
      else if (!lo_lost) lo_timer <= lo_timer + 5'd1;
    end

  assign lo_edge = lo_sync ^ lo_prev;
  assign lo_rise = lo_sync & ~lo_prev;
  assign lo_lost = lo_timer == LoTimeout;

  // vote evaluation
  assign trial_bit = 6'b000001 << state.bit_index;
  assign votes_total = state.votes + {4'b0000, decision};
  assign kept_code = votes_total > Majority ? state.code : state.code & ~trial_bit;
  // decisions of 0 in this bit's window so far: step 16 + i has read i + 1 decisions
  assign zeros_total = {1'b0, state.step[3:0]} + 5'd1 - votes_total;
  // once 9 of the 16 agree, the rest cannot change the bit, and no tie is left
  assign certain = votes_total > Majority || zeros_total > Majority;

  // search sequencer
  always_ff @(negedge gated_clk or negedge run)
    if (!run) begin
      state <= Idle;
    end else if (state.searching) begin
      if (lo_lost) begin
        // the offset is trimmed only with the lo running, so a lost lo starts again
        state <= Idle;
      end else begin
        state.step <= state.step + 5'd1;
        if (state.step == StepLast || (state.step[4] && certain)) begin
          // the bit ends at its 16th decision, or as soon as its majority is certain
          state.votes <= '0;
          if (votes_total == Majority) begin
            state.searching <= 1'b0;
            state.done <= 1'b1;
          end else if (state.bit_index == 3'd0) begin
            state.searching <= 1'b0;
            state.done <= 1'b1;
            state.code <= kept_code;
          end else begin
            state.bit_index <= state.bit_index - 3'd1;
            state.code <= kept_code | (trial_bit >> 1);
            state.step <= settle_start(state.bit_index - 3'd1);
          end
        end else if (state.step[4]) begin
          state.votes <= votes_total;
        end
      end
    end else if (!state.done) begin
      // the wait counts clocks and lo periods side by side, so an lo that
      // starts late does not restart the count of clocks
      if (lo_rise) begin
        if (state.lo_rises != LoRises) state.lo_rises <= state.lo_rises + 3'd1;
      end else if (lo_lost) begin
        state.lo_rises <= '0;
      end
      if (state.step != WaitLast) begin
        state.step <= state.step + 5'd1;
      end else if (state.lo_rises == LoRises) begin
        state.searching <= 1'b1;
        state.step <= settle_start(3'd5);
      end
    end

  // outputs
  // searching and step change on the falling edge only, so the and with the
  // high phase of the gated clock cannot glitch
  assign window = state.searching & state.step[4];
  assign strobe = gated_clk & window;
  assign done = state.done;
  assign busy = en & ~done & ~pd;
  assign trim = state.code;

endmodule
