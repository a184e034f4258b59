`timescale 1ns / 1ps

// chain of delay cells; the simulation delay is the cell's typical Liberty figure
module kirlock_delay #(
    parameter int STAGES = 1
) (
    input  logic a,
    output logic y
);
    logic [STAGES:0] node;

    assign node[0] = a;
    assign y = node[STAGES];

    for (genvar i = 0; i < STAGES; i++) begin : stage
`ifdef SYNTHESIS
        (* keep *) sky130_fd_sc_hd__dlygate4sd2_1 delay_cell (.A(node[i]), .X(node[i+1]));
`else
        assign #0.26 node[i+1] = node[i];
`endif
    end
endmodule
