// the design with a second driver on the macro enable
module enable_select (
    input  wire enable,
    input  wire power_good,
    input  wire vctrl,
    input  wire reference_clock,
    input  wire select_reference,
    output wire clock_out,
    output wire vco_enabled,
    output wire vco_selected,
    output wire reference_selected
);
    wire vco_enable;
    wire vco_clock;
    wire clock_selected;

    // enable gate
    assign vco_enable = enable & power_good;
    assign vco_enable = enable;

    urchin_vco u_vco (
        .VCTRL(vctrl),
        .EN(vco_enable),
        .OUT(vco_clock)
    );

    // clock select and buffer
    assign clock_selected = select_reference ? reference_clock : vco_clock;

    sky130_fd_sc_hd__clkbuf_8 u_clock_buffer (
        .A(clock_selected),
        .X(clock_out)
    );

    // status
    sky130_fd_sc_hd__buf_4 u_enabled_buffer (
        .A(vco_enable),
        .X(vco_enabled)
    );

    sky130_fd_sc_hd__inv_8 u_vco_selected_driver (
        .A(select_reference),
        .Y(vco_selected)
    );

    sky130_fd_sc_hd__buf_4 u_reference_selected_buffer (
        .A(select_reference),
        .X(reference_selected)
    );
endmodule
