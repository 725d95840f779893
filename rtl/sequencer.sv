module sequencer #(
  parameter int PRESET_CYCLES     = 5,
  parameter int POR_PRESET_CYCLES = 512,
  parameter int BOOST_CYCLES      = 5,
  parameter int BOOST_FULL_CYCLES = 3
) (
  input  logic clk,
  input  logic en,
  input  logic por,
  output logic bias_en,
  output logic out_en,
  output logic preset,
  output logic boost,
  output logic boost_full,
  output logic ready
);

  localparam int LONGEST_PRESET = (PRESET_CYCLES > POR_PRESET_CYCLES) ? PRESET_CYCLES : POR_PRESET_CYCLES;
  localparam int LONGEST        = (LONGEST_PRESET > BOOST_CYCLES) ? LONGEST_PRESET : BOOST_CYCLES;
  localparam int COUNT_WIDTH    = (LONGEST > 1) ? $clog2(LONGEST) : 1;
  localparam logic [COUNT_WIDTH-1:0] LAST_PRESET     = COUNT_WIDTH'(PRESET_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] LAST_POR_PRESET = COUNT_WIDTH'(POR_PRESET_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] LAST_BOOST      = COUNT_WIDTH'(BOOST_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] LAST_BOOST_FULL = COUNT_WIDTH'(BOOST_FULL_CYCLES - 1);

  if (PRESET_CYCLES < 1) begin : g_bad_preset_count
    $error("PRESET_CYCLES must be at least 1");
  end
  if (POR_PRESET_CYCLES < PRESET_CYCLES) begin : g_bad_por_preset_count
    $error("POR_PRESET_CYCLES must be at least PRESET_CYCLES");
  end
  if (BOOST_CYCLES < 1) begin : g_bad_boost_count
    $error("BOOST_CYCLES must be at least 1");
  end
  if (BOOST_FULL_CYCLES < 1 || BOOST_FULL_CYCLES > BOOST_CYCLES) begin : g_bad_boost_full_count
    $error("BOOST_FULL_CYCLES must be from 1 to BOOST_CYCLES");
  end

  logic                   clear_n;
  logic                   cold;
  logic                   en_meta;
  logic                   en_sync;
  logic                   out_wait;
  logic                   out_on;
  logic [COUNT_WIDTH-1:0] count;
  logic                   long_done;
  logic                   released;
  logic                   boost_on;
  logic                   boost_full_on;
  logic                   boosted;

  // asynchronous clear
  assign clear_n = en & ~por;

  // The clear is released with no synchroniser of its own. This is safe because on the
  // first clock edge after the release every flop but en_meta loads the value it already
  // holds (the flops behind en_sync take its cleared output, the counter and the power-on
  // flag wait for en_sync), so only en_meta can go metastable, and en_sync resolves it.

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

  // output stage held off for two edges after bias_en while the bias starts
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      out_wait <= 1'b0;
      out_on   <= 1'b0;
    end else begin
      out_wait <= en_sync;
      out_on   <= out_wait;
    end
  end

  // The long preset ends at LAST_POR_PRESET whatever the flag holds, so a flag that
  // powers up unknown without por still gives a defined wake, the long one.
  assign long_done = en_sync & ~released & (count == LAST_POR_PRESET);

  // Power-on flag, set by por and cleared only by the release that ends a long preset, so
  // every por release is followed by one complete long preset whatever EN does meanwhile.
  // It is clocked, because read_slang maps no flop with two asynchronous loads.
  always_ff @(posedge clk or posedge por) begin
    if (por) begin
      cold <= 1'b1;
    end else if (long_done) begin
      cold <= 1'b0;
    end
  end

  // Preset count, then boost count on the same counter. Each boost level has a flop of its
  // own, so the analog switches see no gate glitch when the clear drops several flops.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count         <= '0;
      released      <= 1'b0;
      boost_on      <= 1'b0;
      boost_full_on <= 1'b0;
      boosted       <= 1'b0;
    end else if (en_sync && !released) begin
      if ((count == LAST_PRESET && !cold) || long_done) begin
        released      <= 1'b1;
        boost_on      <= 1'b1;
        boost_full_on <= 1'b1;
        count         <= '0;
      end else begin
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

  // the clear takes every flop on it to zero, so preset is taken inverted from the release flop
  assign bias_en    = en_sync;
  assign out_en     = out_on;
  assign preset     = ~released;
  assign boost      = boost_on;
  assign boost_full = boost_full_on;

  // ready rises on the edge that ends the boost, because one more cycle would take the
  // wake past 400 us when the synchroniser misses an edge
  assign ready = boosted;

endmodule
