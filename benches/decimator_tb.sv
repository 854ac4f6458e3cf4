`timescale 1ns / 1ps

module decimator_tb;

  localparam real PERIOD = 200.0;

  logic clk = 1'b0;
  logic clk_late;
  logic rst_n = 1'b1;
  logic da = 1'b0;
  logic db = 1'b0;
  logic signed [13:0] word;
  logic valid;

  real da_delay = 3.0;
  real db_delay = 3.0;
  real skew = 0.0;
  string stimulus;
  integer file;
  integer pairs = 0;
  integer words = 0;
  logic bit_a, bit_b;

  // the decimator's clock may arrive late against the modulator's
  always @(clk) clk_late <= #(skew) clk;

  decimator dut (
      .clk(clk_late),
      .rst_n,
      .da,
      .db,
      .word,
      .valid
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk_late)
    if (valid === 1'b1 || valid === 1'bx || valid === 1'bz) begin
      $display("word %b %b", valid, word);
      words = words + 1;
    end

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "no +stimulus file");
    void'($value$plusargs("da_delay=%f", da_delay));
    void'($value$plusargs("db_delay=%f", db_delay));
    void'($value$plusargs("skew=%f", skew));
    file = $fopen(stimulus, "r");
    if (file == 0) $fatal(1, "cannot open %s", stimulus);
    #1 rst_n = 1'b0;

    // reset released between the first rising edge and its falling edge
    @(posedge clk);
    fork
      #(PERIOD / 4) rst_n = 1'b1;
    join_none

    // one pair a clock: DA just after the rising edge, DB just after the falling edge
    while ($fscanf(file, "%b %b\n", bit_a, bit_b) == 2) begin
      #(da_delay) da = bit_a;
      @(negedge clk);
      #(db_delay) db = bit_b;
      @(posedge clk);
      pairs = pairs + 1;
    end
    $fclose(file);

    // the last word is latched at the next rising edge and seen at the one after
    #(2 * PERIOD);
    $display("end pairs %0d words %0d", pairs, words);
    $finish;
  end

endmodule
