// vga: three-Gm-cell baseband VGA, ports only, for netlisting at chip level
module vga (
    input  wire INP,
    input  wire INM,
    output wire OUTP,
    output wire OUTM,
    input  wire VC,
    input  wire VCM,
    input  wire IREF,
    input  wire B1,
    input  wire B0,
    input  wire PD,
    inout  wire VDD,
    inout  wire VSS
);
endmodule
