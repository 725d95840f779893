`timescale 1ns / 1ps

module sequencer_power_up #(
  parameter bit  EN_AT_POWER_UP = 1'b1,
  parameter bit  POR_USED       = 1'b1,
  parameter real POR_FALL_NS    = 2.0e6,
  parameter real EN_RISE_NS     = 0.0,
  parameter real CLOCK_START_NS = 0.0,
  parameter bit  GOOD_AT_POWER_UP = 1'b1,
  parameter real GOOD_RISE_NS   = 0.0
) (
  input  logic end_of_test,
  output int   samples,
  output int   unknowns,
  output logic ready_seen
);

  localparam realtime POWER_UP = 1.0;
  localparam realtime PERIOD   = 1.0e9 / 32768.0;
  localparam realtime GRID     = 100.0;
  localparam realtime SAMPLE   = 0.001;

  logic clk;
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

  // Inputs are unknown until POWER_UP (1 ns), when por rises from x as the power-on cell
  // drives it and EN and CLK take their first values. The clear starts there, so unknown
  // outputs are counted from 1 ps after it. supply_good is given from time zero.
  initial begin
    supply_good = GOOD_AT_POWER_UP;
    clk = 1'bx;
    por = 1'bx;
    en  = EN_AT_POWER_UP ? 1'b1 : 1'bx;
    #POWER_UP;
    por = POR_USED;
    en  = EN_AT_POWER_UP;
    clk = 1'b0;
  end

  initial begin
    #(POWER_UP + CLOCK_START_NS);
    forever begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  end

  initial begin
    if (POR_USED) begin
      #(POWER_UP + POR_FALL_NS);
      por = 1'b0;
    end
  end

  initial begin
    if (!GOOD_AT_POWER_UP && GOOD_RISE_NS > 0.0) begin
      #(POWER_UP + GOOD_RISE_NS);
      supply_good = 1'b1;
    end
  end

  initial begin
    if (!EN_AT_POWER_UP && EN_RISE_NS > 0.0) begin
      #(POWER_UP + EN_RISE_NS);
      en = 1'b1;
    end
  end

  // sampling: 1 ps after power-up, after every edge of a port, and on a 100 ns grid
  initial begin
    samples    = 0;
    unknowns   = 0;
    ready_seen = 1'b0;
  end

  task automatic sample();
    samples++;
    unknowns += $countbits({bias_en, out_en, preset, preset_out, hold, boost, boost_full, ready}, 1'bx, 1'bz);
    if (ready === 1'b1) ready_seen = 1'b1;
  endtask

  initial begin
    #(POWER_UP + SAMPLE);
    fork
      forever #GRID if (!end_of_test) sample();
      forever @(clk or en or por or supply_good or bias_en or out_en or preset or preset_out or hold or boost or boost_full or ready) #SAMPLE if (!end_of_test) sample();
    join_none
    sample();
  end

endmodule

module sequencer_reset_tb;

  localparam realtime PERIOD   = 1.0e9 / 32768.0;
  localparam realtime TEST_END = 22.0e6;
  localparam int CASES         = 9;

  logic end_of_test = 1'b0;
  int   samples [CASES];
  int   unknowns [CASES];
  logic ready_seen [CASES];

  // EN high from time zero, por released after a 2 ms ramp
  sequencer_power_up #(.EN_AT_POWER_UP(1'b1), .POR_FALL_NS(2.0e6)) en_high (
    end_of_test, samples[0], unknowns[0], ready_seen[0]);

  // as above, with the clock starting only after the release
  sequencer_power_up #(.EN_AT_POWER_UP(1'b1), .POR_FALL_NS(2.0e6), .CLOCK_START_NS(2.5e6)) en_high_late_clock (
    end_of_test, samples[1], unknowns[1], ready_seen[1]);

  // EN high, por released 5 ns after a rising clock edge
  sequencer_power_up #(.EN_AT_POWER_UP(1'b1), .POR_FALL_NS(40.5 * PERIOD + 5.0)) en_high_release_after_edge (
    end_of_test, samples[2], unknowns[2], ready_seen[2]);

  // EN low at power-up, raised after the release
  sequencer_power_up #(.EN_AT_POWER_UP(1'b0), .POR_FALL_NS(2.0e6), .EN_RISE_NS(4.0e6)) en_low (
    end_of_test, samples[3], unknowns[3], ready_seen[3]);

  // EN low at power-up, raised while por is still high
  sequencer_power_up #(.EN_AT_POWER_UP(1'b0), .POR_FALL_NS(2.0e6), .EN_RISE_NS(1.0e6)) en_low_raised_under_por (
    end_of_test, samples[4], unknowns[4], ready_seen[4]);

  // EN low at power-up with por held low, as the co-simulation benches tie it
  sequencer_power_up #(.EN_AT_POWER_UP(1'b0), .POR_USED(1'b0), .EN_RISE_NS(1.0e6)) en_low_without_por (
    end_of_test, samples[5], unknowns[5], ready_seen[5]);

  // supply_good low from time zero, rising 3 ms after it with EN high
  sequencer_power_up #(.EN_AT_POWER_UP(1'b1), .POR_FALL_NS(2.0e6), .GOOD_AT_POWER_UP(1'b0), .GOOD_RISE_NS(3.0e6)) good_low_en_high (
    end_of_test, samples[6], unknowns[6], ready_seen[6]);

  // supply_good low throughout, EN raised after the release
  sequencer_power_up #(.EN_AT_POWER_UP(1'b0), .POR_FALL_NS(2.0e6), .EN_RISE_NS(4.0e6), .GOOD_AT_POWER_UP(1'b0)) good_low_throughout (
    end_of_test, samples[7], unknowns[7], ready_seen[7]);

  // supply_good low from time zero with por held low, rising after EN
  sequencer_power_up #(.EN_AT_POWER_UP(1'b0), .POR_USED(1'b0), .EN_RISE_NS(1.0e6), .GOOD_AT_POWER_UP(1'b0), .GOOD_RISE_NS(1.5e6)) good_low_without_por (
    end_of_test, samples[8], unknowns[8], ready_seen[8]);

  initial begin
    int total_samples;
    int total_unknowns;
    #TEST_END;
    end_of_test = 1'b1;
    total_samples  = 0;
    total_unknowns = 0;
    for (int index = 0; index < CASES; index++) begin
      $display("case %0d: %0d samples, %0d unknown", index, samples[index], unknowns[index]);
      total_samples  += samples[index];
      total_unknowns += unknowns[index];
      if (samples[index] < TEST_END / 200.0) $fatal(1, "case %0d took too few samples", index);
      if (ready_seen[index] !== 1'b1) $display("case %0d never reached ready", index);
    end
    $display("%0d samples", total_samples);
    $display("reset_unknowns = %0d", total_unknowns);
    $finish(0);
  end

endmodule
