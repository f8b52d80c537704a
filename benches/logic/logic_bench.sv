// Self-checking testbench of the phase counter around the real-number model.
// A reference, written from the counter's rules, follows the enable
// synchroniser, the first-sample load, the 32-clock windows and the
// eight-window qualification. Every window's code is held against the
// model's own edge count between the same samples, and code_valid and
// brownout against the reference. The first case is the reset test.

`timescale 1ns / 1fs

module logic_bench;

  real rail;
  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n;
  logic en = 1'b0;
  logic [8:0] threshold = 9'd119;
  logic [14:0] ph;
  logic [8:0] code;
  logic code_valid, brownout;

  hushrail_model #(.SEED(7)) model (.vrail(rail), .en(en), .ph(ph));

  phase_counter counter (
    .clk(clk), .rst_n(rst_n), .en(en), .ph(ph), .threshold(threshold),
    .code(code), .code_valid(code_valid), .brownout(brownout)
  );

  always #5 if (clock_running || clk) clk = !clk;

  // model edges at every clock edge since the start
  localparam int HISTORY = 64;
  longint edges_at [0:HISTORY-1];
  longint clocks = 0;
  always @(posedge clk) begin
    edges_at[clocks % HISTORY] = model.edges;
    clocks++;
  end

  function automatic longint edges_before(input int back);
    return edges_at[(clocks - 1 - back) % HISTORY];
  endfunction

  // reference
  logic [1:0] enable_sync;
  logic reference_primed;
  int reference_slot, reference_closed;
  logic expect_valid, expect_brownout, window_closed, reference_enabled;
  longint expect_code;
  bit check_code = 1'b1;

  always @(posedge clk or negedge rst_n) begin
    window_closed <= 1'b0;
    if (!rst_n) begin
      enable_sync <= 2'b00;
      reference_primed <= 1'b0;
      reference_slot <= 0;
      reference_closed <= 0;
      expect_valid <= 1'b0;
      expect_brownout <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[0], en};
      expect_valid <= 1'b0;
      if (!enable_sync[1]) begin
        reference_primed <= 1'b0;
        reference_slot <= 0;
        reference_closed <= 0;
        expect_brownout <= 1'b0;
      end else if (!reference_primed) begin
        reference_primed <= 1'b1;
      end else if (reference_slot == 31) begin
        // The window holds the edges between the samples taken two and 34
        // clocks before this one.
        reference_slot <= 0;
        window_closed <= 1'b1;
        expect_code <= edges_before(2) - edges_before(34);
        if (reference_closed == 8) begin
          expect_valid <= 1'b1;
          expect_brownout <= (edges_before(2) - edges_before(34)) < threshold;
        end else begin
          reference_closed <= reference_closed + 1;
        end
      end else begin
        reference_slot <= reference_slot + 1;
      end
    end
  end

  // checks, half a clock after each edge
  int failures = 0, unknown_bits = 0, windows_checked = 0, valid_codes = 0;
  string case_name = "reset";

  task automatic fail(input string what);
    failures++;
    $display("logic_bench: FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
  endtask

  always @(negedge clk) begin
    for (int k = 0; k < 9; k++) if ($isunknown(code[k])) unknown_bits++;
    if ($isunknown(code_valid)) unknown_bits++;
    if ($isunknown(brownout)) unknown_bits++;
    if (rst_n === 1'b1) begin
      if (code_valid !== expect_valid)
        fail($sformatf("code_valid %b, expected %b", code_valid, expect_valid));
      if (brownout !== expect_brownout)
        fail($sformatf("brownout %b, expected %b (code %0d, threshold %0d)",
                       brownout, expect_brownout, code, threshold));
      if (window_closed && !check_code)
        $display("logic_bench: %s, window not held: code %0d, model edges %0d",
                 case_name, code, expect_code);
      if (window_closed && check_code) begin
        windows_checked++;
        if (code_valid) valid_codes++;
        if (code !== expect_code[8:0])
          fail($sformatf("code %0d, model edges %0d", code, expect_code));
      end
    end
  end

  task automatic windows(input int count);
    repeat (32 * count) @(posedge clk);
  endtask

  initial begin
    int start_failures;
    if (!$test$plusargs("model_parameters")) $fatal(1, "logic_bench: no +model_parameters");
    rail = 1.20;

    // Reset test: reset asserted from an unknown state while en toggles.
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    repeat (4) begin
      #23 en = !en;
    end
    en = 1'b0;
    #37 rst_n = 1'b1;
    repeat (12) @(posedge clk) en = !en;
    en = 1'b0;
    windows(1);
    $display("logic_bench: case %s, %0d unknown output bits", case_name, unknown_bits);

    // Normal operation from a monitor disabled with 8 phases high.
    case_name = "enable at 1.20 V";
    if ($countones(ph) != 8) fail($sformatf("%0d phases high while disabled", $countones(ph)));
    en = 1'b1;
    windows(20);

    case_name = "rail steps through the threshold";
    rail = 0.95; windows(4);
    rail = 1.10; windows(4);
    rail = 0.90; windows(4);
    rail = 1.40; windows(4);

    case_name = "threshold at the rails";
    threshold = 9'd0; windows(3);
    threshold = 9'd511; windows(3);

    case_name = "threshold at the code";
    rail = 1.00; windows(4);
    threshold = code; windows(6);
    threshold = code + 1; windows(6);
    threshold = code - 1; windows(6);
    threshold = 9'd119;

    case_name = "reset while running";
    rail = 1.20;
    #3 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    windows(12);

    case_name = "enable dropped and raised";
    en = 1'b0; windows(3);
    en = 1'b1; windows(12);

    case_name = "enable for one clock";
    en = 1'b0; windows(2);
    @(posedge clk) en = 1'b1;
    @(posedge clk) en = 1'b0;
    windows(3);
    en = 1'b1; windows(12);

    // A clock stop of 200 ns lets phases toggle twice between samples, so
    // the window that holds it is not held against the edges.
    case_name = "clock stopped and restarted";
    @(negedge clk) clock_running = 1'b0;
    check_code = 1'b0;
    #200 clock_running = 1'b1;
    windows(2);
    check_code = 1'b1;
    windows(4);

    $display("logic_bench: %0d windows checked, %0d of them valid", windows_checked, valid_codes);
    if (windows_checked < 80 || valid_codes < 50) fail("too few windows checked");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_bits);
    $display("logic_bench: done");
    $finish;
  end

endmodule
