module sequencer #(
  parameter int PRESET_CYCLES = 5
) (
  input  logic clk,
  input  logic en,
  output logic bias_en,
  output logic preset,
  output logic ready
);

  localparam int COUNT_WIDTH = (PRESET_CYCLES > 1) ? $clog2(PRESET_CYCLES) : 1;
  localparam logic [COUNT_WIDTH-1:0] LAST_COUNT = COUNT_WIDTH'(PRESET_CYCLES - 1);

  if (PRESET_CYCLES < 1) begin : g_bad_count
    $error("PRESET_CYCLES must be at least 1");
  end

  logic                   clear_n;
  logic                   en_meta;
  logic                   en_sync;
  logic [COUNT_WIDTH-1:0] count;
  logic                   released;
  logic                   ready_q;

  // asynchronous clear
  assign clear_n = en;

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

  // preset count
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count    <= '0;
      released <= 1'b0;
    end else if (en_sync && !released) begin
      if (count == LAST_COUNT) begin
        released <= 1'b1;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      ready_q <= 1'b0;
    end else begin
      ready_q <= released;
    end
  end

  // every flop clears to zero, so preset is taken inverted from the release flop
  assign bias_en = en_sync;
  assign preset  = ~released;
  assign ready   = ready_q;

endmodule
