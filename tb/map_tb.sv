// Calibration map testbench

`timescale 1ns / 1ps

module map_tb;

    localparam real CLOCK_NS = 20.0;
    localparam real TRIM_HZ = 2.1e9;
    localparam real OUTPUT_DELAY_NS = 2.0;
    localparam int  CYCLE_LIMIT = 10000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [6:0] phase = '0;
    logic       trim_we = 1'b0;
    logic [6:0] trim_addr = '0;
    logic [7:0] trim_data = '0;
    logic [7:0] bank;

    real frequency = TRIM_HZ;
    real phase_deg;
    real loss_db;
    real return_in_db;
    real return_out_db;

    logic [7:0] trim_table [128];
    logic [7:0] expected [128];
    real        entry_phase [128];

    int      failures = 0;
    int      unknown_outputs = 0;
    int      cycles = 0;
    int      bank_changes = 0;
    bit      watching = 1'b0;
    bit      sampling = 1'b0;
    realtime last_rise = -1.0;

    vernier_map map (
        .clk       (clk),
        .rst_n     (rst_n),
        .phase     (phase),
        .trim_we   (trim_we),
        .trim_addr (trim_addr),
        .trim_data (trim_data),
        .bank      (bank)
    );

    vernier_model model (
        .bank          (bank),
        .frequency     (frequency),
        .phase_deg     (phase_deg),
        .loss_db       (loss_db),
        .return_in_db  (return_in_db),
        .return_out_db (return_out_db)
    );

    // Run the 50 MHz clock
    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Count cycles and stop a run that hangs
    always @(posedge clk) begin
        last_rise = $realtime;
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "map_tb: no result after %0d cycles", CYCLE_LIMIT);
    end

    // Refuse any change of the bank lines away from a rising clock edge
    always @(bank) begin
        if (watching) begin
            bank_changes++;
            if ($realtime != last_rise)
                fail($sformatf("bank changed to %h at %.3f ns, %.3f ns after the last rising clock edge",
                               bank, $realtime, $realtime - last_rise));
        end
    end

    // Look for unknown output bits on every cycle after reset
    always @(negedge clk) begin
        if (sampling)
            count_unknown("");
    end

    // Step to just after the next rising edge
    // Inputs change there, as they would from a synchronous host, so they
    // change while the clock is high and the gates' latches are closed.
    task automatic next_cycle;
        @(posedge clk);
        #(OUTPUT_DELAY_NS);
    endtask

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    task automatic count_unknown(input string when);
        int unknown = 0;
        for (int line = 0; line < 8; line++)
            if ($isunknown(bank[line]))
                unknown++;
        if (unknown > 0)
            $display("UNKNOWN bank %b at %.3f ns%s", bank, $realtime, when);
        unknown_outputs += unknown;
    endtask

    // Check the bank word one and two cycles after a change at the inputs
    task automatic check_arrival(input string what, input logic [7:0] previous, input logic [7:0] wanted,
                                 input int edges);
        int changes = (previous !== wanted) ? 1 : 0;
        logic [7:0] seen;
        int seen_changes;
        repeat (edges) next_cycle();
        if (bank !== wanted)
            fail($sformatf("%s: bank %h, expected %h", what, bank, wanted));
        else if (bank_changes != changes)
            fail($sformatf("%s: bank changed %0d times, expected %0d", what, bank_changes, changes));
        seen = bank;
        seen_changes = bank_changes;
        next_cycle();
        if (bank !== seen || bank_changes != seen_changes)
            fail($sformatf("%s: bank moved from %h to %h in the following cycle", what, seen, bank));
    endtask

    // Select one phase word and check that its entry arrives on one edge
    task automatic select(input logic [6:0] word);
        logic [7:0] previous;
        next_cycle();
        previous = bank;
        bank_changes = 0;
        phase = word;
        check_arrival($sformatf("phase word %0d", word), previous, expected[word], 1);
    endtask

    // Write one entry through the port, one clock with trim_we high
    task automatic write_entry(input logic [6:0] entry, input logic [7:0] code);
        logic [7:0] previous;
        logic [7:0] wanted;
        next_cycle();
        previous = bank;
        bank_changes = 0;
        trim_we = 1'b1;
        trim_addr = entry;
        trim_data = code;
        expected[entry] = code;
        wanted = expected[phase];
        next_cycle();
        trim_we = 1'b0;
        check_arrival($sformatf("write of %h to entry %0d with phase word %0d", code, entry, phase),
                      previous, wanted, 1);
    endtask

    // Sweep every phase word over the table the map should hold
    task automatic sweep(input string label, input bit record);
        $display("map_tb: %s, phase words 0 to 127", label);
        for (int word = 0; word < 128; word++) begin
            select(word[6:0]);
            if (record)
                entry_phase[word] = phase_deg;
        end
    endtask

    // Map a phase difference into one turn around zero
    function automatic real wrap(input real degrees);
        real result = degrees;
        while (result >= 180.0)
            result -= 360.0;
        while (result < -180.0)
            result += 360.0;
        return result;
    endfunction

    task automatic read_table;
        string path;
        int file;
        if (!$value$plusargs("trim_table=%s", path))
            $fatal(1, "map_tb: no +trim_table=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "map_tb: cannot open trim table %s", path);
        $fclose(file);
        $readmemh(path, trim_table);
        for (int entry = 0; entry < 128; entry++)
            if ($isunknown(trim_table[entry]))
                $fatal(1, "map_tb: trim table %s has no valid entry %0d", path, entry);
        $display("map_tb: trim table of 128 entries read from %s", path);
    endtask

    task automatic expect_reset_table;
        for (int entry = 0; entry < 128; entry++)
            expected[entry] = {entry[6:0], entry[6]};
    endtask

    // Assert reset for a few cycles with the inputs idle
    task automatic apply_reset(input string label);
        next_cycle();
        watching = 1'b0;
        rst_n = 1'b0;
        #1;
        count_unknown($sformatf(" just after reset was asserted (%s)", label));
        sampling = 1'b1;
        repeat (4) next_cycle();
        if (bank !== 8'h00)
            fail($sformatf("%s: bank %h during reset, expected 00", label, bank));
        rst_n = 1'b1;
        expect_reset_table();
        bank_changes = 0;
        watching = 1'b1;
        check_arrival($sformatf("%s: release with phase word %0d", label, phase), 8'h00, expected[phase], 2);
    endtask

    initial begin
        int unknown_before;
        logic [7:0] original;
        logic [7:0] neighbour_code;
        logic [6:0] neighbour;
        real step;

        read_table();

        // Leave the power-up state for a few cycles with the inputs held
        repeat (3) next_cycle();
        unknown_before = 0;
        for (int line = 0; line < 8; line++)
            if ($isunknown(bank[line]))
                unknown_before++;
        $display("map_tb: power-up, %0d of 8 bank lines unknown before reset", unknown_before);

        // Reset from the power-up state, then check the reset table
        apply_reset("power-up reset");
        sweep("reset table", 1'b0);

        // Load the trim table as production does after power-up
        select(7'd0);
        $display("map_tb: writing the trim table, one entry a clock");
        next_cycle();
        bank_changes = 0;
        for (int entry = 0; entry < 128; entry++) begin
            trim_we = 1'b1;
            trim_addr = entry[6:0];
            trim_data = trim_table[entry];
            expected[entry] = trim_table[entry];
            next_cycle();
        end
        trim_we = 1'b0;
        repeat (2) next_cycle();
        if (bank !== expected[phase])
            fail($sformatf("after the trim load: bank %h, expected %h", bank, expected[phase]));

        // Drive every phase word into the model and check that the lag rises
        // The model's phase_deg is a lag in [0, 360), so each step is taken within half a turn.
        sweep("trim table into the model at 2.1 GHz", 1'b1);
        for (int word = 0; word < 128; word++)
            if (entry_phase[word] != entry_phase[word] || entry_phase[word] > 1.0e6 || entry_phase[word] < -1.0e6)
                fail($sformatf("phase word %0d: the model gives no finite phase (%f)", word, entry_phase[word]));
        for (int word = 0; word < 127; word++) begin
            step = wrap(entry_phase[word + 1] - entry_phase[word]);
            if (!(step > 0.0))
                fail($sformatf("phase words %0d to %0d: lag changes by %.4f deg, expected a rise",
                               word, word + 1, step));
        end
        $display("map_tb: lag from phase word 0 to 127 is %.3f deg",
                 wrap(entry_phase[127] - entry_phase[0]));

        // Visit the words out of order
        $display("map_tb: trim table, phase words out of order");
        for (int count = 0; count < 128; count++)
            select(7'((37 * count + 11) % 128));

        // Write a new code to each selected entry and to its neighbour
        $display("map_tb: writes to the selected entry and to its neighbour");
        for (int entry = 0; entry < 128; entry++) begin
            neighbour = 7'(entry + 1);
            original = expected[entry];
            neighbour_code = expected[neighbour];
            select(entry[6:0]);
            write_entry(entry[6:0], ~original);
            write_entry(neighbour, ~neighbour_code);
            write_entry(entry[6:0], original);
            write_entry(neighbour, neighbour_code);
        end

        // Reset again and check that the reset table returns
        apply_reset("reset after trim");
        sweep("reset table after trim", 1'b0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

// Phase of every bank word at 2.1 GHz, from the model
module model_sweep;

    logic [7:0] bank;
    real frequency = 2.1e9;
    real phase_deg;
    real loss_db;
    real return_in_db;
    real return_out_db;

    vernier_model model (
        .bank          (bank),
        .frequency     (frequency),
        .phase_deg     (phase_deg),
        .loss_db       (loss_db),
        .return_in_db  (return_in_db),
        .return_out_db (return_out_db)
    );

    initial begin
        string path;
        int file;
        if (!$value$plusargs("sweep_out=%s", path))
            $fatal(1, "model_sweep: no +sweep_out=PATH given");
        // 2.1 GHz, the trim frequency, unless +frequency=HZ is given
        if ($test$plusargs("frequency=") && !$value$plusargs("frequency=%f", frequency))
            $fatal(1, "model_sweep: +frequency= is not a number");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_sweep: cannot write %s", path);
        for (int word = 0; word < 256; word++) begin
            bank = word[7:0];
            #10;
            $fdisplay(file, "%0d %.9f %.9f %.9f %.9f", word, phase_deg, loss_db, return_in_db, return_out_db);
        end
        $fclose(file);
        $display("model_sweep: 256 bank words at %.3f GHz written to %s", frequency / 1.0e9, path);
        $finish;
    end

endmodule
