`timescale 1ns / 1ps

module cal_sar_reset;

  localparam int SequencerFlops = 34;
  localparam int PowerDowns = 3;

  // run synchroniser low, lo watchdog at its reset, sequencer waiting at code 100000
  localparam logic [SequencerFlops-1:0] ResetState = {
    2'b00, 3'b111, 5'd0, 1'b0, 1'b0, 5'd0, 3'd0, 3'd5, 6'b100000, 5'd0
  };

  logic clk, en, pd, lo_sense, decision;
  logic [5:0] trim;
  logic strobe, busy, done;

  logic checking = 1'b0;
  logic [8:0] unknown_seen = '0;
  logic [SequencerFlops-1:0] held, toggled = '0, off_reset = '0;
  logic gated_clk_rose = 1'b0, missed_search = 1'b0;
  logic after_done = 1'b0, in_search_power_down = 1'b0;
  int power_down = -1;
  logic in_power_down = 1'b0;
  int stopped_clock_edges[PowerDowns];
  string power_down_names[PowerDowns] = '{"with en low", "after done", "during the search"};
  int unknown_outputs;

  cal_sar dut (
      .clk     (clk),
      .en      (en),
      .pd      (pd),
      .lo_sense(lo_sense),
      .decision(decision),
      .trim    (trim),
      .strobe  (strobe),
      .busy    (busy),
      .done    (done)
  );

  // every flop of the logic, the lo watchdog's included
  wire [SequencerFlops-1:0] sequencer = {
    dut.run_meta, dut.run, dut.lo_meta, dut.lo_sync, dut.lo_prev, dut.lo_timer, dut.state
  };

  // every input unknown until en has been low and pd high
  initial begin
    {clk, en, pd, lo_sense, decision} = 5'bxxxxx;
    #100 {en, pd} = 2'b01;
    #1 checking = 1'b1;
    #100;
    fork
      forever begin
        clk = 1'b0;
        #93.75 clk = 1'b1;
        #93.75;
      end
      forever begin
        lo_sense = 1'b1;
        #500 lo_sense = 1'b0;
        #500;
      end
    join_none
  end

  // a decision that changes while the clock is high, as the latch's does
  integer seed = 7;

  initial begin
    @(posedge clk) decision = 1'b0;
    forever @(posedge clk) decision = $random(seed) & 1;
  end

  wire [8:0] outputs = {trim, strobe, busy, done};

  always @(outputs, clk)
    if (checking)
      for (int bit_index = 0; bit_index < 9; bit_index++)
        if ($isunknown(outputs[bit_index])) unknown_seen[bit_index] = 1'b1;

  // watch windows
  always @(sequencer) begin
    if (after_done) toggled |= sequencer ^ held;
    if (in_search_power_down) off_reset |= sequencer ^ ResetState;
  end

  always @(posedge dut.gated_clk) if (after_done) gated_clk_rose = 1'b1;

  // The clock stop's output and the gated clock are watched from 1 ns after pd
  // rises, because the stop gate's own output falls when pd rises during a high clock.
  always @(dut.clk_run, dut.gated_clk) if (in_power_down) stopped_clock_edges[power_down]++;

  task automatic watch_power_down(input realtime length);
    power_down++;
    #1 in_power_down = 1'b1;
    #(length - 1) in_power_down = 1'b0;
  endtask

  task automatic wait_done(input string start);
    fork
      @(posedge done);
      #100us;
    join_any
    disable fork;
    if (done !== 1'b1) begin
      $display("reset test: done did not rise within 100 us of %s", start);
      $finish;
    end
  endtask

  initial begin
    // power-down with en low and the clock running
    #100 watch_power_down(1000);
    pd = 1'b0;
    #200 en = 1'b1;
    wait_done("en");

    // no sequencer flop and no gated clock edge once done has risen, through a power-down
    #1 held = sequencer;
    after_done = 1'b1;
    #5us pd = 1'b1;
    watch_power_down(5us);
    pd = 1'b0;
    #10us after_done = 1'b0;

    // power-down during the search, which starts again from its wait after pd falls
    en = 1'b0;
    #1us en = 1'b1;
    #12us missed_search = !dut.state.searching;
    pd = 1'b1;
    fork
      watch_power_down(5us);
      begin
        #1 in_search_power_down = 1'b1;
        off_reset = sequencer ^ ResetState;
        #(5us - 1) in_search_power_down = 1'b0;
      end
    join
    pd = 1'b0;
    wait_done("pd falling");

    unknown_outputs = $countones(unknown_seen) + $countones(toggled) + gated_clk_rose + $countones(off_reset)
        + missed_search;
    foreach (stopped_clock_edges[index]) unknown_outputs += stopped_clock_edges[index] != 0;
    if (unknown_seen != 0) $display("reset test: unknown outputs %b (trim, strobe, busy, done)", unknown_seen);
    if (toggled != 0)
      $display("reset test: flops toggled after done %b (run_meta, run, lo watchdog, state)", toggled);
    if (gated_clk_rose) $display("reset test: gated clock ran after done");
    if (missed_search) $display("reset test: the power-down started outside the search");
    if (off_reset != 0)
      $display("reset test: flops left their reset state in a power-down during the search %b", off_reset);
    foreach (stopped_clock_edges[index])
      if (stopped_clock_edges[index] != 0)
        $display("reset test: %0d clock edges behind the stop gate in the power-down %s",
                 stopped_clock_edges[index], power_down_names[index]);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
