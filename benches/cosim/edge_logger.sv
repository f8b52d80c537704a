// Testbench probe for ngspice d_cosim: writes the time of every rising edge
// of two ring phases, so the measurements can take frequency from edge
// times. ngspice hosts one Icarus simulation a run, so one probe serves both.

`timescale 1ns / 1ps

module edge_logger (
  // list order in the deck: closed-loop phase, open-loop phase
  input  logic [1:0] in,
  output logic [1:0] out
);

  int closed_file;
  int open_file;

  assign out = in;

  initial begin
    closed_file = $fopen("edges.txt", "w");
    open_file   = $fopen("edges_open.txt", "w");
  end

  always @(posedge in[1]) begin
    $fwrite(closed_file, "%0.4f\n", $realtime);
    $fflush(closed_file);
  end

  always @(posedge in[0]) begin
    $fwrite(open_file, "%0.4f\n", $realtime);
    $fflush(open_file);
  end

endmodule
