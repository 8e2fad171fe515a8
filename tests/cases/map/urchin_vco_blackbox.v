// the macro as a blackbox, in place of the logic stand-in, to show what equiv_simple then misses
(* blackbox *)
module urchin_vco (
    input  wire VCTRL,
    input  wire EN,
    output wire OUT
);
endmodule
