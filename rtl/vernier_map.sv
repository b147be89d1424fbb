// Vernier calibration map

module vernier_map (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] phase,
    input  logic       trim_we,
    input  logic [6:0] trim_addr,
    input  logic [7:0] trim_data,
    output logic [7:0] bank
);

    logic [7:0] table_q [128];
    logic [6:0] loaded_phase;
    logic       stale;

    logic write_hit;
    logic load;
    logic mark;
    logic table_clk;
    logic bank_clk;
    logic stale_clk;

    // Decide when each register loads
    assign write_hit = trim_we && (trim_addr == phase);
    assign load      = stale || (phase != loaded_phase);
    assign mark      = load || write_hit;

    // Gate the clocks
    // Each register keeps its own enable too, because the stock flow maps the
    // gate to a plain wire unless it is set to use the kit's gating cell.
    vernier_clock_gate table_gate (.clk(clk), .enable(trim_we), .gated_clk(table_clk));
    vernier_clock_gate bank_gate  (.clk(clk), .enable(load),    .gated_clk(bank_clk));
    vernier_clock_gate stale_gate (.clk(clk), .enable(mark),    .gated_clk(stale_clk));

    // Write the trim table, reset to the linear map
    always_ff @(posedge table_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int entry = 0; entry < 128; entry++)
                table_q[entry] <= {entry[6:0], entry[6]};
        end else if (trim_we) begin
            table_q[trim_addr] <= trim_data;
        end
    end

    // Load all eight bank lines on one edge
    always_ff @(posedge bank_clk or negedge rst_n) begin
        if (!rst_n) begin
            bank         <= '0;
            loaded_phase <= '0;
        end else if (load) begin
            bank         <= table_q[phase];
            loaded_phase <= phase;
        end
    end

    // Mark the output stale after reset or a write to the selected entry
    // A written entry is reloaded one edge after the write, once the table holds the new code.
    always_ff @(posedge stale_clk or negedge rst_n) begin
        if (!rst_n)
            stale <= 1'b1;
        else if (mark)
            stale <= write_hit;
    end

endmodule

// Latch-based clock gate
module vernier_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS

    // Use the flow's gate, sg13g2_lgcp_1 where the flow maps the kit's cell
    OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(gated_clk));

`else

    logic enable_latched;

    // Hold the enable while the clock is high
    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

`endif

endmodule
