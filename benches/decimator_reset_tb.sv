`timescale 1ns / 1ps

module decimator_reset_tb;

  localparam real PERIOD = 200.0;
  localparam int CLOCKS = 100;
  localparam int SEED = 20261220;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic da = 1'bx;
  logic db = 1'bx;
  logic signed [13:0] word;
  logic valid;

  integer unknown = 0;
  integer samples = 0;
  integer seed = SEED;

  decimator dut (
      .clk,
      .rst_n,
      .da,
      .db,
      .word,
      .valid
  );

  always #(PERIOD / 2) clk = ~clk;

  function automatic int unknown_bits(logic [14:0] value);
    int count = 0;
    for (int i = 0; i < 15; i++) if (value[i] === 1'bx || value[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic check;
    unknown = unknown + unknown_bits({valid, word});
    samples = samples + 1;
  endtask

  initial begin
    // inputs unknown until the modulator runs, reset asserted over two clocks
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(PERIOD / 4) begin
      rst_n = 1'b1;
      da = $random(seed);
      db = $random(seed);
    end
    check();

    // every output bit just after each edge and just before the next
    repeat (CLOCKS) begin
      @(negedge clk) #1 check();
      db = $random(seed);
      #(PERIOD / 2 - 2) check();
      @(posedge clk) #1 check();
      da = $random(seed);
      #(PERIOD / 2 - 2) check();
    end

    $display("reset test: %0d samples of 15 output bits after release", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
