// Calibration map wrapper for d_cosim

`timescale 1ns / 1ps

// The ports are one ascending input vector and one ascending output vector,
// because the Icarus shim reorders separate ports and maps the first node of
// the d_cosim instance to the leftmost bit. Node order on the instance:
//
//   inputs   0 clk, 1 rst_n, 2..8 phase[6:0], 9 trim_we,
//            10..16 trim_addr[6:0], 17..24 trim_data[7:0]
//   outputs  0..7 bank[0] .. bank[7]
module map_cosim (
    input  wire [0:24] map_in,
    output wire [0:7]  map_out
);

    wire [7:0] bank;

    vernier_map map (
        .clk       (map_in[0]),
        .rst_n     (map_in[1]),
        .phase     (map_in[2:8]),
        .trim_we   (map_in[9]),
        .trim_addr (map_in[10:16]),
        .trim_data (map_in[17:24]),
        .bank      (bank)
    );

    // Put bank[0] on the first output node
    genvar bit_index;
    for (bit_index = 0; bit_index < 8; bit_index++) begin : g_out
        assign map_out[bit_index] = bank[bit_index];
    end

endmodule
