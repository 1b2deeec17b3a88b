// FINMAC wake-up sequencer.
// PD is sampled at CLK rises by a two-stage synchroniser whose second stage is EN, so EN follows the inverse of PD as a
// level once RST_N is high, and a reset pulse or a power-up with PD already low still brings EN up. A counter restarts at every rise of EN and raises
// READY after READY_CYCLES clocks, which covers the charge sharing of the replica hold capacitor and the ladder's settling.
// READY falls at the same rise as EN.
`timescale 1ns / 1ps

module seq #(
    parameter int READY_CYCLES = 9
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic en,
    output logic ready
);
    localparam int COUNT_BITS = $clog2(READY_CYCLES + 1);

    logic pd_meta;
    logic [COUNT_BITS-1:0] count;

    // PD synchroniser, whose second stage is EN itself
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b1;
            en      <= 1'b0;
        end else begin
            pd_meta <= pd;
            en      <= !pd_meta;
        end
    end

    // settling counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!en || pd_meta) begin
            // pd_meta high means EN falls at this rise, so READY falls with it and is never high while EN is low
            count <= '0;
            ready <= 1'b0;
        end else if (count == COUNT_BITS'(READY_CYCLES - 1)) begin
            ready <= 1'b1;
        end else begin
            count <= count + 1'b1;
        end
    end
endmodule
