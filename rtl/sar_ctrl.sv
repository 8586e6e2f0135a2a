// Conversion control of sar_adc.
//
// A ring of ten flip-flops marks the bit cycle: bit k is high during clock k, clock 9 and the high
// half of clock 0 sample, and clocks 1 to 8 convert. Bit 0 loads NOR(bits 0 to 8), so any state
// reaches the single ten-state cycle within nine clocks. The comparator decision is registered at
// every rising edge and selects the transfer unit of the next integration; at the clock 9 edge the
// code is loaded and EOC is raised for one clock, unless the result must be dropped.

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fast,
    input  logic       comp,
    output logic       track,
    output logic       integrate_en,
    output logic       compare_en,
    output logic       decision,
    output logic       fast_bias,
    output logic [7:0] data,
    output logic       eoc
);

  localparam int WarmUpConversions = 2;

  // reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // bit-cycle ring
  logic [9:0] ring;
  logic [9:0] ring_next;

  assign ring_next = {ring[8:0], ~|ring[8:0]};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) ring <= 10'b10_0000_0000;
    else ring <= ring_next;
  end

  // phase requests, registered from the next ring state so that none glitches at an edge
  logic sample_q;
  logic integrate_q;
  logic compare_q;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sample_q    <= 1'b1;
      integrate_q <= 1'b0;
      compare_q   <= 1'b0;
    end else begin
      sample_q    <= ring_next[9] | ring_next[0];
      integrate_q <= |ring_next[8:2];
      compare_q   <= |ring_next[8:1];
    end
  end

  // The falling edge of clock 0 ends sampling. A falling-edge register holds that moment, so
  // track is the AND of two flip-flops that never switch together.
  logic flip_q;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) flip_q <= 1'b0;
    else flip_q <= ring[0];
  end

  assign track        = sample_q & ~flip_q;
  assign integrate_en = integrate_q;
  assign compare_en   = compare_q;

  // decisions
  logic       decision_q;
  logic [7:1] bits_q;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      decision_q <= 1'b0;
      bits_q     <= '0;
    end else begin
      decision_q <= comp;
      for (int k = 1; k <= 7; k++) begin
        if (ring[8 - k]) bits_q[k] <= comp;
      end
    end
  end

  assign decision = decision_q;

  // FAST is taken at the start of sampling, so the bias only changes during auto-zero
  // It follows the pin during reset too, so the first conversion already runs on the chosen bias.
  logic fast_q;

  always_ff @(posedge clk) begin
    if (!reset_n || ring[8]) fast_q <= fast;
  end

  assign fast_bias = fast_q;

  // Results are dropped for the first two conversions after reset: the first refreshes Cls, and
  // the auto-zero before the second puts X back at its level. A conversion that ends with FAST
  // already changed is dropped too, because the next one still runs on the old bias.
  logic [1:0] warm_count;
  logic       result_valid;
  logic [7:0] data_q;
  logic       eoc_q;

  assign result_valid = (warm_count == 2'(WarmUpConversions)) && (fast == fast_q);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      warm_count <= '0;
      data_q     <= '0;
      eoc_q      <= 1'b0;
    end else begin
      eoc_q <= 1'b0;
      if (ring[8]) begin
        if (warm_count != 2'(WarmUpConversions)) warm_count <= warm_count + 2'd1;
        if (result_valid) begin
          data_q <= {bits_q, comp};
          eoc_q  <= 1'b1;
        end
      end
    end
  end

  assign data = data_q;
  assign eoc  = eoc_q;

endmodule
