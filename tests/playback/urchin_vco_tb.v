// playback of the urchin_vco model, run by urchin_ring.vco.playback with these defines:
// CORNER, VCTRL_MV, EDGES (OUT edges to record), SETTLE (ps before EN rises), LIMIT (ps after it) and, with
// -gspecify, SDF (file)
`timescale 1ps/1fs

module urchin_vco_tb;
    reg en;
    wire out;
    supply1 vpwr;
    supply0 vgnd;
    integer edges;
    realtime enabled;

    urchin_vco #(.CORNER(`CORNER), .VCTRL_MV(`VCTRL_MV)) u_vco (
        .VPWR(vpwr), .VGND(vgnd), .VCTRL(1'b0), .EN(en), .OUT(out));

`ifdef SDF
    // annotated from this scope, so the SDF names the instance u_vco
    initial $sdf_annotate(`SDF);
`endif

    initial begin
        edges = 0;
        en = 1'b0;
        #(`SETTLE);
        $display("REST %b", out);
        enabled = $realtime;
        en = 1'b1;
        #(`LIMIT);
        $display("LIMIT %0d edges", edges);
        $finish;
    end

    always @(out) begin
        if (en === 1'b1) begin
            edges = edges + 1;
            $display("EDGE %0d %b %0.3f", edges, out, $realtime - enabled);
            if (edges == `EDGES)
                $finish;
        end
    end
endmodule
