// Testbench probe for ngspice d_cosim: writes the time of every rising edge
// of a ring phase, so the measurements can take frequency from edge times.

`timescale 1ns / 1ps

module edge_logger #(
  parameter string LOG = "edges.txt"
) (
  input  logic [0:0] in,
  output logic [0:0] out
);

  int log_file;

  assign out = in;

  initial log_file = $fopen(LOG, "w");

  always @(posedge in[0]) begin
    $fwrite(log_file, "%0.4f\n", $realtime);
    $fflush(log_file);
  end

endmodule
