// urchin_vco behavioural model, written by {{ command }} from the project's own ngspice runs; edit the generator, not this file
`timescale 1ps/1fs

module urchin_vco #(
    parameter CORNER = "{{ default.corner }}",
    parameter integer VCTRL_MV = {{ default.vctrl_mv }}
) (
    inout VPWR,
    inout VGND,
    input VCTRL,
    input EN,
    output OUT
);

    // latency of the first OUT edge and the half periods after it, in ps: the first two as measured from EN
    // rising, then the settled one
    real latency, first_half, second_half, half;
    reg level, running;
    integer edges;

    generate
{% for entry in entries %}
        {{ "if" if loop.first else "else if" }} (CORNER == "{{ entry.corner }}" && VCTRL_MV == {{ entry.vctrl_mv }}) begin : table_entry
            initial begin
                latency = {{ entry.latency_ps | ps }};
                first_half = {{ entry.first_half_ps | ps }};
                second_half = {{ entry.second_half_ps | ps }};
                half = {{ entry.half_ps | ps }};
            end
        end
{% endfor %}
        else begin : no_entry
            $error("urchin_vco: no table entry for this CORNER and VCTRL_MV");
        end
    endgenerate

    initial begin
        level = 1'b{{ rest }};
        running = 1'b0;
        edges = 0;
    end

    // EN low holds OUT at rest and stops the ring
    always @(negedge EN) begin
        disable first_edge;
        disable next_edge;
        running = 1'b0;
        edges = 0;
        level <= 1'b{{ rest }};
    end

    // the first edge follows EN by the table's latency, and the path delay below is never later; after an EN low
    // pulse too short for OUT to return to rest, the latency counts from its return, because a pending path delay
    // would swallow the toggle
    always begin : first_edge
        @(posedge EN);
        wait (OUT !== 1'b{{ 1 - rest }});
        #(latency);
        if (EN === 1'b1) begin
            running = 1'b1;
            level = ~level;
        end
    end

    // each later edge is timed from the previous OUT edge
    always @(OUT) begin : next_edge
        if (running && EN === 1'b1) begin
            edges = edges + 1;
            if (edges == 1)
                #(first_half);
            else if (edges == 2)
                #(second_half);
            else
                #(half);
            level = ~level;
        end
    end

    assign OUT = level;

    // the {{ default.corner }} delays at VCTRL {{ default.vctrl_mv }} mV, as in the macro Liberty; an SDF gives those of its
    // own setting, and without one a setting faster than this one keeps these delays as a floor
    specify
        (EN => OUT) = ({{ default_rise | ps }}, {{ default_fall | ps }});
    endspecify

endmodule
