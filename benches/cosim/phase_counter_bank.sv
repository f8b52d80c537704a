// Testbench wrapper for ngspice d_cosim: 32 phase counters whose resets
// release one clock apart, so together they see every window placement.
// Each window close is written to a log for the measurements, copy 0 is
// driven back into the circuit, and the rising edges of ph[0] are logged
// too, because ngspice hosts one Icarus simulation a run. Every clock we
// also log the ring edges counted from the phases themselves, beside the
// toggles that copy 0 takes from its samples.

`timescale 1ns / 1ps

module phase_counter_bank #(
  parameter int COPIES = 32,
  parameter int THRESHOLD = 116,
  parameter int QUALIFY_WINDOWS = 8,
  parameter string LOG = "phase_counter_bank.log"
) (
  // list order in the deck: rst_n en clk ph14 .. ph0
  input  logic [17:0] in,
  // list order in the deck: code8 .. code0 code_valid brownout
  output logic [10:0] out
);

  logic        rst_n;
  logic        en;
  logic        clk;
  logic [14:0] ph;

  assign {rst_n, en, clk, ph} = in;

  // staggered reset releases
  logic [COPIES-1:0] released;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) released <= '0;
    else        released <= {released[COPIES-2:0], 1'b1};
  end

  logic [8:0] code       [COPIES];
  logic       code_valid [COPIES];
  logic       brownout   [COPIES];

  for (genvar k = 0; k < COPIES; k++) begin : copies
    phase_counter #(.QUALIFY_WINDOWS(QUALIFY_WINDOWS)) counter (
      .clk        (clk),
      .rst_n      (released[k]),
      .en         (en),
      .ph         (ph),
      .threshold  (9'(THRESHOLD)),
      .code       (code[k]),
      .code_valid (code_valid[k]),
      .brownout   (brownout[k])
    );
  end

  assign out = {code[0], code_valid[0], brownout[0]};

  // window log
  // A window closes on the edge where an enabled, primed counter has slot 31.
  // The line is written on the falling edge that follows, once code and the
  // flag have settled, and names the close edge counted from rst_n (edge 1 is
  // the first rising edge with rst_n high).
  int edge_count;
  int log_file;

  initial begin
    log_file = $fopen(LOG, "w");
    $fwrite(log_file, "# copy close_edge code code_valid brownout\n");
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) edge_count <= 0;
    else        edge_count <= edge_count + 1;
  end

  for (genvar k = 0; k < COPIES; k++) begin : loggers
    logic closing;
    int   close_edge;

    always @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        closing <= 1'b0;
      end else begin
        closing    <= released[k] && copies[k].counter.enabled
                      && copies[k].counter.primed && copies[k].counter.slot == 5'h1f;
        close_edge <= edge_count + 1;
      end
    end

    always @(negedge clk) begin
      if (closing) begin
        $fwrite(log_file, "%0d %0d %0d %0d %0d\n", k, close_edge, code[k],
                code_valid[k], brownout[k]);
        $fflush(log_file);
      end
    end
  end

  // edge log of ph[0]
  int edge_file;

  initial edge_file = $fopen("edges.txt", "w");

  always @(posedge ph[0]) begin
    $fwrite(edge_file, "%0.4f\n", $realtime);
    $fflush(edge_file);
  end

  // ring edges of every phase, both directions
  int      phase_edges = 0;
  realtime last_edge = -1.0;
  realtime shortest_gap = -1.0;

  for (genvar i = 0; i < 15; i++) begin : phase_edge_counters
    always @(posedge ph[i] or negedge ph[i]) begin
      phase_edges++;
      if (last_edge >= 0.0 && (shortest_gap < 0.0 || $realtime - last_edge < shortest_gap))
        shortest_gap = $realtime - last_edge;
      last_edge = $realtime;
    end
  end

  // edge count log
  // One line a rising clock edge: the edges since the previous clock edge,
  // the toggles that copy 0 adds on this edge, whether it adds them (enabled
  // and primed), and the shortest time between two ring edges in ps (-1 with
  // fewer than two). The line waits one delta so that a phase edge at the
  // very time of the clock edge is counted before it, as the flip-flops
  // sample it.
  int   count_file;
  int   edges_before = 0;
  int   clock_edge;
  int   clock_toggles;
  logic clock_summing;

  initial begin
    count_file = $fopen("edge_counts.txt", "w");
    $fwrite(count_file, "# edge phase_edges toggles summing shortest_gap_ps\n");
  end

  always @(posedge clk) begin
    clock_edge    = edge_count + 1;
    clock_toggles = int'(copies[0].counter.toggles);
    clock_summing = copies[0].counter.enabled && copies[0].counter.primed;
    #0;
    if (rst_n) begin
      $fwrite(count_file, "%0d %0d %0d %0d %0.1f\n", clock_edge, phase_edges - edges_before,
              clock_toggles, clock_summing, shortest_gap < 0.0 ? -1.0 : 1000.0 * shortest_gap);
      $fflush(count_file);
    end
    edges_before = phase_edges;
    shortest_gap = -1.0;
  end

endmodule
