`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, most significant bit first
module crispvector_ctrl_cosim (
    input  logic [18:0] controls,
    output logic [7:0]  state
);

    crispvector_ctrl ctrl (
        .clk      (controls[18]),
        .rst_n    (controls[17]),
        .load     (controls[16]),
        .raw_mode (controls[15]),
        .raw_state(controls[14:7]),
        .band     (controls[6:5]),
        .phase    (controls[4:0]),
        .state    (state)
    );

endmodule
