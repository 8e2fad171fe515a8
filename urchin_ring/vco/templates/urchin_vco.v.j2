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
    reg level;
    integer generation;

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
        generation = 0;
    end

    // EN low holds OUT at rest and ends the running edges
    always @(negedge EN) begin
        generation = generation + 1;
        level <= 1'b{{ rest }};
    end

    always @(posedge EN) begin
        generation = generation + 1;
        fork
            edges(generation);
        join_none
    end

    // the first edge follows EN by the table's latency, and the path delay below is never later; after an EN low
    // pulse too short for OUT to return to rest, the latency counts from its return, because a pending path delay
    // would swallow the toggle
    task automatic edges(input integer started);
        integer count;
        begin
            wait (OUT !== 1'b{{ 1 - rest }});
            #(latency);
            count = 0;
            while (started == generation && EN === 1'b1) begin
                level = ~level;

                // each later edge is timed from OUT's own edge, which a path delay can hold back; a level wait,
                // unlike @(OUT), cannot miss an OUT update that falls in this time step
                wait (OUT === level);
                count = count + 1;
                if (count == 1)
                    #(first_half);
                else if (count == 2)
                    #(second_half);
                else
                    #(half);
            end
        end
    endtask

    assign OUT = level;

    // the {{ default.corner }} delays at VCTRL {{ default.vctrl_mv }} mV, as in the macro Liberty; an SDF gives those of its
    // own setting, and without one a setting faster than this one keeps these delays as a floor
    specify
        (EN => OUT) = ({{ default_rise | ps }}, {{ default_fall | ps }});
    endspecify

endmodule
