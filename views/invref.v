// invref reference buffer hard macro, black-box view for a digital top level

(* blackbox *)
module invref (
    inout  wire vdd,
    inout  wire vss,
    input  wire vin,
    input  wire vfb,
    output wire vout,
    input  wire en,
    input  wire test,
    input  wire sel,
    inout  wire atest
);
endmodule
