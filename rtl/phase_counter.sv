// Phase counter of the droop monitor. Every clock we sample the ring phases,
// compare each sample with the one before and add up the phases that toggled,
// which is the number of ring edges in that clock. A 32-clock sinc1 window
// turns the edge count into code, and brownout compares code with threshold.
// code_valid and brownout are qualified only after eight whole windows since
// reset or enable; code is loaded at every window close, qualified or not,
// and keeps its last value while en is low.

`timescale 1ns / 1ps

module phase_counter #(
  parameter int PHASES = 15,
  parameter int CODE_BITS = 9,
  parameter int WINDOW_BITS = 5,
  parameter int QUALIFY_WINDOWS = 8
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 en,
  input  logic [PHASES-1:0]    ph,
  input  logic [CODE_BITS-1:0] threshold,
  output logic [CODE_BITS-1:0] code,
  output logic                 code_valid,
  output logic                 brownout
);

  localparam int TOGGLE_BITS = $clog2(PHASES + 1);
  localparam int QUALIFY_BITS = $clog2(QUALIFY_WINDOWS + 1);

  // synchronisers
  logic [1:0]        en_sync;
  logic [PHASES-1:0] ph_meta;
  logic [PHASES-1:0] ph_sample;
  logic              enabled;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync   <= '0;
      ph_meta   <= '0;
      ph_sample <= '0;
    end else begin
      en_sync   <= {en_sync[0], en};
      ph_meta   <= ph;
      ph_sample <= ph_meta;
    end
  end

  assign enabled = en_sync[1];

  // toggles since the previous sample
  logic [PHASES-1:0]      ph_previous;
  logic [PHASES-1:0]      toggled;
  logic [TOGGLE_BITS-1:0] toggles;

  assign toggled = ph_sample ^ ph_previous;

  always_comb begin
    toggles = '0;
    for (int i = 0; i < PHASES; i++) begin
      toggles = toggles + TOGGLE_BITS'(toggled[i]);
    end
  end

  // sinc1 window and qualification
  logic                    primed;
  logic [WINDOW_BITS-1:0]  slot;
  logic [CODE_BITS-1:0]    accumulator;
  logic [CODE_BITS-1:0]    window_sum;
  logic [QUALIFY_BITS-1:0] windows_closed;
  logic                    qualified;

  assign window_sum = accumulator + CODE_BITS'(toggles);
  assign qualified  = (windows_closed == QUALIFY_BITS'(QUALIFY_WINDOWS));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph_previous    <= '0;
      primed         <= 1'b0;
      slot           <= '0;
      accumulator    <= '0;
      windows_closed <= '0;
      code           <= '0;
      code_valid     <= 1'b0;
      brownout       <= 1'b0;
    end else if (!enabled) begin
      primed         <= 1'b0;
      slot           <= '0;
      accumulator    <= '0;
      windows_closed <= '0;
      code_valid     <= 1'b0;
      brownout       <= 1'b0;
    end else begin
      ph_previous <= ph_sample;
      code_valid  <= 1'b0;

      // The first sample has no predecessor, so it only loads ph_previous.
      if (!primed) begin
        primed <= 1'b1;
      end else if (slot == '1) begin
        slot        <= '0;
        accumulator <= '0;
        code        <= window_sum;
        if (qualified) begin
          code_valid <= 1'b1;
          brownout   <= (window_sum < threshold);
        end else begin
          windows_closed <= windows_closed + 1'b1;
        end
      end else begin
        slot        <= slot + 1'b1;
        accumulator <= window_sum;
      end
    end
  end

endmodule
