module barrel8 (
    input  logic [7:0] data,
    input  logic [2:0] amount,
    input  logic       right,
    input  logic       rotate,
    input  logic       fill,
    input  logic       complement,
    output logic [7:0] result,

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

    assign source = right ? {<<{data}} : data;
    assign stage[0] = source;

    // left-shift stages of 1, 2 and 4 bits
    for (genvar level = 0; level < 3; level++) begin : shift_stage
        localparam int STEP = 1 << level;
        logic [STEP-1:0] vacated;
        assign vacated = rotate ? stage[level][7 -: STEP] : {STEP{fill}};
        assign stage[level + 1] = amount[level] ? {stage[level][7 - STEP:0], vacated} : stage[level];
    end

    assign shifted = right ? {<<{stage[3]}} : stage[3];
    assign result = complement ? ~shifted : shifted;

endmodule
