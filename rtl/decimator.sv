module decimator #(
    parameter int WIDTH = 14,
    parameter int RATIO = 20
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    da,
    input  logic                    db,
    output logic signed [WIDTH-1:0] word,
    output logic                    valid
);

  localparam int CLOCKS = RATIO / 2;
  localparam int PHASE_BITS = $clog2(CLOCKS);

  typedef logic signed [WIDTH-1:0] sample_t;

  // DA changes just after the rising edge, so it is taken half a clock later
  logic da_fall;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) da_fall <= 1'b0;
    else da_fall <= da;

  // bit 1 is +1 and bit 0 is -1
  sample_t first, second;
  assign first  = da_fall ? sample_t'(1) : sample_t'(-1);
  assign second = db ? sample_t'(1) : sample_t'(-1);

  // integrators, event A then event B within one clock. They wrap in WIDTH
  // bits, which the combs undo, because every word fits WIDTH bits.
  sample_t integrator1, integrator2, integrator3;
  sample_t half1, half2, half3;
  sample_t next1, next2, next3;

  always_comb begin
    half1 = integrator1 + first;
    half2 = integrator2 + half1;
    half3 = integrator3 + half2;
    next1 = half1 + second;
    next2 = half2 + next1;
    next3 = half3 + next2;
  end

  logic [PHASE_BITS-1:0] phase;
  logic last;
  assign last = phase == PHASE_BITS'(CLOCKS - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      phase  <= '0;
    end else begin
      integrator1 <= next1;
      integrator2 <= next2;
      integrator3 <= next3;
      phase  <= last ? '0 : phase + 1'b1;
    end

  // combs at the output rate
  sample_t delay1, delay2, delay3;
  sample_t comb1, comb2, comb3;

  always_comb begin
    comb1 = next3 - delay1;
    comb2 = comb1 - delay2;
    comb3 = comb2 - delay3;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word   <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= last;
      if (last) begin
        delay1 <= next3;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3;
      end
    end

endmodule
