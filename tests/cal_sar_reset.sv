`timescale 1ns / 1ps

module cal_sar_reset;

  localparam int SequencerFlops = 34;

  logic clk, en, lo_sense, decision;
  logic [5:0] trim;
  logic strobe, busy, done;

  logic checking = 1'b0;
  logic [8:0] unknown_seen = '0;
  logic [SequencerFlops-1:0] held, toggled = '0;
  logic gated_clk_rose = 1'b0;
  int unknown_outputs;

  cal_sar dut (
      .clk     (clk),
      .en      (en),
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

  // every input unknown until en has been low
  initial begin
    {clk, en, lo_sense, decision} = 4'bxxxx;
    #100 en = 1'b0;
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

  initial begin
    #1300 en = 1'b1;

    fork
      @(posedge done);
      #100us;
    join_any
    disable fork;

    if (done !== 1'b1) begin
      $display("reset test: done did not rise within 100 us of en");
      $finish;
    end

    // no sequencer flop and no gated clock edge once done has risen
    #1 held = sequencer;
    fork
      forever @(sequencer) toggled |= sequencer ^ held;
      forever @(posedge dut.gated_clk) gated_clk_rose = 1'b1;
      #20us;
    join_any
    disable fork;

    unknown_outputs = $countones(unknown_seen) + $countones(toggled) + gated_clk_rose;
    if (unknown_seen != 0) $display("reset test: unknown outputs %b (trim, strobe, busy, done)", unknown_seen);
    if (toggled != 0) $display("reset test: flops toggled after done %b (run_meta, run, lo watchdog, state)", toggled);
    if (gated_clk_rose) $display("reset test: gated clock ran after done");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
