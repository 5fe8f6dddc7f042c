module barrel8 (
    input  logic       clk,
    input  logic [7:0] data,
    input  logic [2:0] amount,
    input  logic       right,
    input  logic       rotate,
    input  logic       fill,
    input  logic       complement,
    output logic [7:0] result,
    input  logic [3:0] minuend,
    input  logic [3:0] subtrahend,
    input  logic       borrow_in,
    output logic [3:0] difference,
    output logic       borrow_out,

    // configuration frames beside the shifter
    input  logic [3:0] cfg_data,
    input  logic [1:0] cfg_write,
    input  logic [1:0] cfg_read,
    input  logic [3:0] cfg_chain_in,
    output logic [7:0] cfg_bits,
    output logic [3:0] cfg_chain_out
);

    cfgframes frames (
        .data(cfg_data),
        .write(cfg_write),
        .read(cfg_read),
        .chain_in(cfg_chain_in),
        .bits(cfg_bits),
        .chain_out(cfg_chain_out)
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

    // ripple subtraction, minuend - subtrahend - borrow_in. Each gasc_ppm_1 computes x + y - z = 2c - s
    // with the subtrahend bit on x, the borrow on y and the minuend bit on z, so that s is the difference
    // bit and c the borrow into the next bit. Yosys infers no such cell, so it is instantiated, and the
    // ports connect straight to the end cells, which leaves no assign in the netlist.
    logic [2:0] borrow;

    gasc_ppm_1 subtract0 (.x(subtrahend[0]), .y(borrow_in), .z(minuend[0]), .c(borrow[0]), .s(difference[0]));
    gasc_ppm_1 subtract1 (.x(subtrahend[1]), .y(borrow[0]), .z(minuend[1]), .c(borrow[1]), .s(difference[1]));
    gasc_ppm_1 subtract2 (.x(subtrahend[2]), .y(borrow[1]), .z(minuend[2]), .c(borrow[2]), .s(difference[2]));
    gasc_ppm_1 subtract3 (.x(subtrahend[3]), .y(borrow[2]), .z(minuend[3]), .c(borrow_out), .s(difference[3]));

endmodule
