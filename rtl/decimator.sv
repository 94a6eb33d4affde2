// Sinc3 decimator by 128

module decimator (
  input  logic        clk,
  input  logic        enable,
  input  logic        ready,
  input  logic        bitstream,
  output logic [21:0] word,
  output logic        strobe,
  output logic        valid
);

  localparam int RATIO = 128;
  localparam int WAKE_CYCLES = 41;
  localparam int SPAN = 3 * (RATIO - 1) + 1;

  // The integrators delay the sum by two cycles, so a word is taken three
  // cycles after its newest bit. It is valid when its oldest bit follows the
  // 2 us wake, counted from the synchronised release.
  localparam int SETTLE = WAKE_CYCLES + SPAN + 2;

  logic        released;
  logic [1:0]  sync;
  logic        run;
  logic [6:0]  phase;
  logic [8:0]  wake_count;
  logic [21:0] integ1, integ2, integ3;
  logic [21:0] delay1, delay2, delay3;
  logic [21:0] comb1, comb2, comb3;
  logic        dump;

  // Release synchroniser
  // Enable low or ready low clears both flops at once, with or without a
  // clock, and the release reaches the rest of the logic only through them.
  // ready is low through a supply ramp, so a power-up with enable already
  // high clears the logic too.
  assign released = enable & ready;

  always_ff @(posedge clk or negedge released)
    if (!released)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  assign run = sync[1];

  // Decimation phase
  always_ff @(posedge clk or negedge run)
    if (!run)
      phase <= '0;
    else
      phase <= phase + 7'd1;

  assign dump = (phase == 7'(RATIO - 1));

  // Wake and filter fill
  always_ff @(posedge clk or negedge run)
    if (!run)
      wake_count <= '0;
    else if (wake_count != 9'(SETTLE))
      wake_count <= wake_count + 9'd1;

  // Integrators
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + 22'(bitstream);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end

  // Combs at the output rate
  // Every sum wraps modulo 2^22, which the output range 0 to 2^21 fits.
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word   <= '0;
      strobe <= 1'b0;
      valid  <= 1'b0;
    end else begin
      strobe <= dump;
      if (dump) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3;
        if (wake_count == 9'(SETTLE))
          valid <= 1'b1;
      end
    end

endmodule
