// Testbench top that replays the counter inputs of an analog run into the
// phase counter bank. The bank drives nothing back into the circuit, so the
// staircase and wake-up decks write the threshold crossings of rst, en, clk
// and the 15 phases, and the bank runs on them here instead of inside
// ngspice. Each line of crossings.txt is 'time_ns bit level', bit 17 to 0
// in the bank's input order (rst_n, en, clk, ph[14:0]).

`timescale 1ns / 1ps

module phase_replay #(
  parameter int QUALIFY_WINDOWS = 8,
  parameter string EVENTS = "crossings.txt"
);

  logic [17:0] in = '0;
  logic [10:0] out;

  phase_counter_bank #(.QUALIFY_WINDOWS(QUALIFY_WINDOWS)) bank (
    .in  (in),
    .out (out)
  );

  initial begin
    int  file;
    int  fields;
    int  bit_index;
    int  level;
    int  events;
    real time_ns;

    file = $fopen(EVENTS, "r");
    if (file == 0) $fatal(1, "phase_replay: cannot open %s", EVENTS);

    events = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%f %d %d\n", time_ns, bit_index, level);
      if (fields != 3 || bit_index < 0 || bit_index > 17 || level < 0 || level > 1)
        $fatal(1, "phase_replay: bad line %0d in %s", events + 1, EVENTS);
      // the simulator's 1 ps grid may already stand a fraction past time_ns
      if (time_ns < $realtime - 0.001)
        $fatal(1, "phase_replay: time goes back at line %0d of %s", events + 1, EVENTS);
      if (time_ns > $realtime) #(time_ns - $realtime);
      in[bit_index] = level[0];
      events++;
    end
    $fclose(file);

    if (events == 0) $fatal(1, "phase_replay: %s holds no event", EVENTS);
    #1;
    $display("phase_replay: %0d events", events);
    $finish;
  end

endmodule
