`timescale 1ns / 1ps

module crispvector_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       raw_mode,
    input  logic [7:0] raw_state,
    input  logic [1:0] band,
    input  logic [4:0] phase,
    output logic [7:0] state
);

    logic [7:0] entry;
    logic       known;

    crispvector_rom rom (
        .band (band),
        .phase(phase),
        .state(entry),
        .known(known)
    );

    // a load of the unused band code is ignored, so the last state stays applied
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 8'h00;
        end else if (load) begin
            if (raw_mode) begin
                state <= raw_state;
            end else if (known) begin
                state <= entry;
            end
        end
    end

endmodule
