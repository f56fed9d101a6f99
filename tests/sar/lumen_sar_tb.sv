// ----------------------------------------------------------------------
// lumen_sar_tb.sv  Self-checking testbench for the SAR logic
// ----------------------------------------------------------------------
// Define GATE_LEVEL when the design is the mapped netlist, which names the
// phase flop's output rst_b instead of integrate.

`timescale 1ns / 1ps

module lumen_sar_tb;

  // ---- Timing ---------------------------------------------------------
  localparam time PERIOD      = 500_000;   // 2 kHz
  localparam time SETTLE      = 1_000;     // outputs settle this long after an edge
  localparam time CLAMP       = 2_000;     // comparator clamps this long after rst rises
  localparam time CHECK       = 450_000;   // level checks, after the rising edge
  localparam int  CYCLES      = 12;
  localparam int  FIRST_R5    = 2;         // rising edge that opens the first R5
  localparam int  FIRST_VALID = 14;        // rising edge that opens the first valid cycle

  // ---- Design under test ----------------------------------------------
  logic       clk = 1'b0;
  logic       en;
  logic       cmp = 1'b0;
  wire        rst, rst_b, selh, selh_b, valid;
  wire  [5:0] sel, sel_b, code;

  lumen_sar dut (
    .clk    (clk),
    .en     (en),
    .cmp    (cmp),
    .rst    (rst),
    .rst_b  (rst_b),
    .selh   (selh),
    .sel0   (sel[0]),   .sel1   (sel[1]),   .sel2   (sel[2]),
    .sel3   (sel[3]),   .sel4   (sel[4]),   .sel5   (sel[5]),
    .selh_b (selh_b),
    .sel_b0 (sel_b[0]), .sel_b1 (sel_b[1]), .sel_b2 (sel_b[2]),
    .sel_b3 (sel_b[3]), .sel_b4 (sel_b[4]), .sel_b5 (sel_b[5]),
    .code0  (code[0]),  .code1  (code[1]),  .code2  (code[2]),
    .code3  (code[3]),  .code4  (code[4]),  .code5  (code[5]),
    .valid  (valid)
  );

  wire [18:0] selects = {rst, rst_b, selh, selh_b, sel, sel_b};
  wire [25:0] outputs = {selects, code, valid};

  always #(PERIOD / 2) clk = !clk;

  // ---- Results --------------------------------------------------------
  int failures        = 0;
  int unknown_outputs = 0;
  int conversions     = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL %t: %s", $realtime, message);
  endtask

  // ---- Comparator model -----------------------------------------------
  // The node ends above its trip point when the legs, (sel + 1/2) units,
  // outweigh the photocurrent x (in units). The decision arrives after a
  // seeded random delay, as late as 1 us before the closing edge.
  real    x = 0.0;
  integer seed = 20261224;

  function automatic logic compare(input logic [5:0] legs, input real current);
    if ($isunknown(legs)) return 1'bx;
    return $itor(legs) + 0.5 > current;
  endfunction

  initial forever begin
    @(negedge rst);
    fork : integration
      begin
        #(1_000 + {$random(seed)} % 498_000);
        cmp = compare(sel, x);
      end
      @(posedge rst);
    join_any
    disable integration;
    if (rst !== 1'b1) @(posedge rst);
    #(CLAMP) cmp = 1'b0;
  end

  // ---- Reference sequence ---------------------------------------------
  // Edges are counted from en rising. Conversions open at edge origin and
  // take CYCLES edges each.
  int         edges    = 0;
  int         origin   = FIRST_R5;
  bit         tracking = 1'b0;
  time        last_edge;
  logic [5:0] trial_code;       // result so far, bench copy
  logic [5:0] expected_code = '0;
  logic [5:0] pending [$];
  real        inputs [$];
  int         next_input = 0;

  function automatic int cycle_index();
    return edges - origin;
  endfunction

  function automatic bit running();
    return tracking && en === 1'b1 && cycle_index() >= 0;
  endfunction

  function automatic bit in_reset();
    return (cycle_index() % CYCLES) % 2 == 0;
  endfunction

  function automatic int trial_bit();
    return 5 - (cycle_index() % CYCLES) / 2;
  endfunction

  function automatic logic [5:0] expected_sel();
    return (trial_code | (6'd1 << trial_bit())) - 6'd1;
  endfunction

  function automatic logic [5:0] rounded(input real current);
    if (current >= 62.5) return 6'd63;
    return $rtoi(current + 0.5);
  endfunction

  task automatic start_conversion();
    trial_code = '0;
    x = 0.0;
    if (next_input < inputs.size()) begin
      x = inputs[next_input];
      next_input++;
    end
  endtask

  always @(posedge clk) begin
    last_edge = $time;

    // closing edge of the cycle that ends here
    if (running() && !in_reset()) begin
      trial_code[trial_bit()] = !(expected_sel() + 0.5 > x);
      if (trial_bit() == 0) begin
        if (trial_code !== rounded(x))
          fail($sformatf("bench model gives %0d for x = %.2f", trial_code, x));
        pending.push_back(trial_code);
      end
    end

    if (en === 1'b1) edges++;

    // cycle that opens here
    if (running()) begin
      if (cycle_index() % CYCLES == 0) start_conversion();
      if (cycle_index() % CYCLES == 0 && cycle_index() > 0) begin
        if (pending.size() == 0) fail("no result was pending at a code load");
        else expected_code = pending.pop_front();
        conversions++;
      end
    end
  end

  // ---- Level checks -----------------------------------------------------
  always @(posedge clk) begin
    #(CHECK);
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("FAIL %t: unknown output %b", $realtime, outputs);
    end

    if (en !== 1'b1 || (tracking && cycle_index() < 0)) begin
      if (selects !== 19'b1_0_0_1_000000_111111)
        fail($sformatf("idle selects %b", selects));
      if (valid !== 1'b0) fail("valid while idle");
      if (en !== 1'b1 && code !== 6'd0) fail($sformatf("code %0d with en low", code));
    end else if (running()) begin
      if (rst !== in_reset() || rst_b !== !in_reset())
        fail($sformatf("rst %b rst_b %b in cycle %0d", rst, rst_b, cycle_index() % CYCLES));
      if (selh !== 1'b1 || selh_b !== 1'b0)
        fail($sformatf("selh %b selh_b %b during a conversion", selh, selh_b));
      if (sel !== expected_sel() || sel_b !== ~expected_sel())
        fail($sformatf("sel %b sel_b %b, expected %b in cycle %0d",
                       sel, sel_b, expected_sel(), cycle_index() % CYCLES));
      if (valid !== (cycle_index() % CYCLES == 0 && cycle_index() > 0))
        fail($sformatf("valid %b in cycle %0d", valid, cycle_index()));
      if (code !== expected_code)
        fail($sformatf("code %0d, expected %0d", code, expected_code));
    end
  end

  // ---- Latency --------------------------------------------------------
  int first_valid = -1;

  always @(posedge valid)
    if (tracking && first_valid < 0) begin
      first_valid = edges;
      if (first_valid != FIRST_VALID)
        fail($sformatf("first valid at edge %0d after en rose", first_valid));
    end

  // ---- Edge checks ------------------------------------------------------
  // The selects may move only within SETTLE of an edge that opens a reset
  // cycle, and rst only within SETTLE of any edge. Clearing by en is exempt.
  time last_en_fall = 0;
  always @(negedge en) last_en_fall = $time;

  always @(sel or selh or sel_b or selh_b) begin
    if (running() && $time - last_en_fall > SETTLE)
      if ($time - last_edge > SETTLE || !in_reset())
        fail($sformatf("selects moved %t after the edge opening cycle %0d",
                       $time - last_edge, cycle_index() % CYCLES));
  end

  always @(rst or rst_b) begin
    if (running() && $time - last_en_fall > SETTLE && $time - last_edge > SETTLE)
      fail($sformatf("rst moved %t after an edge", $time - last_edge));
  end

  // ---- Sequences ------------------------------------------------------
  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
    #(SETTLE);
  endtask

  task automatic wait_cycle(input int index);
    int count = 0;
    do begin
      wait_edges(1);
      count++;
    end while ((!running() || cycle_index() % CYCLES != index) && count <= CYCLES);
    if (count > CYCLES) fail($sformatf("cycle %0d never opened", index));
  endtask

  task automatic enable_between_edges();
    @(posedge clk);
    #(PERIOD / 5);
    edges    = 0;
    origin   = FIRST_R5;
    tracking = 1'b1;
    pending.delete();
    expected_code = '0;
    first_valid = -1;
    en = 1'b1;
  endtask

  task automatic disable_at(input time delay);
    #(delay - SETTLE);
    en = 1'b0;
    expected_code = '0;
    pending.delete();
    #(SETTLE);
    if (selects !== 19'b1_0_0_1_000000_111111 || code !== 6'd0 || valid !== 1'b0)
      fail($sformatf("en low did not clear at once: selects %b code %0d valid %b",
                     selects, code, valid));
    if ($isunknown(outputs)) unknown_outputs++;
  endtask

  // Converts every queued input and waits until its code has loaded.
  task automatic convert_queued();
    wait_edges((inputs.size() - next_input + 1) * CYCLES + 2);
  endtask

  // Forces one unused sequencer state over a rising edge, then waits for R5.
  logic [2:0] forced_index;
  logic       forced_phase;

  task automatic unused_state(input logic [2:0] index, input logic phase);
    int found = -1;
    forced_index = index;
    forced_phase = phase;
    wait_cycle(5);
    tracking = 1'b0;
    pending.delete();
    force dut.step = forced_index;
`ifdef GATE_LEVEL
    force dut.rst_b = forced_phase;
`else
    force dut.integrate = forced_phase;
`endif
    @(posedge clk);
    #(SETTLE);
    release dut.step;
`ifdef GATE_LEVEL
    release dut.rst_b;
`else
    release dut.integrate;
`endif
    for (int n = 0; n <= CYCLES && found < 0; n++) begin
      #(CHECK - SETTLE);
      if ($isunknown(outputs)) unknown_outputs++;
      if (rst === 1'b1 && selh === 1'b1 && sel === 6'b011111) found = n;
      else @(posedge clk);
    end
    if (found < 0)
      fail($sformatf("unused state %0d/%b did not reach R5", index, phase));
    origin   = edges;
    tracking = 1'b1;
    start_conversion();
  endtask

  // ---- Stimulus -------------------------------------------------------
  initial begin
    $timeformat(-6, 3, " us", 0);
    en = 1'b0;

    // reset test
    #(SETTLE);
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("FAIL %t: unknown output after en low %b", $realtime, outputs);
    end
    wait_edges(3);

    // every code, back to back
    for (int c = 0; c <= 63; c++) begin
      inputs.push_back(c);
      if (c >= 1)  inputs.push_back(c - 0.3);
      if (c <= 62) inputs.push_back(c + 0.3);
    end
    inputs.push_back(63.3);
    inputs.push_back(64.0);
    inputs.push_back(80.0);
    enable_between_edges();
    convert_queued();

    // en falls in the middle of a conversion
    wait_cycle(6);
    disable_at(PERIOD / 3);
    wait_edges(2);
    enable_between_edges();
    inputs.push_back(21.0);
    inputs.push_back(42.0);
    inputs.push_back(42.2);
    convert_queued();

    // en falls just after valid
    fork : wait_valid
      @(posedge valid);
      begin
        wait_edges(2 * CYCLES);
        fail("no valid pulse within two conversions");
      end
    join_any
    disable wait_valid;
    disable_at(PERIOD / 50 + SETTLE);
    wait_edges(3);
    enable_between_edges();
    inputs.push_back(0.0);
    inputs.push_back(63.0);
    convert_queued();

    // unused sequencer states
    for (int phase = 0; phase <= 1; phase++)
      for (int index = 6; index <= 7; index++) begin
        unused_state(index[2:0], phase[0]);
        inputs.push_back(37.0);
        inputs.push_back(26.0);
        convert_queued();
      end

    // en falls in the last integration cycle
    wait_cycle(CYCLES - 1);
    disable_at(PERIOD / 2);
    wait_edges(2);

    $display("conversions = %0d", conversions);
    $display("first_valid_edge = %0d", first_valid);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
