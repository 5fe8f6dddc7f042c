module barrel8 (
    input  logic       clk,
    input  logic [7:0] data,
    input  logic [2:0] amount,
    input  logic       right,
    input  logic       rotate,
    input  logic       fill,
    input  logic       complement,
    output logic [7:0] result
);

    // a right shift is a left shift of the bit-reversed word
    logic [7:0] source;
    logic [7:0] stage [4];
    logic [7:0] shifted;

    // data and result are registered in gasc_dff_1, on a clock with no tree
    logic [7:0] data_q;
    logic [7:0] result_d;
    register #(.WIDTH(8)) data_register (.clk, .d(data), .q(data_q));
    register #(.WIDTH(8)) result_register (.clk, .d(result_d), .q(result));

    assign source = right ? {<<{data_q}} : data_q;
    assign stage[0] = source;

    // left-shift stages of 1, 2 and 4 bits
    for (genvar level = 0; level < 3; level++) begin : shift_stage
        localparam int STEP = 1 << level;
        logic [STEP-1:0] vacated;
        assign vacated = rotate ? stage[level][7 -: STEP] : {STEP{fill}};
        assign stage[level + 1] = amount[level] ? {stage[level][7 - STEP:0], vacated} : stage[level];
    end

    assign shifted = right ? {<<{stage[3]}} : stage[3];
    assign result_d = complement ? ~shifted : shifted;

endmodule
