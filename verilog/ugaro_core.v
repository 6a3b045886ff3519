// =============================================================================
// ugaro_core.v    Black box of the assembled Ugaro core
// =============================================================================
// The core is a hard analog macro. This module gives its pins to a chip's
// netlist and to place-and-route beside build/layout/ugaro_core.lef, and
// holds no function.
(* blackbox *)
module ugaro_core (
    // bond pads and balun primary
    inout  pad,
    inout  pad2,
    inout  p2,

    // balun secondary, coils and load tanks
    inout  g1,
    inout  g2,
    inout  ct,
    inout  src1,
    inout  src2,
    inout  d1,
    inout  d2,
    inout  o1,
    inout  o2,

    // differential output
    output outp,
    output outn,

    // supplies
    inout  vdd,
    inout  vss,

    // The macro sinks its 100 uA reference current at ibias, an analog input.
    input  ibias,

    // mode and trim
    input  dicke,
    input  hot,
    input  ext,
    input  en,
    input  trim0,
    input  trim1,
    input  trim2,
    input  trim3
);
endmodule
