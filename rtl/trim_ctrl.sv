// Trim code register and switch decoder
`timescale 1ns / 1ps

module trim_ctrl (
    input  logic       clk_gated,
    input  logic       rst_n,
    input  logic       trim_we,
    input  logic [4:0] trim_code,
    output logic [8:0] steer
);

  localparam logic [4:0] CODE_RESET = 5'd12;
  localparam logic [8:0] STEER_RESET = 9'b000011100;

  logic       clk;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic       write_pending;
  logic       enable_latched;
  logic       clk_write;
  logic [4:0] code;
  logic [2:0] segments;
  logic [6:0] thermometer;

  // Recover the pin clock
  // clk_gated is the pin clock inverted while awake and held low in sleep,
  // so clk is the pin clock awake and held high in sleep.
  assign clk = ~clk_gated;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Hold the gate open for the write and the cycle after
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) write_pending <= 1'b0;
    else          write_pending <= trim_we;

  // Gate the clock
  always_latch
    if (!clk) enable_latched = trim_we | write_pending;

  assign clk_write = clk & enable_latched;

  // Store the code
  always_ff @(posedge clk_write or negedge reset_n)
    if (!reset_n)     code <= CODE_RESET;
    else if (trim_we) code <= trim_code;

  // Decode to the switches
  assign segments = code[4:2];

  always_comb
    for (int k = 1; k <= 7; k++)
      thermometer[k - 1] = segments >= 3'(k);

  // Register the switches
  // The reset is asynchronous because the clock may be idle after a supply ramp.
  always_ff @(posedge clk_write or negedge reset_n)
    if (!reset_n) steer <= STEER_RESET;
    else          steer <= {thermometer, code[1:0]};

endmodule
