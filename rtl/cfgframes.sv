module cfgframes #(
    parameter int BITS = 4
) (
    input  logic [BITS-1:0]   data,
    input  logic [1:0]        write,
    input  logic [1:0]        read,
    input  logic [BITS-1:0]   chain_in,
    output logic [2*BITS-1:0] bits,
    output logic [BITS-1:0]   chain_out
);

    // two frames share each column's data line, and the column's readback chain runs through frame 0, then frame 1
    logic [BITS-1:0] between;

    for (genvar column = 0; column < BITS; column++) begin : bit_column
        gasc_cfglat_1 frame0 (
            .D(data[column]),
            .WE(write[0]),
            .RE(read[0]),
            .RI(chain_in[column]),
            .Q(bits[column]),
            .RO(between[column])
        );
        gasc_cfglat_1 frame1 (
            .D(data[column]),
            .WE(write[1]),
            .RE(read[1]),
            .RI(between[column]),
            .Q(bits[BITS + column]),
            .RO(chain_out[column])
        );
    end

endmodule
