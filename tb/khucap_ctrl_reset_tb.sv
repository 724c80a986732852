// ------------------------------------------------------------------------------
// khucap_ctrl_reset_tb.sv    unknown outputs of the sequencer after reset
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module khucap_ctrl_reset_tb;

  // ----------------------------------------------------------------------------
  // Clock period
  // ----------------------------------------------------------------------------

  real period;

  initial begin
    string text;
    string rest;
    if (!$value$plusargs("period_ns=%s", text)) begin
      $display("error: plusarg +period_ns missing");
      $fatal(1);
    end
    if ($sscanf(text, "%f %s", period, rest) != 1 || period <= 0.0) begin
      $display("error: plusarg +period_ns=%s is not a positive number", text);
      $fatal(1);
    end
  end

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  logic       clk    = 1'b0;
  logic       strobe = 1'b0;
  logic       rst_n  = 1'bx;
  logic       st_start = 1'bx;
  logic       pd     = 1'bx;
  logic       known = 1'b0;
  logic       cmp_hi, cmp_lo;
  logic       st_en, st_up, st_dn, st_done, st_pass;
  logic [5:0] st_result;

  khucap_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .st_start  (st_start),
    .cmp_hi    (cmp_hi),
    .cmp_lo    (cmp_lo),
    .pd        (pd),
    .st_en     (st_en),
    .st_up     (st_up),
    .st_dn     (st_dn),
    .st_done   (st_done),
    .st_pass   (st_pass),
    .st_result (st_result)
  );

  // Comparators decide the right code of each step at the strobe and hold it
  // to the next one. They are unknown in reset and whenever st_en is low,
  // where the sequencer must not use them. A wrong verdict is the logic
  // bench's to find, so only the completion of each sequence is required here.
  always @(posedge strobe, st_en, known) begin
    if (!known || st_en !== 1'b1)
      {cmp_hi, cmp_lo} = 2'bxx;
    else if (strobe)
      {cmp_hi, cmp_lo} = {st_up && !st_dn, st_up};
  end

  // ----------------------------------------------------------------------------
  // Clock and strobe
  // ----------------------------------------------------------------------------

  // clk rises 0.05 T into each conversion, and the strobe runs from 0.85 T to
  // 0.90 T after it. Cycle k starts at the k-th rising edge of clk.
  int      cycle       = 0;
  realtime cycle_start = 0.0;

  initial begin
    wait (period > 0.0);
    #(0.05*period);
    forever begin
      cycle_start = $realtime;
      cycle       = cycle + 1;
      clk         = 1'b1;
      #(0.50*period) clk    = 1'b0;
      #(0.35*period) strobe = 1'b1;
      #(0.05*period) strobe = 1'b0;
      #(0.10*period);
    end
  end

  // wait for a fraction of cycle k, counted from its clk rise
  task automatic at(input int k, input real fraction);
    if (cycle > k) begin
      $display("error: waiting for cycle %0d in cycle %0d", k, cycle);
      $fatal(1);
    end
    wait (cycle == k);
    if ($realtime > cycle_start + fraction*period) begin
      $display("error: waiting for %g of cycle %0d, which has passed", fraction, k);
      $fatal(1);
    end
    #(cycle_start + fraction*period - $realtime);
  endtask

  // ----------------------------------------------------------------------------
  // Unknown output bits, from 1 ns after rst_n first falls
  // ----------------------------------------------------------------------------

  logic        checking = 1'b0;
  logic [10:0] unknown  = 11'b0;
  int          samples  = 0;

  function automatic logic [10:0] outputs();
    return {st_en, st_up, st_dn, st_done, st_pass, st_result};
  endfunction

  task automatic sample();
    logic [10:0] value;
    value = outputs();
    for (int bit_index = 0; bit_index < 11; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
    samples++;
  endtask

  always @(st_en, st_up, st_dn, st_done, st_pass, st_result)
    if (checking) sample();

  initial begin
    wait (checking);
    forever begin
      sample();
      #(0.125*period);
    end
  end

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  int dones = 0;
  always @(posedge st_done) dones++;

  // pd is unknown with the other inputs while rst_n is low, and driven low
  // when rst_n rises, as the SoC does once its own supply is up.
  task automatic reset_with_unknown_inputs(input int fall, input int cycles);
    at(fall, 0.7);
    rst_n    = 1'b0;
    known    = 1'b0;
    st_start = 1'bx;
    pd       = 1'bx;
    #1 checking = 1'b1;
    at(fall + cycles, 0.25);
    rst_n    = 1'b1;
    known    = 1'b1;
    st_start = 1'b0;
    pd       = 1'b0;
  endtask

  // pd over two edges from inside a transfer, the clock running
  task automatic power_down(input int rise);
    at(rise, 0.7);
    pd = 1'b1;
    at(rise + 2, 0.7);
    pd = 1'b0;
  endtask

  task automatic request(input int k);
    at(k, 0.5);
    st_start = 1'b1;
    at(k + 1, 0.5);
    st_start = 1'b0;
  endtask

  initial begin
    wait (period > 0.0);

    // power-up: rst_n low over four edges with st_start and comparators unknown
    reset_with_unknown_inputs(0, 4);
    request(6);
    at(12, 0.5);
    if (dones != 1) begin
      $display("error: first sequence not completed (done %0d times)", dones);
      $fatal(1);
    end

    // rst_n inside the 0 pF transfer, inputs unknown again
    request(14);
    reset_with_unknown_inputs(16, 3);
    request(22);
    at(28, 0.5);
    if (dones != 2) begin
      $display("error: sequence after the second reset not completed (done %0d times)", dones);
      $fatal(1);
    end

    // power-down inside the 0 pF transfer, then a fresh request
    request(30);
    power_down(32);
    request(36);
    at(42, 0.5);
    if (dones != 3) begin
      $display("error: sequence after power-down not completed (done %0d times)", dones);
      $fatal(1);
    end

    $display("unknown output bits %b over %0d samples (en up dn done pass result)", unknown, samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
