// Logic stand-in for the macro, read only by the equivalence check. equiv_simple never compares the inputs of a
// blackbox, so OUT must depend on both EN and VCTRL for a rewired or swapped macro pin to change an output.
// OUT rests high while EN is low, as the macro's does.
module urchin_vco (
    input  wire VCTRL,
    input  wire EN,
    output wire OUT
);
    assign OUT = !EN | VCTRL;
endmodule
