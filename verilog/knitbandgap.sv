// hard macro, placed from its LEF and GDS
(* blackbox *)
module knitbandgap (
    inout wire VDD,
    inout wire VSS,
    // analog output, 600 mV after trim and unbuffered
    output wire VREF,
    input wire TRIM0,
    input wire TRIM1,
    input wire TRIM2,
    input wire TRIM3,
    input wire TRIM4,
    input wire TRIM5,
    input wire SLOPE0,
    input wire SLOPE1,
    input wire SLOPE2,
    input wire SLOPE3,
    input wire SLOPE4,
    input wire PD
);
endmodule
