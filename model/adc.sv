`timescale 1ns / 1ps

// Behavioural 10-bit SAR ADC of the pixel
module adc_model #(
    parameter real TOP  = 1.0,  // input that reads code 0, V
    parameter real SPAN = 0.5   // V
) (
    input  logic       convert,
    input  real        vin,
    output logic [9:0] code
);

  localparam real LSB = SPAN / 1024.0;

  real level;

  // the channel's output falls with signal, so codes count down from TOP
  always @(posedge convert) begin
    level = $floor((TOP - vin) / LSB);
    if (level < 0.0) code <= 10'd0;
    else if (level > 1023.0) code <= 10'd1023;
    else code <= 10'($rtoi(level));
  end

endmodule
