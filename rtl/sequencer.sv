module sequencer #(
  parameter int PRESET_CYCLES     = 5,
  parameter int POWER_UP_CYCLES   = 128,
  parameter int BOOST_CYCLES      = 5,
  parameter int BOOST_FULL_CYCLES = 3
) (
  input  logic clk,
  input  logic en,
  input  logic por,
  input  logic supply_good,
  output logic bias_en,
  output logic out_en,
  output logic preset,
  output logic preset_out,
  output logic hold,
  output logic boost,
  output logic boost_full,
  output logic ready
);

  localparam int LONGEST        = (PRESET_CYCLES > BOOST_CYCLES) ? PRESET_CYCLES : BOOST_CYCLES;
  localparam int COUNT_WIDTH    = (LONGEST > 1) ? $clog2(LONGEST) : 1;
  localparam int POWER_UP_WIDTH = (POWER_UP_CYCLES > 1) ? $clog2(POWER_UP_CYCLES) : 1;
  localparam logic [COUNT_WIDTH-1:0]    LAST_PRESET     = COUNT_WIDTH'(PRESET_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0]    LAST_BOOST      = COUNT_WIDTH'(BOOST_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0]    LAST_BOOST_FULL = COUNT_WIDTH'(BOOST_FULL_CYCLES - 1);
  localparam logic [POWER_UP_WIDTH-1:0] LAST_POWER_UP   = POWER_UP_WIDTH'(POWER_UP_CYCLES - 1);

  // the release must follow out_en (edge 4) and the two supply samples before it
  if (PRESET_CYCLES < 3) begin : g_bad_preset_count
    $error("PRESET_CYCLES must be at least 3");
  end
  if (POWER_UP_CYCLES < 1) begin : g_bad_power_up_count
    $error("POWER_UP_CYCLES must be at least 1");
  end
  if (BOOST_CYCLES < 1) begin : g_bad_boost_count
    $error("BOOST_CYCLES must be at least 1");
  end
  if (BOOST_FULL_CYCLES < 1 || BOOST_FULL_CYCLES > BOOST_CYCLES) begin : g_bad_boost_full_count
    $error("BOOST_FULL_CYCLES must be from 1 to BOOST_CYCLES");
  end

  logic                      clear_n;
  logic                      wake_clear_n;
  logic                      en_meta;
  logic                      en_sync;
  logic                      good_now;
  logic                      good_before;
  logic                      trusted;
  logic                      brown;
  logic                      run;
  logic                      supply_wait;
  logic                      counting;
  logic [POWER_UP_WIDTH-1:0] power_up_count;
  logic                      release_now;
  logic                      out_wait;
  logic                      out_on;
  logic                      driven;
  logic [COUNT_WIDTH-1:0]    count;
  logic                      released;
  logic                      boost_on;
  logic                      boost_full_on;
  logic                      boosted;

  // asynchronous clear
  assign clear_n = en & ~por;

  // The clear is released with no synchroniser of its own. This is safe because on the
  // first clock edge after the release every flop but en_meta and good_now loads a value
  // that the release cannot change (the flops behind en_sync take its cleared output,
  // trusted takes the cleared good_now, supply_wait takes the low en_sync), so only the two
  // sampling flops can go metastable, and each has a whole period to settle before its
  // output is used.

  // enable synchroniser
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // supply samples, trusted once one has been high since the clear
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      good_now    <= 1'b0;
      good_before <= 1'b0;
      trusted     <= 1'b0;
    end else begin
      good_now    <= supply_good;
      good_before <= good_now;
      trusted     <= trusted | good_now;
    end
  end

  // A brown-out clears the wake on the edge that samples supply_good low, at most one
  // period (31 us) after the fall, through the wake flops' asynchronous clear. The fall is
  // taken from the sample rather than from the pin so that a slow or noisy monitor output
  // reaches no clear input, and the clear then ends on a clock edge. brown cannot glitch
  // on an edge, since trusted only rises on an edge where good_now holds or falls. A
  // sample taken as supply_good crosses the threshold can leave good_now metastable for a
  // moment, and the clear then comes late by its settling time; this single-flop risk at
  // each brown-out buys the response on the first edge.
  assign brown        = trusted & ~good_now;
  assign wake_clear_n = clear_n & ~brown;
  assign run          = en_sync & ~brown;

  // Power-up count from a por release or from the edge after a brown-out ends. While the
  // wake is on, the count is held until supply_good has been sampled high since the clear,
  // because por can release during a sag with VDD still below the monitor's trip. With EN
  // low the monitor is off and the count runs freely.
  //
  // The hold goes through supply_wait rather than straight from en_sync and good_now,
  // because EN clears those at any moment and a count let go near an edge could load a mix
  // of two values. Only supply_wait can then go metastable, and it has a whole period to
  // settle. It is low whenever brown is high, so the count of a brown-out still starts on
  // the edge after it ends.
  //
  // por's release is not synchronised, since on its first edge supply_wait stays low and
  // only the count's low bit can change, and either value is a valid count. counting and
  // supply_wait power up low in a two-state simulator, so a co-simulation with por tied low
  // starts with the count done.
  always_ff @(posedge clk or posedge por) begin
    if (por) begin
      supply_wait    <= 1'b0;
      counting       <= 1'b1;
      power_up_count <= '0;
    end else begin
      supply_wait <= en_sync & ~trusted & ~good_now;
      if (brown) begin
        counting       <= 1'b1;
        power_up_count <= '0;
      end else if (counting && !supply_wait) begin
        if (power_up_count == LAST_POWER_UP) begin
          counting <= 1'b0;
        end
        power_up_count <= power_up_count + 1'b1;
      end
    end
  end

  // release once the wake's preset count, the power-up count and two high supply samples are in
  assign release_now = run & ~released & (count == LAST_PRESET) & ~counting & good_now & good_before;

  // Every wake flop below loads its cleared value on the edge that ends a brown-out, since
  // run is low before it, so it does not matter on which side of that edge the clear ends.
  // A flop that was to rise on the edge where a brown-out starts can pulse for the clear's
  // few gate delays before it drops.

  // output stage two edges after bias_en, and preset's middle node driven from there to the release
  always_ff @(posedge clk or negedge wake_clear_n) begin
    if (!wake_clear_n) begin
      out_wait <= 1'b0;
      out_on   <= 1'b0;
      driven   <= 1'b0;
    end else begin
      out_wait <= run;
      out_on   <= run & out_wait;
      if (release_now) begin
        driven <= 1'b0;
      end else begin
        driven <= run & out_wait & ~released;
      end
    end
  end

  // Preset count, then boost count on the same counter. Each boost level has a flop of its
  // own, so the analog switches see no gate glitch when the clear drops several flops.
  always_ff @(posedge clk or negedge wake_clear_n) begin
    if (!wake_clear_n) begin
      count         <= '0;
      released      <= 1'b0;
      boost_on      <= 1'b0;
      boost_full_on <= 1'b0;
      boosted       <= 1'b0;
    end else if (run && !released) begin
      if (release_now) begin
        released      <= 1'b1;
        boost_on      <= 1'b1;
        boost_full_on <= 1'b1;
        count         <= '0;
      end else if (count != LAST_PRESET) begin
        count <= count + 1'b1;
      end
    end else if (released && !boosted) begin
      if (count == LAST_BOOST_FULL) begin
        boost_full_on <= 1'b0;
      end
      if (count == LAST_BOOST) begin
        boost_on <= 1'b0;
        boosted  <= 1'b1;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

  // The clear takes every flop on it to zero, so preset and hold are taken inverted. en_sync
  // and released change on different edges of a wake, but when EN or por clears a released
  // wake they drop together and preset_out can pulse high for a gate delay.
  assign bias_en    = en_sync;
  assign out_en     = out_on;
  assign preset     = ~released;
  assign preset_out = en_sync & ~released;
  assign hold       = ~driven;
  assign boost      = boost_on;
  assign boost_full = boost_full_on;

  // ready rises on the edge that ends the boost, because one more cycle would take the
  // wake past 400 us when the synchroniser misses an edge
  assign ready = boosted;

endmodule
