// urchin_vco behavioural model, written by urchin verilog --corner tt_027C_1v80 from the project's own ngspice runs; edit the generator, not this file
`timescale 1ps/1fs

module urchin_vco #(
    parameter CORNER = "tt_027C_1v80",
    parameter integer VCTRL_MV = 900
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
        if (CORNER == "tt_027C_1v80" && VCTRL_MV == 400) begin : table_entry
            initial begin
                latency = 4451397.978;
                first_half = 4386845.633;
                second_half = 4192926.173;
                half = 4335940.433;
            end
        end
        else if (CORNER == "tt_027C_1v80" && VCTRL_MV == 500) begin : table_entry
            initial begin
                latency = 343599.287;
                first_half = 342854.587;
                second_half = 336760.438;
                half = 338667.708;
            end
        end
        else if (CORNER == "tt_027C_1v80" && VCTRL_MV == 600) begin : table_entry
            initial begin
                latency = 31608.823;
                first_half = 32289.494;
                second_half = 30262.484;
                half = 31425.063;
            end
        end
        else if (CORNER == "tt_027C_1v80" && VCTRL_MV == 700) begin : table_entry
            initial begin
                latency = 4175.325;
                first_half = 4204.975;
                second_half = 4007.573;
                half = 4113.408;
            end
        end
        else if (CORNER == "tt_027C_1v80" && VCTRL_MV == 800) begin : table_entry
            initial begin
                latency = 1181.462;
                first_half = 1120.663;
                second_half = 1077.850;
                half = 1100.017;
            end
        end
        else if (CORNER == "tt_027C_1v80" && VCTRL_MV == 900) begin : table_entry
            initial begin
                latency = 635.600;
                first_half = 562.317;
                second_half = 541.033;
                half = 551.997;
            end
        end
        else if (CORNER == "tt_027C_1v80" && VCTRL_MV == 1000) begin : table_entry
            initial begin
                latency = 468.944;
                first_half = 394.114;
                second_half = 375.865;
                half = 385.172;
            end
        end
        else if (CORNER == "tt_027C_1v80" && VCTRL_MV == 1100) begin : table_entry
            initial begin
                latency = 405.747;
                first_half = 333.979;
                second_half = 313.322;
                half = 323.713;
            end
        end
        else if (CORNER == "tt_027C_1v80" && VCTRL_MV == 1200) begin : table_entry
            initial begin
                latency = 380.103;
                first_half = 310.528;
                second_half = 287.959;
                half = 299.263;
            end
        end
        else if (CORNER == "tt_027C_1v80" && VCTRL_MV == 1300) begin : table_entry
            initial begin
                latency = 367.470;
                first_half = 299.073;
                second_half = 275.469;
                half = 287.263;
            end
        end
        else if (CORNER == "tt_027C_1v80" && VCTRL_MV == 1400) begin : table_entry
            initial begin
                latency = 359.818;
                first_half = 292.171;
                second_half = 267.907;
                half = 280.032;
            end
        end
        else if (CORNER == "tt_027C_1v80" && VCTRL_MV == 1500) begin : table_entry
            initial begin
                latency = 354.658;
                first_half = 287.534;
                second_half = 262.812;
                half = 275.166;
            end
        end
        else if (CORNER == "tt_027C_1v80" && VCTRL_MV == 1600) begin : table_entry
            initial begin
                latency = 350.962;
                first_half = 284.218;
                second_half = 259.164;
                half = 271.685;
            end
        end
        else begin : no_entry
            $error("urchin_vco: no table entry for this CORNER and VCTRL_MV");
        end
    endgenerate

    initial begin
        level = 1'b1;
        generation = 0;
    end

    // EN low holds OUT at rest and ends the running edges
    always @(negedge EN) begin
        generation = generation + 1;
        level <= 1'b1;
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
            wait (OUT !== 1'b0);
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

    // the tt_027C_1v80 delays at VCTRL 900 mV, as in the macro Liberty; an SDF gives those of its
    // own setting, and without one a setting faster than this one keeps these delays as a floor
    specify
        (EN => OUT) = (1197.918, 635.600);
    endspecify

endmodule
