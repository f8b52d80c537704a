// Testbench wrapper for ngspice d_cosim: 32 phase counters whose resets
// release one clock apart, so together they see every window placement.
// Each window close is written to a log for the measurements, copy 0 is
// driven back into the circuit, and the rising edges of ph[0] are logged
// too, because ngspice hosts one Icarus simulation a run.

`timescale 1ns / 1ps

module phase_counter_bank #(
  parameter int COPIES = 32,
  parameter int THRESHOLD = 119,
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
    phase_counter counter (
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

endmodule
