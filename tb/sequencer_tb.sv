`timescale 1ns / 1ps

module sequencer_tb;

  localparam int PRESET_CYCLES     = 5;
  localparam int POR_PRESET_CYCLES = 512;
  localparam int BOOST_CYCLES      = 5;
  localparam int BOOST_FULL_CYCLES = 3;
  localparam int OUT_EN_EDGE       = 4;
  localparam realtime PERIOD       = 1.0e9 / 32768.0;
  localparam realtime SETTLE       = 1.0;
  localparam int MINIMUM_CHECKS    = 50000;
  localparam int REPORTED          = 20;

  logic clk = 1'b0;
  logic en;
  logic por;
  logic bias_en;
  logic out_en;
  logic preset;
  logic boost;
  logic boost_full;
  logic ready;

  sequencer dut (
    .clk        (clk),
    .en         (en),
    .por        (por),
    .bias_en    (bias_en),
    .out_en     (out_en),
    .preset     (preset),
    .boost      (boost),
    .boost_full (boost_full),
    .ready      (ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Reference model: rising clock edges since the clear was last released, a long preset
  // owed since por last rose, and whether the present wake takes it. The wake's count is
  // fixed while the clear is held, since por can raise the flag only through the clear.
  int edges = 0;
  bit long_owed = 1'b1;
  bit long_wake = 1'b1;

  always @(posedge clk) begin
    if (en === 1'b1 && por === 1'b0) begin
      edges <= edges + 1;
      if (long_wake && edges + 1 == 2 + POR_PRESET_CYCLES) long_owed <= 1'b0;
    end
  end

  always @(en or por or long_owed) begin
    if (por === 1'b1) long_owed = 1'b1;
    if (en !== 1'b1 || por !== 1'b0) begin
      edges     = 0;
      long_wake = long_owed;
    end
  end

  function automatic logic [5:0] expected();
    int release_edge;
    release_edge = 2 + (long_wake ? POR_PRESET_CYCLES : PRESET_CYCLES);
    return {edges >= 2,
            edges >= OUT_EN_EDGE,
            edges < release_edge,
            edges >= release_edge && edges < release_edge + BOOST_CYCLES,
            edges >= release_edge && edges < release_edge + BOOST_FULL_CYCLES,
            edges >= release_edge + BOOST_CYCLES};
  endfunction

  // comparison
  bit    checking = 1'b0;
  int    checks = 0;
  int    failures = 0;
  string case_name = "power-up";

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED) $display("FAIL at %0.3f us, %s: %s", $realtime / 1000.0, case_name, message);
  endtask

  task automatic compare(input string moment);
    logic [5:0] want;
    logic [5:0] got;
    string names [6] = '{"bias_en", "out_en", "preset", "boost", "boost_full", "ready"};
    want = expected();
    got  = {bias_en, out_en, preset, boost, boost_full, ready};
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      checks++;
      if (got[5 - bit_index] !== want[5 - bit_index])
        fail($sformatf("%s is %b after %s, model %b (edge %0d since release)",
                       names[bit_index], got[5 - bit_index], moment, want[5 - bit_index], edges));
    end
  endtask

  always @(posedge clk) if (checking) #SETTLE compare("clock rise");
  always @(negedge clk) if (checking) #SETTLE compare("clock fall");
  always @(en or por) if (checking) #SETTLE compare("input change");
  always @(bias_en or out_en or preset or boost or boost_full or ready) if (checking) #SETTLE compare("output change");

  // stimulus helpers
  task automatic after_edges(input int count, input real phase);
    repeat (count) @(posedge clk);
    #(phase * PERIOD);
  endtask

  task automatic at_phase(input real phase);
    after_edges(1, phase);
  endtask

  task automatic expect_step(input string what, input int seen, input int wanted);
    checks++;
    if (seen != wanted) fail($sformatf("%s on edge %0d, expected edge %0d", what, seen, wanted));
  endtask

  // clock edges, counted from the release, on which each output moves
  task automatic expect_wake(input bit long_wake);
    int preset_cycles;
    int bias_en_edge;
    int out_en_edge;
    int preset_edge;
    int boost_on_edge;
    int boost_off_edge;
    int full_on_edge;
    int full_off_edge;
    int ready_edge;
    preset_cycles  = long_wake ? POR_PRESET_CYCLES : PRESET_CYCLES;
    bias_en_edge   = -1;
    out_en_edge    = -1;
    preset_edge    = -1;
    boost_on_edge  = -1;
    boost_off_edge = -1;
    full_on_edge   = -1;
    full_off_edge  = -1;
    ready_edge     = -1;
    for (int step = 1; step <= preset_cycles + BOOST_CYCLES + 4; step++) begin
      @(posedge clk);
      #SETTLE;
      if (bias_en === 1'b1 && bias_en_edge < 0) bias_en_edge = step;
      if (out_en === 1'b1 && out_en_edge < 0) out_en_edge = step;
      if (preset === 1'b0 && preset_edge < 0) preset_edge = step;
      if (boost === 1'b1 && boost_on_edge < 0) boost_on_edge = step;
      if (boost === 1'b0 && boost_on_edge > 0 && boost_off_edge < 0) boost_off_edge = step;
      if (boost_full === 1'b1 && full_on_edge < 0) full_on_edge = step;
      if (boost_full === 1'b0 && full_on_edge > 0 && full_off_edge < 0) full_off_edge = step;
      if (ready === 1'b1 && ready_edge < 0) ready_edge = step;
    end
    expect_step("bias_en rose", bias_en_edge, 2);
    expect_step("out_en rose", out_en_edge, OUT_EN_EDGE);
    expect_step("preset fell", preset_edge, 2 + preset_cycles);
    expect_step("boost rose", boost_on_edge, 2 + preset_cycles);
    expect_step("boost fell", boost_off_edge, 2 + preset_cycles + BOOST_CYCLES);
    expect_step("boost_full rose", full_on_edge, 2 + preset_cycles);
    expect_step("boost_full fell", full_off_edge, 2 + preset_cycles + BOOST_FULL_CYCLES);
    expect_step("ready rose", ready_edge, 2 + preset_cycles + BOOST_CYCLES);
  endtask

  task automatic expect_power_down();
    checks++;
    if ({bias_en, out_en, preset, boost, boost_full, ready} !== 6'b001000)
      fail($sformatf("outputs %b, expected power-down", {bias_en, out_en, preset, boost, boost_full, ready}));
  endtask

  int case_failures;
  int case_checks;

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = failures;
    case_checks   = checks;
  endtask

  task automatic end_case();
    $display("%-48s %7d checks, %0d failed", case_name, checks - case_checks, failures - case_failures);
  endtask

  // a wake from power-down, left high for a few edges and then powered down
  task automatic wake(input real phase, input bit long_wake);
    at_phase(phase);
    en = 1'b1;
    expect_wake(long_wake);
    after_edges(2, 0.4);
    en = 1'b0;
    after_edges(3, 0.5);
  endtask

  task automatic short_wake(input real phase);
    wake(phase, 1'b0);
  endtask

  task automatic por_pulse(input real phase, input real width);
    at_phase(phase);
    por = 1'b1;
    #(width * PERIOD);
    por = 1'b0;
  endtask

  real phases [5] = '{0.001, 0.25, 0.5, 0.75, 0.999};
  int  long_steps [13] = '{0, 1, 2, 3, 50, 257, 512, 513, 514, 515, 518, 519, 520};
  int  rise_steps [9] = '{0, 1, 2, 3, 7, 100, 513, 514, 600};
  int  gap_steps [7] = '{1, 3, 6, 7, 12, 200, 513};
  int  por_steps [8] = '{0, 1, 3, 6, 8, 11, 12, 14};

  initial begin
    #(60000.0 * PERIOD);
    $fatal(1, "sequencer_tb ran past its time limit");
  end

  initial begin
    en  = 1'b0;
    por = 1'b1;
    after_edges(3, 0.5);
    checking = 1'b1;

    // wakes
    begin_case("por released with EN low, long then short wake");
    at_phase(0.3);
    por = 1'b0;
    after_edges(3, 0.0);
    wake(0.5, 1'b1);
    short_wake(0.5);
    end_case();

    foreach (phases[index]) begin
      begin_case($sformatf("EN wake at phase %0.3f", phases[index]));
      short_wake(phases[index]);
      end_case();
    end

    // EN low at every step of the short count
    begin_case("EN dropped at steps 0 to 14 of the short count");
    for (int step = 0; step <= 14; step++) begin
      at_phase(0.6);
      en = 1'b1;
      after_edges(step, 0.3);
      en = 1'b0;
      after_edges(3, 0.0);
    end
    end_case();

    // EN low during the long count, por raised in power-down or during a running wake; the
    // next wake takes the long count again unless the long preset had ended (edge 514)
    begin_case("EN dropped during the long count");
    foreach (long_steps[index]) begin
      if (index % 2 == 0) begin
        at_phase(0.2);
        por = 1'b1;
        at_phase(0.5);
        en = 1'b1;
      end else begin
        at_phase(0.2);
        en = 1'b1;
        after_edges(4, 0.3);
        por = 1'b1;
      end
      at_phase(0.7);
      por = 1'b0;
      after_edges(long_steps[index], 0.3);
      en = 1'b0;
      after_edges(2, 0.5);
      if (long_steps[index] < 2 + POR_PRESET_CYCLES) wake(0.4, 1'b1);
      short_wake(0.4);
    end
    end_case();

    // EN following the supply and rising after the por release, early or late
    begin_case("EN rising after a por release with EN low");
    foreach (rise_steps[index]) begin
      por_pulse(0.2, 1.5);
      after_edges(rise_steps[index], phases[index % 5]);
      en = 1'b1;
      expect_wake(1'b1);
      after_edges(1, 0.5);
      en = 1'b0;
      after_edges(2, 0.5);
      short_wake(0.3);
    end
    end_case();

    begin_case("EN low and high again during the long count");
    foreach (gap_steps[index]) begin
      at_phase(0.4);
      en = 1'b1;
      por_pulse(0.1, 0.6);
      after_edges(gap_steps[index], phases[index % 5]);
      en = 1'b0;
      #((index % 2 == 0 ? 0.45 : 3.5) * PERIOD);
      en = 1'b1;
      expect_wake(1'b1);
      after_edges(1, 0.5);
      en = 1'b0;
      after_edges(2, 0.5);
      short_wake(0.6);
    end
    end_case();

    begin_case("por raised again during the long count");
    at_phase(0.5);
    en = 1'b1;
    por_pulse(0.3, 2.0);
    after_edges(300, 0.8);
    por = 1'b1;
    #(0.3 * PERIOD);
    por = 1'b0;
    expect_wake(1'b1);
    after_edges(1, 0.5);
    en = 1'b0;
    after_edges(2, 0.5);
    short_wake(0.6);
    end_case();

    // EN pulses shorter than a period
    begin_case("EN high pulses from power-down");
    foreach (phases[index]) begin
      for (int width = 1; width <= 3; width++) begin
        at_phase(phases[index]);
        en = 1'b1;
        #(0.3 * width * PERIOD);
        en = 1'b0;
        after_edges(3, 0.5);
        expect_power_down();
      end
    end
    end_case();

    begin_case("EN high pulses after a por release");
    foreach (phases[index]) begin
      por_pulse(0.5, 1.2);
      for (int width = 1; width <= 3; width++) begin
        at_phase(phases[index]);
        en = 1'b1;
        #(0.3 * width * PERIOD);
        en = 1'b0;
        after_edges(3, 0.5);
        expect_power_down();
      end
      wake(0.5, 1'b1);
      short_wake(0.5);
    end
    end_case();

    begin_case("EN low pulses during a wake");
    foreach (phases[index]) begin
      for (int step = 1; step <= 13; step += 4) begin
        at_phase(0.5);
        en = 1'b1;
        after_edges(step, phases[index]);
        en = 1'b0;
        #(0.45 * PERIOD);
        en = 1'b1;
        expect_wake(1'b0);
        after_edges(1, 0.5);
        en = 1'b0;
        after_edges(2, 0.5);
      end
    end
    end_case();

    // por in power-down owes the next wake the long count
    begin_case("por pulses in power-down");
    foreach (phases[index]) begin
      por_pulse(phases[index], index % 2 == 0 ? 0.4 : 3.4);
      after_edges(2, 0.0);
      expect_power_down();
      wake(0.5, 1'b1);
      short_wake(0.5);
    end
    end_case();

    begin_case("EN falls under por, por falls, EN wake");
    at_phase(0.1);
    en = 1'b1;
    after_edges(6, 0.2);
    por = 1'b1;
    at_phase(0.4);
    en = 1'b0;
    at_phase(0.6);
    por = 1'b0;
    after_edges(2, 0.0);
    wake(0.8, 1'b1);
    short_wake(0.8);
    end_case();

    // por during a wake gives the long count, boost and ready included
    begin_case("por pulses during a wake");
    foreach (por_steps[index]) begin
      at_phase(0.5);
      en = 1'b1;
      after_edges(por_steps[index], phases[index % 5]);
      por = 1'b1;
      #((index % 2 == 0 ? 0.2 : 2.2) * PERIOD);
      por = 1'b0;
      expect_wake(1'b1);
      after_edges(1, 0.5);
      en = 1'b0;
      after_edges(2, 0.5);
    end
    end_case();

    // EN tied high while VDD ramps, then EN wake with the short count
    begin_case("por release with EN high, then EN wake");
    at_phase(0.3);
    en = 1'b1;
    after_edges(20, 0.3);
    por = 1'b1;
    after_edges(100, 0.9);
    por = 1'b0;
    expect_wake(1'b1);
    after_edges(3, 0.6);
    en = 1'b0;
    after_edges(3, 0.5);
    short_wake(0.2);
    end_case();

    checking = 1'b0;
    #(10 * SETTLE);
    $display("%0d checks", checks);
    if (checks < MINIMUM_CHECKS) $fatal(1, "sequencer_tb made only %0d checks", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
