// The model and the phase counter at one rail setting: a static rail or a
// rail with a tone. Every window that closes writes its code and the model's
// own edge count over the same samples.

`timescale 1ns / 1fs

module model_run #(
  parameter bit SUM_FEEDS_RESISTORS = 1
);

  real rail, level, tone_volts, tone_hz;
  int codes, skip, written = 0;
  string output_path;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic [14:0] ph;
  logic [8:0] code;
  logic code_valid, brownout;
  integer fd;

  hushrail_model #(.SUM_FEEDS_RESISTORS(SUM_FEEDS_RESISTORS)) model (
    .vrail(rail), .en(en), .ph(ph)
  );

  phase_counter counter (
    .clk(clk), .rst_n(rst_n), .en(en), .ph(ph), .threshold(9'd0),
    .code(code), .code_valid(code_valid), .brownout(brownout)
  );

  always #5 clk = !clk;

  // rail, updated every nanosecond
  initial begin
    if (!$value$plusargs("rail=%f", level)) $fatal(1, "model_run: no +rail");
    if (!$value$plusargs("tone_volts=%f", tone_volts)) tone_volts = 0.0;
    if (!$value$plusargs("tone_hz=%f", tone_hz)) tone_hz = 0.0;
    forever begin
      rail = level + tone_volts * $sin(6.283185307179586 * tone_hz * $realtime * 1e-9);
      #1;
    end
  end

  // reset, enable, record
  initial begin
    if (!$value$plusargs("codes=%d", codes)) $fatal(1, "model_run: no +codes");
    if (!$value$plusargs("skip=%d", skip)) skip = 8;
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "model_run: no +out");
    fd = $fopen(output_path, "w");
    if (fd == 0) $fatal(1, "model_run: cannot write %s", output_path);
    #20 rst_n = 1'b1;
    #10 en = 1'b1;
  end

  always @(posedge clk) begin
    if (code_valid) begin
      if (skip > 0) begin
        skip = skip - 1;
      end else begin
        $fdisplay(fd, "%0.3f %0d", $realtime, code);
        written = written + 1;
        if (written == codes) begin
          $fclose(fd);
          $finish;
        end
      end
    end
  end

endmodule
