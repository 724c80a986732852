// ------------------------------------------------------------------------------
// khucap_ctrl_tb.sv          self-checking bench of the sequencer
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module khucap_ctrl_tb;

  localparam int CYCLES = 1024;

  // ----------------------------------------------------------------------------
  // Levels, window and clock period
  // ----------------------------------------------------------------------------

  real period, vout_down, vout_zero, vout_up, vthl, vthh;
  int  missing = 0;

  task automatic read_real(input string name, output real value);
    string text;
    string rest;
    value = 0.0;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      $display("error: plusarg +%s missing", name);
      missing++;
    end else if ($sscanf(text, "%f %s", value, rest) != 1) begin
      $display("error: plusarg +%s=%s is not a number", name, text);
      missing++;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Sequencer and front end
  // ----------------------------------------------------------------------------

  logic       clk    = 1'b0;
  logic       ph1e   = 1'b1;
  logic       strobe = 1'b0;
  logic       rst_n  = 1'b0;
  logic       st_start = 1'b0;
  logic       pd     = 1'b0;
  logic       cmp_hi, cmp_lo;
  logic       st_en, st_up, st_dn, st_done, st_pass;
  logic [5:0] st_result;

  real        model_vthl, model_vthh;
  logic [1:0] fault_step = 2'd0;
  logic [1:0] fault_code = 2'b00;
  int         spoiled;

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

  khucap_model frontend (
    .ph1e       (ph1e),
    .strobe     (strobe),
    .st_en      (st_en),
    .st_up      (st_up),
    .st_dn      (st_dn),
    .pd         (pd),
    .vout_down  (vout_down),
    .vout_zero  (vout_zero),
    .vout_up    (vout_up),
    .vthl       (model_vthl),
    .vthh       (model_vthh),
    .fault_step (fault_step),
    .fault_code (fault_code),
    .cmp_hi     (cmp_hi),
    .cmp_lo     (cmp_lo),
    .spoiled    (spoiled)
  );

  // ----------------------------------------------------------------------------
  // Clock, strobe and output trace
  // ----------------------------------------------------------------------------

  // Cycle k starts at the k-th rising edge of clk, 0.05 T into a conversion,
  // and trace[k] holds the outputs a quarter period later, inside the reset
  // phase. The edges below are counted from the clk rise. A stop holds every
  // clock low from the next clk rise, and a restart brings ph1e back first.
  localparam real TRACE       = 0.25;
  localparam real PH1E_FALL   = 0.425;
  localparam real CLK_FALL    = 0.50;
  localparam real STROBE_RISE = 0.85;
  localparam real STROBE_FALL = 0.90;
  localparam real PH1E_RISE   = 0.9525;

  int          cycle   = 0;
  realtime     cycle_start = 0.0;
  int          sampled = 0;
  logic [10:0] trace [0:CYCLES];
  logic        running = 1'b0;
  logic        clocks_on = 1'b1;

  function automatic logic [10:0] outputs();
    return {st_en, st_up, st_dn, st_done, st_pass, st_result};
  endfunction

  initial begin
    wait (running);
    forever begin
      if (cycle == CYCLES) begin
        $display("error: bench ran past %0d cycles", CYCLES);
        $fatal(1);
      end
      if (!clocks_on) begin
        ph1e = 1'b0;
        wait (clocks_on);
        ph1e = 1'b1;
        #((1.0 - PH1E_RISE)*period);
      end
      cycle_start = $realtime;
      cycle       = cycle + 1;
      clk         = 1'b1;
      #(TRACE*period) trace[cycle] = outputs();
      sampled = cycle;
      #((PH1E_FALL - TRACE)*period)         ph1e   = 1'b0;
      #((CLK_FALL - PH1E_FALL)*period)      clk    = 1'b0;
      #((STROBE_RISE - CLK_FALL)*period)    strobe = 1'b1;
      #((STROBE_FALL - STROBE_RISE)*period) strobe = 1'b0;
      #((PH1E_RISE - STROBE_FALL)*period)   ph1e   = 1'b1;
      #((1.0 - PH1E_RISE)*period);
    end
  end

  int sequences = 0;
  int dones     = 0;
  always @(posedge st_en)   sequences++;
  always @(posedge st_done) dones++;

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  int    failures = 0;
  string case_name;
  int    case_failures;

  localparam logic [5:0] GOOD = 6'b00_01_11;

  // outputs left by the last sequence, for the cycle before the next one
  logic       last_done   = 1'b0;
  logic       last_pass   = 1'b0;
  logic [5:0] last_result = 6'b0;

  task automatic fail(input string what);
    $display("FAIL %s: %s", case_name, what);
    failures++;
    case_failures++;
  endtask

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = 0;
  endtask

  task automatic end_case();
    if (case_failures == 0) $display("case %s: no failed check", case_name);
    else                    $display("case %s: %0d failed checks", case_name, case_failures);
  endtask

  // wait for a fraction of cycle k, counted from its clk rise
  task automatic at(input int k, input real fraction);
    if (cycle > k) begin
      $display("error: case %s waits for cycle %0d in cycle %0d", case_name, k, cycle);
      $fatal(1);
    end
    wait (cycle == k);
    if ($realtime > cycle_start + fraction*period) begin
      $display("error: case %s waits for %g of cycle %0d, which has passed", case_name, fraction, k);
      $fatal(1);
    end
    #(cycle_start + fraction*period - $realtime);
  endtask

  task automatic expect_cycle(input int k, input logic [10:0] want);
    wait (sampled >= k);
    if (trace[k] !== want)
      fail($sformatf("cycle %0d: en up dn done pass result %b %b %b %b %b %b, expected %b %b %b %b %b %b",
                     k, trace[k][10], trace[k][9], trace[k][8], trace[k][7], trace[k][6], trace[k][5:0],
                     want[10], want[9], want[8], want[7], want[6], want[5:0]));
  endtask

  task automatic expect_reset_now();
    if ({outputs(), cmp_hi, cmp_lo} !== 13'b0)
      fail($sformatf("outputs %b and comparators %b%b 1 ns after rst_n fell, expected all 0",
                     outputs(), cmp_hi, cmp_lo));
  endtask

  // outputs in cycle a + offset of a sequence accepted at edge a
  function automatic logic [10:0] step_outputs(input int offset, input logic [5:0] result,
                                               input logic pass);
    case (offset)
      0:       return {3'b101, 2'b00, 6'b0};
      1:       return {3'b111, 2'b00, result[5:4], 4'b0};
      2:       return {3'b110, 2'b00, result[5:2], 2'b0};
      default: return {3'b000, 1'b1, pass, result};
    endcase
  endfunction

  // the idle cycle before edge a, the three steps, done, then hold cycles
  task automatic expect_sequence(input int a, input logic [5:0] result, input logic pass,
                                 input int hold);
    expect_cycle(a - 1, {3'b000, last_done, last_pass, last_result});
    for (int offset = 0; offset <= 3 + hold; offset++)
      expect_cycle(a + offset, step_outputs(offset, result, pass));
    last_done   = 1'b1;
    last_pass   = pass;
    last_result = result;
  endtask

  task automatic expect_count(input string what, input int got, input int want);
    if (got != want) fail($sformatf("%s %0d, expected %0d", what, got, want));
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  // Every request is raised at mid-period, as the tester does, so it is
  // accepted at the next rising edge.
  task automatic single_sequence(input string name, input logic [1:0] step, input logic [1:0] code,
                                 input logic swap, input logic [5:0] result, input logic pass);
    int a;
    int sequences_before;
    int spoiled_before;
    begin_case(name);
    sequences_before = sequences;
    spoiled_before   = spoiled;
    fault_step = step;
    fault_code = code;
    model_vthl = swap ? vthh : vthl;
    model_vthh = swap ? vthl : vthh;

    a = cycle + 2;
    at(a - 1, 0.5);
    st_start = 1'b1;
    at(a, 0.5);
    st_start = 1'b0;
    expect_sequence(a, result, pass, 2);

    fault_step = 2'd0;
    model_vthl = vthl;
    model_vthh = vthh;
    expect_count("sequences", sequences - sequences_before, 1);
    expect_count("spoiled conversions", spoiled - spoiled_before, 0);
    end_case();
  endtask

  // st_start held high over the sequence and five more edges, then a new request
  task automatic start_held();
    int a;
    int sequences_before;
    begin_case("start_held_high");
    sequences_before = sequences;
    a = cycle + 2;
    at(a - 1, 0.5);
    st_start = 1'b1;
    at(a + 8, 0.5);
    st_start = 1'b0;
    expect_sequence(a, GOOD, 1'b1, 5);
    expect_count("sequences while held", sequences - sequences_before, 1);

    a = a + 10;
    at(a - 1, 0.5);
    st_start = 1'b1;
    at(a, 0.5);
    st_start = 1'b0;
    expect_sequence(a, GOOD, 1'b1, 2);
    expect_count("sequences", sequences - sequences_before, 2);
    end_case();
  endtask

  // st_start raised again during the 0 pF step, or during the +1 pF step and
  // held past done
  task automatic start_again(input string name, input int offset, input int width);
    int a;
    int sequences_before;
    begin_case(name);
    sequences_before = sequences;
    a = cycle + 2;
    at(a - 1, 0.5);
    st_start = 1'b1;
    at(a, 0.5);
    st_start = 1'b0;
    at(a + offset, 0.5);
    st_start = 1'b1;
    at(a + offset + width, 0.5);
    st_start = 1'b0;
    expect_sequence(a, GOOD, 1'b1, offset + width - 1);
    expect_count("sequences", sequences - sequences_before, 1);
    end_case();
  endtask

  // a good sequence requested and checked up to the given step, whose clk
  // rise is returned
  task automatic run_to_step(input int step, output int step_edge);
    int a;
    a = cycle + 2;
    at(a - 1, 0.5);
    st_start = 1'b1;
    at(a, 0.5);
    st_start = 1'b0;
    expect_cycle(a - 1, {3'b000, last_done, last_pass, last_result});
    for (int offset = 0; offset < step; offset++)
      expect_cycle(a + offset, step_outputs(offset, GOOD, 1'b1));
    step_edge = a + step - 1;
  endtask

  // rst_n low from 0.7 T after the clk rise of a step (or of an idle period),
  // inside its transfer, over one rising edge, then a fresh request as early
  // as allowed
  task automatic reset_in_transfer(input string name, input int step);
    int a;
    int fall;
    int release_edge;
    int sequences_before;
    int spoiled_before;
    begin_case(name);
    sequences_before = sequences;
    spoiled_before   = spoiled;

    if (step > 0) begin
      run_to_step(step, fall);
    end else begin
      fall = cycle + 1;
    end

    at(fall, 0.7);
    rst_n = 1'b0;
    #1 expect_reset_now();
    at(fall + 1, 0.7);
    rst_n = 1'b1;
    last_done   = 1'b0;
    last_pass   = 1'b0;
    last_result = 6'b0;

    // The sequencer leaves reset at the second rising edge after rst_n rises,
    // and takes a request from the third.
    release_edge = fall + 2;
    for (int k = fall + 1; k <= release_edge + 1; k++)
      expect_cycle(k, 11'b0);
    a = release_edge + 2;
    at(a - 1, 0.5);
    st_start = 1'b1;
    at(a, 0.5);
    st_start = 1'b0;
    expect_sequence(a, GOOD, 1'b1, 2);

    expect_count("sequences", sequences - sequences_before, step > 0 ? 2 : 1);
    expect_count("spoiled conversions", spoiled - spoiled_before, step > 0 ? 1 : 0);
    end_case();
  endtask

  // pd raised 0.7 T after the clk rise of a step (or of an idle period),
  // inside its transfer. With the clock running it is held over PD_EDGES
  // rising edges. With the clock stopped, every clock stops before the next
  // edge and restarts as pd falls, STOP_SAMPLES quarter periods later. In
  // idle, st_start rises in power-down and is held past its release.
  localparam int PD_EDGES     = 4;
  localparam int STOP_SAMPLES = 16;

  task automatic expect_now(input string when, input logic [10:0] want);
    if ({outputs(), cmp_hi, cmp_lo} !== {want, 2'b00})
      fail($sformatf("%s: outputs %b and comparators %b%b, expected %b and 00",
                     when, outputs(), cmp_hi, cmp_lo, want));
  endtask

  task automatic power_down(input string name, input int step, input logic stop);
    int          a;
    int          rise;
    int          free;
    logic [10:0] partial;
    logic [10:0] held;
    logic [10:0] after;
    int          sequences_before;
    int          spoiled_before;
    int          dones_before;
    begin_case(name);
    sequences_before = sequences;
    spoiled_before   = spoiled;
    dones_before     = dones;

    if (step > 0) begin
      run_to_step(step, rise);
      partial     = step_outputs(step - 1, GOOD, 1'b1);
      held        = {5'b00000, partial[5:0]};
      after       = 11'b0;
      last_done   = 1'b0;
      last_pass   = 1'b0;
      last_result = 6'b0;
    end else begin
      rise  = cycle + 1;
      held  = {3'b000, last_done, last_pass, last_result};
      after = held;
    end

    at(rise, 0.7);
    pd = 1'b1;
    #1 expect_now("1 ns after pd rose", held);

    if (stop) begin
      at(rise, 0.8);
      clocks_on = 1'b0;
    end
    if (step == 0) begin
      at(rise, 0.9);
      st_start = 1'b1;
    end

    if (stop) begin
      for (int k = 0; k < STOP_SAMPLES; k++) begin
        #(0.25*period) expect_now($sformatf("%0d quarter periods into the stop", k + 1), held);
      end
      pd        = 1'b0;
      clocks_on = 1'b1;
      free      = rise + 3;
    end else begin
      at(rise + PD_EDGES, 0.7);
      pd   = 1'b0;
      free = rise + PD_EDGES + 3;
    end

    // The sequencer leaves power-down at the second rising edge after pd
    // falls, and takes a request from the third.
    if (step == 0) begin
      at(free + 1, 0.5);
      st_start = 1'b0;
      a = free + 3;
    end else begin
      a = free;
    end
    at(a - 1, 0.5);
    st_start = 1'b1;
    at(a, 0.5);
    st_start = 1'b0;
    for (int k = rise + 1; k < a - 1; k++)
      expect_cycle(k, after);
    expect_sequence(a, GOOD, 1'b1, 2);

    expect_count("sequences", sequences - sequences_before, step > 0 ? 2 : 1);
    expect_count("spoiled conversions", spoiled - spoiled_before, step > 0 ? 1 : 0);
    expect_count("st_done rises", dones - dones_before, 1);
    end_case();
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    read_real("period_ns",   period);
    read_real("vout_down_v", vout_down);
    read_real("vout_zero_v", vout_zero);
    read_real("vout_up_v",   vout_up);
    read_real("vthl_v",      vthl);
    read_real("vthh_v",      vthh);
    if (missing > 0) $fatal(1);
    if (period <= 0.0) begin
      $display("error: period_ns %g is not positive", period);
      $fatal(1);
    end
    model_vthl = vthl;
    model_vthh = vthh;
    running    = 1'b1;

    // power-up: rst_n released in the first period, request in the third
    begin_case("power_up");
    at(1, 0.25);
    rst_n = 1'b1;
    for (int k = 1; k <= 3; k++) expect_cycle(k, 11'b0);
    end_case();
    single_sequence("pass", 2'd0, 2'b00, 1'b0, GOOD, 1'b1);

    // each step reading every wrong code
    single_sequence("down_reads_11", 2'd1, 2'b11, 1'b0, 6'b11_01_11, 1'b0);
    single_sequence("down_reads_01", 2'd1, 2'b01, 1'b0, 6'b01_01_11, 1'b0);
    single_sequence("down_reads_10", 2'd1, 2'b10, 1'b0, 6'b10_01_11, 1'b0);
    single_sequence("zero_reads_00", 2'd2, 2'b00, 1'b0, 6'b00_00_11, 1'b0);
    single_sequence("zero_reads_11", 2'd2, 2'b11, 1'b0, 6'b00_11_11, 1'b0);
    single_sequence("zero_reads_10", 2'd2, 2'b10, 1'b0, 6'b00_10_11, 1'b0);
    single_sequence("up_reads_00",   2'd3, 2'b00, 1'b0, 6'b00_01_00, 1'b0);
    single_sequence("up_reads_01",   2'd3, 2'b01, 1'b0, 6'b00_01_01, 1'b0);
    single_sequence("up_reads_10",   2'd3, 2'b10, 1'b0, 6'b00_01_10, 1'b0);
    single_sequence("window_swapped", 2'd0, 2'b00, 1'b1, 6'b00_10_11, 1'b0);
    single_sequence("pass_again", 2'd0, 2'b00, 1'b0, GOOD, 1'b1);

    // start requests
    start_held();
    start_again("start_again_in_zero_step", 1, 1);
    start_again("start_again_over_done", 2, 3);

    // rst_n inside a transfer
    reset_in_transfer("reset_in_down_transfer", 1);
    reset_in_transfer("reset_in_zero_transfer", 2);
    reset_in_transfer("reset_in_up_transfer",   3);
    reset_in_transfer("reset_in_normal_transfer", 0);

    // pd in idle and inside each step, clock running or stopped
    power_down("pd_in_idle",                    0, 1'b0);
    power_down("pd_in_idle_clock_stopped",      0, 1'b1);
    power_down("pd_in_down_step",               1, 1'b0);
    power_down("pd_in_down_step_clock_stopped", 1, 1'b1);
    power_down("pd_in_zero_step",               2, 1'b0);
    power_down("pd_in_zero_step_clock_stopped", 2, 1'b1);
    power_down("pd_in_up_step",                 3, 1'b0);
    power_down("pd_in_up_step_clock_stopped",   3, 1'b1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
