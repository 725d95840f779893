`timescale 1ns / 1ps

module sequencer_tb;

  localparam int PRESET_CYCLES     = 5;
  localparam int POWER_UP_CYCLES   = 128;
  localparam int BOOST_CYCLES      = 5;
  localparam int BOOST_FULL_CYCLES = 3;
  localparam int OUT_EN_EDGE       = 4;
  localparam int MONITOR_EDGE      = 4;
  localparam int MONITOR_HOLD      = MONITOR_EDGE - 2;
  localparam int RELEASE_EDGE      = 2 + PRESET_CYCLES;
  localparam realtime PERIOD       = 1.0e9 / 32768.0;
  localparam realtime SETTLE       = 1.0;
  localparam realtime MONITOR_START = 40.0e3;
  localparam realtime READY_FALL_LIMIT = 100.0e3;
  localparam realtime LATE_WAKE_LIMIT  = 400.0e3;
  localparam int MINIMUM_CHECKS    = 100000;
  localparam int REPORTED          = 20;

  logic clk = 1'b0;
  logic en;
  logic por;
  logic supply_good;
  logic bias_en;
  logic out_en;
  logic preset;
  logic preset_out;
  logic hold;
  logic boost;
  logic boost_full;
  logic ready;

  // every port on the signal of its own name
  sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Supply monitor: supply_good rises MONITOR_START after bias_en, as the monitor's bias
  // starts, and falls with bias_en or while a case holds the supply low. A case can
  // instead drive supply_good itself.
  bit monitor_on = 1'b1;
  bit supply_low = 1'b0;
  bit manual_good = 1'b0;
  bit bias_started = 1'b0;
  int bias_starts = 0;

  task automatic start_monitor(input int start);
    #MONITOR_START;
    if (bias_en === 1'b1 && bias_starts == start) bias_started = 1'b1;
  endtask

  always @(posedge bias_en) begin
    bias_starts++;
    fork
      start_monitor(bias_starts);
    join_none
  end

  always @(negedge bias_en) bias_started = 1'b0;

  assign supply_good = monitor_on ? (bias_started & ~supply_low) : manual_good;

  // Reference model. edges counts rising clock edges since the clear was released;
  // supply_good is sampled on each of them, and a low sample after a high one is a
  // brown-out, which clears the wake but not bias_en. The power-up count runs from the
  // por release and restarts on every edge that sees a brown-out. While bias_en is high
  // and no high sample has been taken since the clear, the count is held one edge late,
  // so a wake under the monitor (first high sample on MONITOR_EDGE) holds it on edges 4
  // and 5.
  int edges = 0;
  bit sample_now = 1'b0;
  bit sample_before = 1'b0;
  bit sampled_high = 1'b0;
  int count_edges = 0;
  bit count_waiting = 1'b0;
  int held_edges = 0;
  int wake_edges = 0;
  bit released = 1'b0;
  int since_release = 0;
  realtime count_end_time = 0.0;

  function automatic bit cleared();
    return !(en === 1'b1 && por === 1'b0);
  endfunction

  function automatic bit model_brown();
    return sampled_high && !sample_now;
  endfunction

  function automatic bit count_done();
    return count_edges >= POWER_UP_CYCLES;
  endfunction

  always @(posedge clk) begin
    bit brown_before;
    bit run_before;
    bit done_before;
    bit samples_high;
    bit waiting_before;
    brown_before   = model_brown();
    done_before    = count_done();
    run_before     = edges >= 2 && !brown_before;
    samples_high   = sample_now && sample_before;
    waiting_before = count_waiting;
    count_waiting  = por === 1'b0 && edges >= 2 && !sampled_high && !sample_now;
    if (por === 1'b0) begin
      if (brown_before) begin
        count_edges = 0;
        held_edges  = 0;
      end else if (!done_before && waiting_before) begin
        held_edges++;
      end else if (!done_before) begin
        count_edges++;
        if (count_done()) count_end_time = $realtime;
      end
    end
    if (!cleared()) begin
      edges++;
      sampled_high  = sampled_high | sample_now;
      sample_before = sample_now;
      sample_now    = supply_good === 1'b1;
      if (run_before) begin
        if (released) begin
          since_release++;
        end else if (wake_edges >= PRESET_CYCLES - 1 && done_before && samples_high) begin
          released      = 1'b1;
          since_release = 0;
        end else begin
          wake_edges++;
        end
      end
      if (model_brown()) begin
        wake_edges    = 0;
        released      = 1'b0;
        since_release = 0;
      end
    end
  end

  always @(en or por) begin
    if (por !== 1'b0) begin
      count_edges   = 0;
      count_waiting = 1'b0;
      held_edges    = 0;
    end
    if (cleared()) begin
      edges         = 0;
      sample_now    = 1'b0;
      sample_before = 1'b0;
      sampled_high  = 1'b0;
      wake_edges    = 0;
      released      = 1'b0;
      since_release = 0;
    end
  end

  // in power-down (preset, preset_out, hold) is (1, 0, 1), from bias_en to out_en (1, 1, 1),
  // from out_en to the release (1, 1, 0) and after the release (0, 0, 1)
  function automatic logic [7:0] expected();
    bit bias;
    bit on;
    bias = edges >= 2;
    on   = bias && !model_brown() && wake_edges >= OUT_EN_EDGE - 2;
    return {bias,
            on,
            !released,
            bias && !released,
            !(on && !released),
            released && since_release < BOOST_CYCLES,
            released && since_release < BOOST_FULL_CYCLES,
            released && since_release >= BOOST_CYCLES};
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

  function automatic logic [7:0] outputs();
    return {bias_en, out_en, preset, preset_out, hold, boost, boost_full, ready};
  endfunction

  task automatic compare(input string moment);
    logic [7:0] want;
    logic [7:0] got;
    string names [8] = '{"bias_en", "out_en", "preset", "preset_out", "hold", "boost", "boost_full", "ready"};
    want = expected();
    got  = outputs();
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      checks++;
      if (got[7 - bit_index] !== want[7 - bit_index])
        fail($sformatf("%s is %b after %s, model %b (edge %0d since release, count %0d)",
                       names[bit_index], got[7 - bit_index], moment, want[7 - bit_index], edges, count_edges));
    end
  endtask

  always @(posedge clk) if (checking) #SETTLE compare("clock rise");
  always @(negedge clk) if (checking) #SETTLE compare("clock fall");
  always @(en or por or supply_good) if (checking) #SETTLE compare("input change");
  always @(bias_en or out_en or preset or preset_out or hold or boost or boost_full or ready)
    if (checking) #SETTLE compare("output change");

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

  // Release edge of a wake starting now, counted from its first clock edge, with
  // supply_good first sampled high on edge good_edge. The count is held on edge 1 if it is
  // held now, and on edges 4 to good_edge + 1.
  function automatic int release_edge_now(input int good_edge);
    int remaining;
    int count_end;
    int release_edge;
    remaining = count_done() ? 0 : POWER_UP_CYCLES - count_edges;
    count_end = 0;
    while (remaining > 0) begin
      count_end++;
      if (!(count_end == 1 && count_waiting) && !(count_end >= 4 && count_end <= good_edge + 1)) remaining--;
    end
    release_edge = RELEASE_EDGE;
    if (count_end + 1 > release_edge) release_edge = count_end + 1;
    if (good_edge + 2 > release_edge) release_edge = good_edge + 2;
    return release_edge;
  endfunction

  // clock edges, counted from the start of the wake, on which each output moves
  int wake_ready_edge;

  task automatic expect_wake(input int release_edge);
    int bias_en_edge;
    int out_en_edge;
    int preset_edge;
    int preset_out_on_edge;
    int preset_out_off_edge;
    int hold_off_edge;
    int hold_on_edge;
    int boost_on_edge;
    int boost_off_edge;
    int full_on_edge;
    int full_off_edge;
    int ready_edge;
    bias_en_edge        = -1;
    out_en_edge         = -1;
    preset_edge         = -1;
    preset_out_on_edge  = -1;
    preset_out_off_edge = -1;
    hold_off_edge       = -1;
    hold_on_edge        = -1;
    boost_on_edge       = -1;
    boost_off_edge      = -1;
    full_on_edge        = -1;
    full_off_edge       = -1;
    ready_edge          = -1;
    for (int step = 1; step <= release_edge + BOOST_CYCLES + 4; step++) begin
      @(posedge clk);
      #SETTLE;
      if (bias_en === 1'b1 && bias_en_edge < 0) bias_en_edge = step;
      if (out_en === 1'b1 && out_en_edge < 0) out_en_edge = step;
      if (preset === 1'b0 && preset_edge < 0) preset_edge = step;
      if (preset_out === 1'b1 && preset_out_on_edge < 0) preset_out_on_edge = step;
      if (preset_out === 1'b0 && preset_out_on_edge > 0 && preset_out_off_edge < 0) preset_out_off_edge = step;
      if (hold === 1'b0 && hold_off_edge < 0) hold_off_edge = step;
      if (hold === 1'b1 && hold_off_edge > 0 && hold_on_edge < 0) hold_on_edge = step;
      if (boost === 1'b1 && boost_on_edge < 0) boost_on_edge = step;
      if (boost === 1'b0 && boost_on_edge > 0 && boost_off_edge < 0) boost_off_edge = step;
      if (boost_full === 1'b1 && full_on_edge < 0) full_on_edge = step;
      if (boost_full === 1'b0 && full_on_edge > 0 && full_off_edge < 0) full_off_edge = step;
      if (ready === 1'b1 && ready_edge < 0) ready_edge = step;
    end
    expect_step("bias_en rose", bias_en_edge, 2);
    expect_step("preset_out rose", preset_out_on_edge, 2);
    expect_step("out_en rose", out_en_edge, OUT_EN_EDGE);
    expect_step("hold fell", hold_off_edge, OUT_EN_EDGE);
    expect_step("preset fell", preset_edge, release_edge);
    expect_step("preset_out fell", preset_out_off_edge, release_edge);
    expect_step("hold rose", hold_on_edge, release_edge);
    expect_step("boost rose", boost_on_edge, release_edge);
    expect_step("boost fell", boost_off_edge, release_edge + BOOST_CYCLES);
    expect_step("boost_full rose", full_on_edge, release_edge);
    expect_step("boost_full fell", full_off_edge, release_edge + BOOST_FULL_CYCLES);
    expect_step("ready rose", ready_edge, release_edge + BOOST_CYCLES);
    wake_ready_edge = ready_edge;
  endtask

  task automatic expect_power_down();
    checks++;
    if (outputs() !== 8'b00101000)
      fail($sformatf("outputs %b, expected power-down", outputs()));
  endtask

  int case_failures;
  int case_checks;

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = failures;
    case_checks   = checks;
  endtask

  task automatic end_case();
    $display("%-56s %7d checks, %0d failed", case_name, checks - case_checks, failures - case_failures);
  endtask

  // a wake from power-down, left high for a few edges and then powered down
  task automatic wake(input real phase);
    int release_edge;
    at_phase(phase);
    en = 1'b1;
    release_edge = release_edge_now(MONITOR_EDGE);
    expect_wake(release_edge);
    after_edges(2, 0.4);
    en = 1'b0;
    after_edges(3, 0.5);
  endtask

  task automatic normal_wake(input real phase);
    at_phase(phase);
    en = 1'b1;
    expect_wake(RELEASE_EDGE);
    after_edges(2, 0.4);
    en = 1'b0;
    after_edges(3, 0.5);
  endtask

  task automatic por_pulse(input real phase, input real width);
    at_phase(phase);
    por = 1'b1;
    #(width * PERIOD);
    por = 1'b0;
  endtask

  // waits out the power-up count in power-down
  task automatic finish_count();
    while (!count_done()) @(posedge clk);
    after_edges(1, 0.5);
  endtask

  // edges from now until ready rises, at most limit
  task automatic edges_to_ready(input int limit, output int seen);
    seen = -1;
    for (int step = 1; step <= limit; step++) begin
      @(posedge clk);
      #SETTLE;
      if (ready === 1'b1) begin
        seen = step;
        break;
      end
    end
  endtask

  // A wake that waited for the count ends within 400 us of the count's end, counted both
  // from the end and from where the end would be without the held edges.
  task automatic expect_late_ready(input int ready_edge);
    realtime ready_time;
    realtime unheld_end;
    string   edge_word;
    edge_word  = "edges";
    if (held_edges == 1) edge_word = "edge";
    ready_time = $realtime - SETTLE;
    unheld_end = count_end_time - held_edges * PERIOD;
    checks++;
    if (ready_edge < 0) fail("ready did not rise");
    else if (ready_time < count_end_time || ready_time - unheld_end > LATE_WAKE_LIMIT)
      fail($sformatf("ready rose %0.1f us after the count's end, %0d edges held",
                     (ready_time - count_end_time) / 1000.0, held_edges));
    else $display("%-56s ready %0.1f us after the count's end, %0.1f us after its unheld end (%0d %s held)", "",
                  (ready_time - count_end_time) / 1000.0, (ready_time - unheld_end) / 1000.0, held_edges, edge_word);
  endtask

  real phases [5] = '{0.001, 0.25, 0.5, 0.75, 0.999};
  int  count_steps [11] = '{0, 1, 2, 3, 50, 121, 122, 125, 126, 127, 128};
  int  ramp_steps [8] = '{0, 1, 2, 3, 7, 20, 100, 121};
  int  gap_steps [7] = '{1, 3, 6, 7, 12, 60, 126};
  int  por_steps [8] = '{0, 1, 3, 6, 8, 11, 12, 14};
  int  late_steps [8] = '{1, 2, 3, 4, 5, 6, 7, 9};
  int  supply_steps [7] = '{1, 2, 3, 4, 5, 6, 9};
  int  fall_steps [6] = '{2, 3, 4, 7, 9, 14};
  int  brown_widths [4] = '{0, 1, 3, 40};

  initial begin
    #(140000.0 * PERIOD);
    $fatal(1, "sequencer_tb ran past its time limit");
  end

  initial begin
    en  = 1'b0;
    por = 1'b1;
    after_edges(3, 0.5);
    checking = 1'b1;

    // wakes
    begin_case("por released with EN low, wake inside the count");
    at_phase(0.3);
    por = 1'b0;
    after_edges(3, 0.0);
    wake(0.5);
    finish_count();
    normal_wake(0.5);
    end_case();

    foreach (phases[index]) begin
      begin_case($sformatf("EN wake at phase %0.3f", phases[index]));
      normal_wake(phases[index]);
      end_case();
    end

    begin_case("EN dropped at steps 0 to 14 of a wake");
    for (int step = 0; step <= 14; step++) begin
      at_phase(0.6);
      en = 1'b1;
      after_edges(step, 0.3);
      en = 1'b0;
      after_edges(3, 0.0);
    end
    end_case();

    // 5 ms after the por release the count has ended, so the wake is a normal one
    begin_case("EN raised 5 ms after the por release");
    foreach (phases[index]) begin
      por_pulse(0.3, 2.0);
      #(5.0e6 - 0.3 * PERIOD + phases[index] * PERIOD);
      en = 1'b1;
      expect_wake(RELEASE_EDGE);
      $display("%-56s ready on edge %0d after EN", "", wake_ready_edge);
      after_edges(2, 0.5);
      en = 1'b0;
      after_edges(2, 0.5);
    end
    end_case();

    // 1 ms after the release the wake waits for the count, which holds while the monitor
    // starts, and ends within 400 us of it
    begin_case("EN raised 1 ms after the por release");
    foreach (phases[index]) begin
      int ready_edge;
      por_pulse(0.3, 2.0);
      #(1.0e6 - 0.3 * PERIOD + phases[index] * PERIOD);
      en = 1'b1;
      edges_to_ready(POWER_UP_CYCLES + 20, ready_edge);
      expect_late_ready(ready_edge);
      after_edges(1, 0.5);
      en = 1'b0;
      after_edges(2, 0.5);
    end
    end_case();

    // as above, with supply_good rising in the period after bias_en
    begin_case("EN raised 1 ms after the por release, early supply_good");
    monitor_on  = 1'b0;
    manual_good = 1'b0;
    foreach (phases[index]) begin
      int ready_edge;
      por_pulse(0.3, 2.0);
      #(1.0e6 - 0.3 * PERIOD + phases[index] * PERIOD);
      en = 1'b1;
      after_edges(2, phases[4 - index]);
      manual_good = 1'b1;
      edges_to_ready(POWER_UP_CYCLES + 20, ready_edge);
      expect_late_ready(ready_edge);
      after_edges(1, 0.5);
      en = 1'b0;
      manual_good = 1'b0;
      after_edges(2, 0.5);
    end
    monitor_on = 1'b1;
    end_case();

    // Supply sag: por releases with EN high and VDD still below the monitor's trip, and
    // supply_good rises 3 ms later. READY must wait for 128 high samples. The first two
    // trials start from power-down, the others from a brown-out after READY.
    begin_case("por released with EN high and supply_good low");
    monitor_on  = 1'b0;
    manual_good = 1'b0;
    for (int trial = 0; trial < 4; trial++) begin
      int ready_edge;
      if (trial < 2) begin
        at_phase(0.4);
        por = 1'b1;
        at_phase(0.2 + 0.5 * trial);
        en = 1'b1;
        after_edges(20, 0.1 + 0.8 * trial);
        por = 1'b0;
      end else begin
        at_phase(0.5);
        en = 1'b1;
        manual_good = 1'b1;
        expect_wake(RELEASE_EDGE);
        after_edges(3, 0.3);
        manual_good = 1'b0;
        after_edges(10, 0.6);
        por = 1'b1;
        after_edges(trial == 2 ? 1 : 30, 0.8 - 0.7 * (trial - 2));
        por = 1'b0;
      end
      #(3.0e6 + 0.25 * trial * PERIOD);
      checks++;
      if (ready !== 1'b0 || preset !== 1'b1 || bias_en !== 1'b1)
        fail($sformatf("outputs %b before supply_good rose", outputs()));
      manual_good = 1'b1;
      edges_to_ready(POWER_UP_CYCLES + 20, ready_edge);
      checks++;
      if (ready_edge < 0) fail("ready did not rise after supply_good");
      else if (ready_edge <= POWER_UP_CYCLES) fail($sformatf("ready rose on high sample %0d", ready_edge));
      else if ((ready_edge - POWER_UP_CYCLES) * PERIOD > LATE_WAKE_LIMIT)
        fail($sformatf("ready rose %0.1f us after the count", (ready_edge - POWER_UP_CYCLES) * PERIOD / 1000.0));
      else $display("%-56s ready on high sample %0d, %0.1f us after the %0dth", "", ready_edge,
                    (ready_edge - POWER_UP_CYCLES) * PERIOD / 1000.0, POWER_UP_CYCLES);
      after_edges(2, 0.5);
      en = 1'b0;
      manual_good = 1'b0;
      after_edges(3, 0.5);
    end
    monitor_on = 1'b1;
    end_case();

    // EN rising late in the count: the release still waits for the wake's own edge 7
    begin_case("EN rising in the last cycles of the count");
    foreach (late_steps[index]) begin
      int release_edge;
      por_pulse(0.4, 1.5);
      after_edges(POWER_UP_CYCLES - late_steps[index], phases[index % 5]);
      en = 1'b1;
      release_edge = late_steps[index] + 1 > RELEASE_EDGE ? late_steps[index] + 1 : RELEASE_EDGE;
      // a count with more than three edges left runs into the hold on edges 4 and 5
      if (late_steps[index] > 3) release_edge = late_steps[index] + 1 + MONITOR_HOLD;
      expect_wake(release_edge);
      after_edges(1, 0.5);
      en = 1'b0;
      after_edges(2, 0.5);
    end
    end_case();

    // EN following the supply and rising just after the por release (R19)
    begin_case("EN rising during the ramp after the por release");
    foreach (ramp_steps[index]) begin
      por_pulse(0.2, 1.5);
      after_edges(ramp_steps[index], phases[index % 5]);
      en = 1'b1;
      expect_wake(POWER_UP_CYCLES - ramp_steps[index] + 1 + MONITOR_HOLD);
      after_edges(1, 0.5);
      en = 1'b0;
      after_edges(2, 0.5);
      normal_wake(0.3);
    end
    end_case();

    // por again during the count restarts it, with EN low or high
    begin_case("por raised again during the count");
    for (int trial = 0; trial < 4; trial++) begin
      por_pulse(0.3, 2.0);
      if (trial % 2 == 1) begin
        at_phase(0.6);
        en = 1'b1;
      end
      after_edges(60 + 20 * trial, 0.8);
      por = 1'b1;
      #((trial < 2 ? 0.3 : 2.3) * PERIOD);
      por = 1'b0;
      if (trial % 2 == 1) begin
        expect_wake(POWER_UP_CYCLES + 1 + MONITOR_HOLD);
      end else begin
        after_edges(100, 0.2);
        en = 1'b1;
        expect_wake(POWER_UP_CYCLES - 100 + 1 + MONITOR_HOLD);
      end
      after_edges(1, 0.5);
      en = 1'b0;
      after_edges(2, 0.5);
      normal_wake(0.6);
    end
    end_case();

    // EN low then high again during the count
    begin_case("EN low and high again during the count");
    foreach (gap_steps[index]) begin
      at_phase(0.4);
      en = 1'b1;
      por_pulse(0.1, 0.6);
      after_edges(gap_steps[index], phases[index % 5]);
      en = 1'b0;
      #((index % 2 == 0 ? 0.45 : 3.5) * PERIOD);
      en = 1'b1;
      expect_wake(release_edge_now(MONITOR_EDGE));
      after_edges(1, 0.5);
      en = 1'b0;
      after_edges(2, 0.5);
      finish_count();
      normal_wake(0.6);
    end
    end_case();

    // EN low at chosen steps of the count, then the wake the count still governs
    begin_case("EN dropped during the count");
    foreach (count_steps[index]) begin
      at_phase(0.2);
      en = 1'b1;
      por_pulse(0.5, 1.2);
      after_edges(count_steps[index], 0.3);
      en = 1'b0;
      after_edges(2, 0.5);
      wake(0.4);
      finish_count();
      normal_wake(0.4);
    end
    end_case();

    // supply_good low through the first edges of a wake: two high samples before the release
    begin_case("supply_good low through the first edges of a wake");
    monitor_on  = 1'b0;
    manual_good = 1'b0;
    foreach (supply_steps[index]) begin
      int release_edge;
      at_phase(0.5);
      en = 1'b1;
      release_edge = supply_steps[index] + 3 > RELEASE_EDGE ? supply_steps[index] + 3 : RELEASE_EDGE;
      fork
        expect_wake(release_edge);
        begin
          after_edges(supply_steps[index], phases[index % 5]);
          manual_good = 1'b1;
        end
      join
      after_edges(2, 0.5);
      en = 1'b0;
      manual_good = 1'b0;
      after_edges(3, 0.5);
    end
    end_case();

    // a single high sample, or highs that are not on the two edges before the release
    begin_case("supply_good pulses while the bias starts");
    foreach (phases[index]) begin
      int ready_edge;
      at_phase(0.5);
      en = 1'b1;
      after_edges(2, phases[index]);
      manual_good = 1'b1;
      #((index % 2 == 0 ? 0.6 : 1.4) * PERIOD);
      manual_good = 1'b0;
      after_edges(8, 0.3);
      checks++;
      if (preset !== 1'b1 || bias_en !== 1'b1) fail("the preset was released without two high samples");
      manual_good = 1'b1;
      edges_to_ready(POWER_UP_CYCLES + 20, ready_edge);
      checks++;
      if (ready_edge < 0) fail("ready did not rise after supply_good returned");
      en = 1'b0;
      manual_good = 1'b0;
      after_edges(3, 0.5);
    end
    monitor_on = 1'b1;
    end_case();

    // supply_good falls after READY: READY low within 100 us, bias_en steady, a new count
    // from its return, then READY again
    begin_case("supply_good fall after READY");
    foreach (brown_widths[index]) begin
      realtime fall_time;
      realtime ready_fall;
      int ready_edge;
      at_phase(0.5);
      en = 1'b1;
      expect_wake(RELEASE_EDGE);
      after_edges(3, phases[index + 1]);
      supply_low = 1'b1;
      fall_time  = $realtime;
      ready_fall = -1.0;
      fork
        begin
          wait (ready !== 1'b1);
          ready_fall = $realtime;
        end
      join_none
      #READY_FALL_LIMIT;
      checks++;
      if (ready_fall < 0.0) fail("ready still high 100 us after supply_good fell");
      else $display("%-56s ready fell %0.1f us after supply_good", "", (ready_fall - fall_time) / 1000.0);
      after_edges(brown_widths[index], 0.3);
      checks++;
      if (bias_en !== 1'b1 || preset !== 1'b1 || preset_out !== 1'b1 || hold !== 1'b1 || out_en !== 1'b0)
        fail($sformatf("outputs %b during the brown-out", outputs()));
      supply_low = 1'b0;
      edges_to_ready(POWER_UP_CYCLES + 20, ready_edge);
      expect_step("ready rose again", ready_edge, POWER_UP_CYCLES + 1 + 1 + BOOST_CYCLES);
      after_edges(2, 0.5);
      en = 1'b0;
      after_edges(3, 0.5);
    end
    end_case();

    // supply_good falling between two edges and back before the next is not sampled
    begin_case("supply_good pulse between two edges");
    at_phase(0.5);
    en = 1'b1;
    expect_wake(RELEASE_EDGE);
    at_phase(0.2);
    supply_low = 1'b1;
    #(0.5 * PERIOD);
    supply_low = 1'b0;
    after_edges(3, 0.5);
    checks++;
    if (ready !== 1'b1) fail("ready fell on a pulse that no edge sampled");
    en = 1'b0;
    after_edges(3, 0.5);
    end_case();

    // a brown-out during the wake, before or after out_en and the release
    begin_case("supply_good fall during a wake");
    foreach (fall_steps[index]) begin
      int ready_edge;
      at_phase(0.5);
      en = 1'b1;
      after_edges(fall_steps[index], phases[index % 5]);
      supply_low = 1'b1;
      after_edges(2, 0.5);
      supply_low = 1'b0;
      edges_to_ready(POWER_UP_CYCLES + 20, ready_edge);
      checks++;
      if (ready_edge < 0) fail("ready did not rise after the brown-out");
      after_edges(1, 0.5);
      en = 1'b0;
      after_edges(3, 0.5);
    end
    end_case();

    // a brown-out during the count restarts it from supply_good's return
    begin_case("supply_good fall during the count");
    for (int trial = 0; trial < 3; trial++) begin
      int ready_edge;
      at_phase(0.5);
      en = 1'b1;
      por_pulse(0.3, 1.0);
      after_edges(30 + 40 * trial, 0.6);
      supply_low = 1'b1;
      after_edges(5 * trial, 0.7);
      supply_low = 1'b0;
      edges_to_ready(POWER_UP_CYCLES + 20, ready_edge);
      expect_step("ready rose after the count", ready_edge, POWER_UP_CYCLES + 1 + 1 + BOOST_CYCLES);
      after_edges(1, 0.5);
      en = 1'b0;
      after_edges(2, 0.5);
    end
    end_case();

    // EN low during a brown-out, por during a brown-out
    begin_case("EN and por during a brown-out");
    for (int trial = 0; trial < 4; trial++) begin
      at_phase(0.5);
      en = 1'b1;
      expect_wake(RELEASE_EDGE);
      at_phase(0.3);
      supply_low = 1'b1;
      after_edges(3, 0.4);
      if (trial < 2) begin
        en = 1'b0;
        after_edges(trial == 0 ? 2 : 140, 0.5);
        supply_low = 1'b0;
        wake(0.5);
      end else begin
        por = 1'b1;
        #((trial == 2 ? 0.2 : 3.2) * PERIOD);
        por = 1'b0;
        supply_low = 1'b0;
        expect_wake(POWER_UP_CYCLES + 1 + MONITOR_HOLD);
        after_edges(1, 0.5);
        en = 1'b0;
        after_edges(2, 0.5);
      end
    end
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
      wake(0.5);
      finish_count();
      normal_wake(0.5);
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
        expect_wake(RELEASE_EDGE);
        after_edges(1, 0.5);
        en = 1'b0;
        after_edges(2, 0.5);
      end
    end
    end_case();

    // por in power-down restarts the count, and the next wake waits for it
    begin_case("por pulses in power-down");
    foreach (phases[index]) begin
      por_pulse(phases[index], index % 2 == 0 ? 0.4 : 3.4);
      after_edges(2, 0.0);
      expect_power_down();
      wake(0.5);
      normal_wake(0.5);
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
    wake(0.8);
    normal_wake(0.8);
    end_case();

    // por during a wake gives the count, boost and ready included
    begin_case("por pulses during a wake");
    foreach (por_steps[index]) begin
      at_phase(0.5);
      en = 1'b1;
      after_edges(por_steps[index], phases[index % 5]);
      por = 1'b1;
      #((index % 2 == 0 ? 0.2 : 2.2) * PERIOD);
      por = 1'b0;
      expect_wake(POWER_UP_CYCLES + 1 + MONITOR_HOLD);
      after_edges(1, 0.5);
      en = 1'b0;
      after_edges(2, 0.5);
    end
    end_case();

    // EN tied high while VDD ramps, then EN wake after the count
    begin_case("por release with EN high, then EN wake");
    at_phase(0.3);
    en = 1'b1;
    after_edges(20, 0.3);
    por = 1'b1;
    after_edges(100, 0.9);
    por = 1'b0;
    expect_wake(POWER_UP_CYCLES + 1 + MONITOR_HOLD);
    after_edges(3, 0.6);
    en = 1'b0;
    after_edges(3, 0.5);
    normal_wake(0.2);
    end_case();

    checking = 1'b0;
    #(10 * SETTLE);
    $display("%0d checks", checks);
    if (checks < MINIMUM_CHECKS) $fatal(1, "sequencer_tb made only %0d checks", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
